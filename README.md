# Ludix

Ludix is a frequency-based ADC macro for IHP SG13G2 (sg13_lv MOS). It converts a
single-ended input of 0.40 to 0.80 V into an 11-bit signed code every 4 us
(250 kS/s). Two five-stage current-starved rings share the input. The
NMOS-starved ring speeds up with the input and the PMOS-starved ring slows down,
so the difference of their edge counts over a 2 us window is the code, and the
even-order curvature of the two rings cancels (the complementary VFC technique,
from "Design of Frequency Based Analog to Digital Converter (FADC): New Design
Methodology for Voltage-to-Frequency-Converter (VFC) Circuits", chapter 5).
The analog core runs from switched rails behind a PMOS header, whose clamps give
a defined power-down state. The conversion control is SystemVerilog, and it
holds a two-point trim that maps the code onto -256 at 0.40 V and +256 at
0.80 V at every corner.

```
               VDDA                                        VDDD
                |                                            |
          +-----+------+                             +-------+-------+
PWR_EN -->| hdr        |-- VDDRN, VDDRP              | ctrl          |<-- CLK
          | header,    |                             |               |<-- RST_N
          | clamps     |                             |               |<-- PD
          +------------+                             |               |<-- TRIM
                   +------------+  +-----+   CKN     | Gray counter  |
            +----->| nring      |->| buf |---------->| (CKN domain)  |--> CODE[10:0]
VIN --------+      | gate net,  |  +-----+           |               |--> OVR, READY
(5 kOhm,    |      | feet       |                    |               |--> TRIM_BUSY
 1 pF)      |      +------------+  +-----+   CKP     | Gray counter  |--> TRIM_HI
            +----->| pring      |->| buf |---------->| (CKP domain)  |--> TRIMMED
                   | gate net,  |  +-----+           | window, seq., |--> TRIM_ERR
                   | heads      |                    | trim search   |--> PWR_EN, RUN
                   +------------+                    +---------------+
```
## Results

Every figure below is from `signoff run signoff/ludix.toml`, run whole by
`.ci/run` on a clean clone of revision 519eeea (2026-12-24: SIGNOFF PASS for ludix and for ludix_core, tests 440 of 440, 42.8 minutes and 192 core-minutes on 8 cores). The corners are tt
(1.20 V, 27 C), slow (ss, 1.14 V, -40 C, resistors and capacitors wcs) and
fast (ff, 1.26 V, 85 C, bcs). The netlist column says what each bench
simulates: "extracted" is the drawn core (layout/core.py) as Magic extracts
it, capacitance only; "schematic" is ip/*.sp; "model" is the real-number
model built by the transfer bench from the extracted points of its corner.
Limits marked "own row" belong to the project's own configuration, and
"budget" marks a budget of the architecture that no row holds. Figures
marked "no" under "met" stand in `signoff/pending`.

| figure | limit | tt | slow | fast | bench | netlist | met |
|---|---|---|---|---|---|---|---|
| code span, 0.40 to 0.80 V, 2 us (codes) | at least 256 | 562.0 | 358.5 | 781.9 | transfer | extracted | yes |
| linearity against best-fit line (% FS) | at most 3 (stretch 1) | 0.36 | 0.49 | 0.77 | transfer | extracted | yes |
| even, odd part of the difference (% FS) | 0.3 each at tt (budget) | 0.17, 0.18 | 0.43, 0.05 | 0.17, 0.63 | transfer | extracted | yes at tt |
| cubic residual of nring, pring (% FS) | 0.3 (budget) | 0.06, 0.09 | 0.03, 0.02 | 0.13, 0.04 | transfer | extracted | yes |
| model against the nine points (% FS) | at most 1 | 0.05 | 0.03 | 0.15 | transfer | model | yes |
| SNDR, 10 kHz full-scale sine, noise estimate from .noise (dB) | at least 36 (stretch 44) | 45.2 | | | transfer | model | yes |
| highest ring frequency at -40 C, 85 C (MHz) | at most 400 | 196.7, 221.7 | 138.3, 161.6 | 269.5, 288.7 | fmax | extracted | yes |
| departure of either ring in the transfer's window from settled (MHz) | at most 0.1 (own row) | 0.026 | 0.010 | 0.078 | settling | extracted | yes |
| departure at -2, -1 MHz from the crossing (MHz) | at most 0.5 (own row) | 0.17 | 0.05 | 0.22 | crossing | extracted | yes |
| departure at 1, 2 MHz from the crossing (MHz) | at most 0.5 (own row) | 0.18 | 0.05 | 0.48 | crossing | extracted | yes |
| system code span (codes) | at least 256 | 555 | 359 | 777 | system | extracted | yes |
| rings started before the first window | 1 | 1 | 1 | 1 | system | extracted | yes |
| wake-up error at 0.60 V (LSB) | at most 4 | 0.31 | 0.86 | 0.18 | system | extracted | yes |
| VDDA current at 250 kS/s (uA) | at most 150 at tt | 85.0 | 49.8 | 142.1 | system | extracted | yes |
| first-stage margin to the tap swing, nring, pring (mV) | | 481, 459 | 536, 526 | 416, 393 | system | extracted | |
| VDDRN, VDDRP at the opening edge against settled (mV) | 0.5 (budget) | 0.03, 0.04 | 0.04, 0.19 | 0.03, 0.09 | system | extracted | yes |
| code against counted edges (LSB) | at most 1 | 0 | 0 | 0 | system | extracted | |
| mid-scale offset sigma, 30 seeds (% FS) | at most 3 (budget 1) | 1.42 | | | mismatch | schematic | yes (budget no) |
| power-down current on VDDA (uA) | at most 1 | 0.0018 | 0.00002 | 0.146 | powerdown | extracted | yes |
| 100 MHz into CKN, code error (LSB) | at most 1 (own row) | 0 | 0 | 0 | bridge | logic and kit cells | yes |
| own overdrive of feet, heads at ss, -40 C (mV) | at least 100 (own row) | | 140, 119 | | headroom | schematic leaves (DC) | yes |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic | ctrl and model in Icarus | yes |
| trim gain G | | 0.911 | 1.428 | 0.655 | transfer | model | |
| trim error at 0.40, 0.80 V, seed 1 (LSB) | -1 to 1 each (own rows) | 0.12, 0.06 | 0.25, 0.25 | -0.12, 0.00 | transfer | model | yes |
| trim error at 0.40, 0.80 V, absolute mean plus three sigma over 32 seeds (LSB) | at most 1 each (own rows) | 0.36, 0.27 | 0.47, 0.61 | 0.39, 0.64 | transfer | model | yes |
| wake-up error at 0.60 V in trimmed codes (LSB) | | 0.28 | 1.22 | 0.12 | system, transfer | extracted times model | |
| routing violations; setup, hold slack at slow and fast (ns) | 0; at least 0 | 0; 0.274, 0.251; 1.588, 0.107 | | | flow | routed ctrl | yes |
| DRC errors, LVS | 0, match | 0, match | | | ludix_core | layout | yes |

signoff labels the rows of the command benches "configured" and those of
decks that hold a kit buffer "schematic"; the core in every bench named
extracted above is the extraction (datasheet, netlists of the benches).

The system bench releases the core from power-down at 0.60 V, converts once,
times both rings in the gap, then converts at 0.40 V and 0.80 V. The transfer,
settling and crossing benches time both rings from 250 ns, 230 ns after RUN,
where the rings have settled (design notes, settling after RUN).

The drawn core (`make layout`, then `make layout-image`), 320.6 um by 156.9 um
(50,294 um2, the figure core.area_um2 of the same CI run):
both rings mirrored about the axis between them with their bias sections and
buffers, the header with the three 40 um MIM decoupling capacitors above, the
rppd resistors of the gate dividers below, each drawn as one meander. The
analog configuration `signoff/ludix_core.toml` holds its DRC (KLayout, zero
errors), LVS (Magic and netgen, match), the power-down row on the extraction,
the wiring match of the two rings and its two planted faults.

![layout of the core](doc/core_layout.png)

## Blocks

| block | file | content |
|---|---|---|
| nring | ip/nring.sp | five NMOS-starved stages, stage 1 a NAND2 on RUN; the starving current from a degenerated PMOS pair (VIN divided by two against a reference from VDDRN), reference side less half the input side, into the feet diode |
| pring | ip/pring.sp | five PMOS-starved stages on the same pair, input side less half the reference side, through a cascoded mirror into the heads diode |
| buf | ip/buf.sp | skewed first stage on the ring's rail, so that it trips inside the tap's partial swing, then an inverter chain on VDDRB to the counter clock |
| hdr | ip/hdr.sp | PMOS headers from VDDA to VDDRN, VDDRP and VDDRB, each with a 40 um MIM decoupling capacitor, gate driver, NMOS clamps on the rails and on CKN and CKP |
| core | ip/core.sp | wiring of the four blocks |
| ctrl | rtl/ctrl.sv | sequencer, window, two 11-bit Gray counters, synchronisers, subtraction, saturation, READY, trim search and trimmed code |
| layout | layout/core.py | places the kit's PCells for core, reading every device, size and net from the five schematic files |

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 1.14 to 1.26 V | analog supply of the header, rings and buffers |
| VDDD | supply | 1.14 to 1.26 V | ctrl and counters |
| VSS | ground | | common ground |
| VIN | input | analog | 0.40 to 0.80 V |
| CLK | input | VDDD | 8 MHz window clock |
| RST_N | input | VDDD | asynchronous reset, released synchronously in each domain; clears the trim |
| PD | input | VDDD | power-down request, high holds the header off and the clamps on; the trim is kept |
| TRIM | input | VDDD | a rising edge starts a trim |
| CODE[10:0] | output | VDDD | count difference, or the trimmed code once TRIMMED is high, in two's complement, valid while READY is high |
| OVR | output | VDDD | a count passed 800 in the window, CODE saturated |
| READY | output | VDDD | high for one CLK cycle when CODE is updated |
| TRIM_BUSY | output | VDDD | a trim is running |
| TRIM_HI | output | VDDD | during a trim, low while 0.40 V must be applied and high for 0.80 V |
| TRIMMED | output | VDDD | a trim completed, CODE is trimmed |
| TRIM_ERR | output | VDDD | the last trim failed, the earlier trim (or none) stays in force |

## Operation

| phase | CLK cycles | action |
|---|---|---|
| off | while PD | header off, rails and ring clocks clamped, RUN low |
| wake | 0 to 1 | PWR_EN high, rails charge, RUN holds each ring in its one static state |
| start | 2 to 3 | RUN high, each ring launches one edge and the counters run freely |
| window | 4 to 20 | the first synchroniser stage captures both Gray words at the edges of cycles 4 and 20 (2 us) |
| result | 22 | CODE = (N_close - N_open) - (P_close - P_open), READY for one cycle |
| next | 36 | the next window opens, so conversions repeat every 32 cycles |

A rising edge of TRIM starts a trim of 36 conversions (about 145 us). The
system applies 0.40 V while TRIM_HI is low and 0.80 V while it is high. ctrl
counts each ring over sixteen frames at each input, finds the gain by a
successive-approximation search, and from then on reports
CODE = round(G (32 raw - S_LO) / 32) - 256 with TRIMMED high. The datasheet
gives the sequence, the checks behind TRIM_ERR, the accuracy at each corner
and the drift after a trim.

## Setting up

Required tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Tcl 8.6 with
tcllib, GNU make, KLayout (which draws the core from the kit's PCells), Magic
and netgen, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the flow
of ctrl), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off. `.ci/run` installs the Debian packages (tcl, tcllib, make).

Convert once at 0.60 V on the extracted core at tt and print the code:

    make convert

It shows the simulated time against the run's 3.45 us while it runs and ends
with a line such as

    VIN 0.6 V at tt: CODE -28, READY at 3.376 us, OVR 0 (3.3 minutes)

That run took 3.3 minutes of one core (by hand at tt, revision d96586f,
2026-12-24, beside one other simulation). On revision 80c66f9, with ctrl's
trim ports, it printed the same code and READY time in 4.2 minutes (by hand
at tt, 2026-12-24, nothing else running). `make convert VIN=0.45`
converts at another input, which must be a plain number in volts from 0 V to
VDDA at tt (1.20 V); any other value stops with an error before anything is
simulated. The deck (`benches/convert.sp`) is the system bench's first
conversion with the input held at VIN: it includes the same parts (source
impedance, supply and ground network, CLK, RST_N and PD from kit buffers, ctrl
through d_cosim, clock port loads) and runs through `signoff sim` on
`benches/convert.toml`, which CI does not run. Its run folder is
`build/convert`.

Run the tests of the measurement code, of ctrl and the logic bench around
the model:

    make test

`make sim BENCH=transfer CORNER=slow` runs one bench at one corner, and
`make signoff` runs the whole sign-off. Items that are not met or not built
yet are listed in `signoff/pending`, which CI prints.

## Documents

The datasheet (`doc/datasheet.rst`) describes the macro and its operation and
tabulates every figure of the sign-off; `make datasheet` regenerates its
tables (`doc/figures.rst`) from the last whole `make signoff`, and
`make datasheet-runs` and `make plots` (gnuplot) make its other figures and
pictures. The figures above come from the runs named beside them. Design
failures and their fixes are in `doc/design_notes.rst`, and the findings of the
design review with their tests in `doc/design_review.rst`.
