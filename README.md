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
a defined power-down state. The conversion control is SystemVerilog.

```
               VDDA                                        VDDD
                |                                            |
          +-----+------+                             +-------+-------+
PWR_EN -->| hdr        |-- VDDRN, VDDRP              | ctrl          |<-- CLK
          | header,    |                             |               |<-- RST_N
          | clamps     |                             |               |<-- PD
          +------------+                             |               |
                   +------------+  +-----+   CKN     | Gray counter  |
            +----->| nring      |->| buf |---------->| (CKN domain)  |--> CODE[10:0]
VIN --------+      | gate net,  |  +-----+           |               |--> OVR
(5 kOhm,    |      | feet       |                    |               |--> READY
 1 pF)      |      +------------+  +-----+   CKP     | Gray counter  |
            +----->| pring      |->| buf |---------->| (CKP domain)  |--> PWR_EN
                   | gate net,  |  +-----+           | window, seq.  |--> RUN
                   | heads      |                    +---------------+
                   +------------+
```

## Results

Every figure below is from `signoff run signoff/ludix.toml`, run whole by
`.ci/run` on a clean clone of the revision that holds the present circuits, on the schematic with estimated wire loads (the core is not
drawn yet). The corners are tt (1.20 V, 27 C), slow (ss, 1.14 V, -40 C) and
fast (ff, 1.26 V, 85 C). Figures marked "no" under "met" stand in
`signoff/pending`.

| figure | limit | tt | slow | fast | bench | met |
|---|---|---|---|---|---|---|
| code span, 0.40 to 0.80 V, 2 us (codes) | at least 256 | 544.5 | 345.7 | 735.2 | transfer | yes |
| linearity against best-fit line (% FS) | at most 3 | 2.56 | 4.70 | 2.83 | transfer | no |
| highest ring frequency (MHz) | at most 400 | 178 | 114 | 259 | transfer | yes |
| highest ring frequency at -40 C (MHz) | at most 400 | 199 | 114 | 303 | transfer | yes |
| highest ring frequency at 85 C (MHz) | at most 400 | 168 | 105 | 259 | transfer | yes |
| cubic residual of nring, pring (% FS) | 0.3 (budget) | 0.06, 0.09 | 0.26, 0.12 | 0.34, 0.12 | transfer | budget missed at fast |
| system code span (codes) | at least 256 | 544 | 347 | 734 | system | yes |
| rings started before the first window | 1 | 1 | 1 | 1 | system | yes |
| wake-up error at 0.60 V (LSB) | at most 4 | 0.002 | 0.03 | 0.10 | system | yes |
| VDDA current at 250 kS/s (uA) | at most 150 at tt | 60.3 | 31.9 | 97.0 | system | yes |
| code against counted edges (LSB) | | 0 | 0 | 0 | system | |
| READY period (us) | | 4.000 | 4.000 | 4.000 | system | |
| VDDRN, VDDRP at the opening edge against settled (mV) | 0.5 (budget) | -0.60, -0.30 | 0.19, -0.42 | 2.91, 0.88 | system | budget missed at tt and fast |
| mid-scale offset sigma, 30 seeds (% FS) | at most 3 | 0.74 | | | mismatch | yes |
| power-down current (uA) | at most 1 at fast | 0.0008 | 0.00003 | 0.060 | powerdown | yes |
| 100 MHz into CKN, code error (LSB) | at most 1 | 0 | 0 | 0 | bridge | yes |
| foot, head headroom at ss, -40 C (mV) | at least 100 | | 293, 139 | | headroom | yes |
| SNDR, model agreement, logic bench, flow | | | | | | not built |

The system bench releases the core from power-down at 0.60 V, converts once,
times both rings in the gap, then converts at 0.40 V and 0.80 V. The mid-scale
codes at 0.60 V are 25 (tt), 55 (slow) and -65 (fast).

## Blocks

| block | file | content |
|---|---|---|
| nring | ip/nring.sp | five NMOS-starved stages, stage 1 a NAND2 on RUN, long-channel feet on a gate net divided toward VDDRN and filtered by a MIM capacitor |
| pring | ip/pring.sp | the mirror image, long-channel heads on a gate net divided toward VSS |
| buf | ip/buf.sp | inverter chain from a ring tap to the counter clock |
| hdr | ip/hdr.sp | PMOS headers from VDDA to VDDRN and VDDRP with MIM decoupling, gate driver, NMOS clamps on the rails and on CKN and CKP |
| core | ip/core.sp | wiring of the four blocks |
| ctrl | rtl/ctrl.sv | sequencer, window, two 11-bit Gray counters, synchronisers, subtraction, saturation, READY |

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 1.14 to 1.26 V | analog supply of the header, rings and buffers |
| VDDD | supply | 1.14 to 1.26 V | ctrl and counters |
| VSS | ground | | common ground |
| VIN | input | analog | 0.40 to 0.80 V |
| CLK | input | VDDD | 8 MHz window clock |
| RST_N | input | VDDD | asynchronous reset, released synchronously in each domain |
| PD | input | VDDD | power-down request, high holds the header off and the clamps on |
| CODE[10:0] | output | VDDD | count difference in two's complement, valid while READY is high |
| OVR | output | VDDD | a count passed 800 in the window, CODE saturated |
| READY | output | VDDD | high for one CLK cycle when CODE is updated |

## Operation

| phase | CLK cycles | action |
|---|---|---|
| off | while PD | header off, rails and ring clocks clamped, RUN low |
| wake | 0 to 1 | PWR_EN high, rails charge, RUN holds each ring in its one static state |
| start | 2 to 3 | RUN high, each ring launches one edge and the counters run freely |
| window | 4 to 20 | the first synchroniser stage captures both Gray words at the edges of cycles 4 and 20 (2 us) |
| result | 22 | CODE = (N_close - N_open) - (P_close - P_open), READY for one cycle |
| next | 36 | the next window opens, so conversions repeat every 32 cycles |

## Setting up

Required tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Tcl 8.6 with
tcllib, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off. `.ci/run` installs the Debian packages (tcl, tcllib, make).

Convert at the typical corner and print the codes:

    make convert

Run the tests of the measurement code and of ctrl:

    make test

`make sim BENCH=transfer CORNER=slow` runs one bench at one corner, and
`make signoff` runs the whole sign-off. Items that are not met or not built
yet are listed in `signoff/pending`, which CI prints.

## Documents

The datasheet figures above come from the runs named beside them. Design
failures and their fixes are in `doc/design_notes.rst`, and the findings of the
design review with their tests in `doc/design_review.rst`.
