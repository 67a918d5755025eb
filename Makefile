CONFIG := signoff/ludix.toml
CORNER ?= tt
BENCH ?= transfer

.PHONY: all rtl test convert sim signoff clean

all: rtl

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ctrl -o $@ $<

# measurement code and the Icarus testbench of ctrl
test:
	tclsh tests/all.tcl

# one conversion run at one corner, codes printed
convert: rtl
	signoff sim $(CONFIG) system --corner $(CORNER)

# any bench at one corner, e.g. make sim BENCH=transfer CORNER=slow
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
