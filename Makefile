CONFIG := signoff/ludix.toml
CORNER ?= tt
BENCH ?= transfer

.PHONY: all rtl model layout layout-image test logic flow convert convert-input sim signoff datasheet datasheet-runs plots harmonic crossings crossings-system extended drift clean

all: rtl model

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ctrl -o $@ $<

# conversion testbench of ctrl around the real-number model
model: build/model/convert_tb.vvp

build/model/convert_tb.vvp: model/convert_tb.sv model/ludix_model.sv rtl/ctrl.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# drawn core from the kit's PCells
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS := core nring pring buf hdr

layout: build/layout/core.gds

# The kit's PCell library writes and deletes files of fixed names in the
# temporary folder as it loads, so two KLayout runs at once (the fault builds
# of sign-off) break each other. Each build gets a folder of its own.
KLAYOUT := TMPDIR=build/layout/tmp KLAYOUT_PATH=$(KLAYOUT_TECH) klayout

# the picture in doc/, redrawn by hand after a layout change
layout-image: build/layout/core.gds
	$(KLAYOUT) -zz -rd gds=$< -rd png=doc/core_layout.png -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -r layout/render.py

build/layout/core.gds: layout/core.py $(BLOCKS:%=ip/%.sp)
	mkdir -p build/layout/tmp
	$(KLAYOUT) -zz -rd ip=ip -rd gds=$@ -r layout/core.py

# measurement code, the Icarus testbench of ctrl and the logic bench
test:
	tclsh tests/all.tcl

# ctrl through the stock OpenROAD flow, figures printed
flow:
	tclsh flow/flow.tcl

logic:
	tclsh benches/logic.tcl

# one conversion at VIN on the extracted core at tt, e.g. make convert VIN=0.45;
# the input is checked before anything is built or simulated
VIN ?= 0.60

convert: convert-input rtl layout
	tclsh benches/convert.tcl '$(VIN)'

convert-input:
	tclsh benches/convert.tcl -check '$(VIN)'

# any bench at one corner, e.g. make sim BENCH=transfer CORNER=slow
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl layout
	signoff run $(CONFIG)

# tables of doc/datasheet.rst from the last make signoff and make datasheet-runs
datasheet:
	tclsh doc/figures.tcl -revision $$(git describe --always --dirty)

# runs outside CI, whose results are recorded in doc/design_notes.rst
SWEEPS := benches/sweeps.toml

# one ring at twice the other, -2 to 2 MHz around each point, every corner
harmonic: rtl layout
	signoff sim $(SWEEPS) harmonic --corner tt,slow,fast --out build/sweeps/harmonic

# each block's shortest benches at the crossings of the specification's ranges
RANGES := slow_hv,fast_lv,tt_vdda_low,tt_vdda_high,ff_rc_wcs,ss_rc_bcs

crossings: rtl layout
	signoff sim $(SWEEPS) transfer fmax powerdown headroom --out build/sweeps/crossings \
	    --corner $(RANGES)

# the system bench at the same crossings, 15 to 30 core-minutes each
crossings-system: rtl layout
	signoff sim $(SWEEPS) system --out build/sweeps/crossings-system --corner $(RANGES)

# transfer beyond the input range, 0 V to VDDA, on the fastest rings (ff, 85 C,
# bcs) at both ends of VDDA
extended: rtl layout
	signoff sim $(SWEEPS) extended --corner fast,fast_lv --out build/sweeps/extended

# residual after a trim at tt, at -40 C and 85 C and at either end of VDDA;
# DRIFT_JOBS bounds the ngspice runs at once
DRIFT := tt_cold,tt_hot,tt_vdda_low,tt_vdda_high
DRIFT_JOBS ?= 3

drift: rtl layout
	signoff sim $(SWEEPS) drift --corner tt,$(DRIFT) --out build/sweeps/drift -j $(DRIFT_JOBS)
	tclsh benches/drift_post.tcl build/sweeps/drift tt $(DRIFT)

# datasheet figures at tt, one bench after another, into build/datasheet/runs.csv;
# the energy is taken from a system run at tt (make sim BENCH=system, or a sign-off)
DATASHEET := benches/datasheet.toml

datasheet-runs: rtl layout
	signoff sim $(DATASHEET) input_current --corner tt
	signoff sim $(DATASHEET) supply --corner tt
	signoff sim $(DATASHEET) wakeup --corner tt
	signoff sim $(DATASHEET) resistor_noise --corner tt
	signoff sim $(DATASHEET) noise --corner tt
	tclsh benches/datasheet.tcl

# pictures in doc/ from the sign-off's transfer runs, e.g.
# make plots TRANSFER_RUNS=build/signoff/ludix.sim.transfer/spec/transfer PLOT_CORNERS=tt
TRANSFER_RUNS ?= build/signoff/ludix/spec/transfer
PLOT_CORNERS ?= tt slow fast

plots:
	tclsh doc/plots.tcl $(TRANSFER_RUNS) "$(PLOT_CORNERS)"

clean:
	rm -rf build
