Ludix datasheet
===============

Ludix is a frequency-based ADC macro on IHP SG13G2 for the sensor and
housekeeping inputs of a microcontroller. It converts a single-ended analog
input into an 11-bit signed code, and the first conversion window after
power-down release already gives a valid code. The analog core is
hand-written SPICE on sg13_lv MOS, and the conversion control is
SystemVerilog.

Design
------

Two five-stage current-starved ring oscillators share the input. The
NMOS-starved ring (nring) speeds up as VIN rises, and the PMOS-starved ring
(pring) slows down. The code is the difference of their edge counts over a
fixed window. Because the two rings bend in opposite directions, the
even-order curvature of their transfers cancels in the difference (the
complementary VFC technique, from "Design of Frequency Based Analog to
Digital Converter (FADC): New Design Methodology for
Voltage-to-Frequency-Converter (VFC) Circuits", chapter 5).

::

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

Starved rings
~~~~~~~~~~~~~

Each ring has five inverting stages. Stage 1 is a NAND2 on RUN, so a ring
with RUN low rests in one defined static state and starts with a single edge
when RUN rises. The delay of each stage is set by the starving current and
a small MIM capacitor on the stage output.

The starving current of each ring comes from its own PMOS differential pair.
VIN is divided by two toward VSS onto one gate, and the other gate is a
reference derived from the ring's rail and an NMOS diode, which keeps the
balance point of the pair near 0.60 V at tt, slow and fast. An rppd
resistor sets the tail current, and an rhigh resistor between the sources degenerates the
pair. nring takes the reference-side current less half the input-side
current into its feet diode, and pring takes the input-side current less
half the reference-side current through a cascoded mirror into its heads
diode. The two ring currents are therefore mirror images about the balance
point. The reasons for each size and resistor type are given in the design
notes (ring V-I and its attempts).

Each ring runs from its own switched rail (VDDRN, VDDRP) with its own gate
net, so that neither ring pulls the other through the input node or the
supply. Near mid-scale the two frequencies are close and the rings can
injection-lock. The crossing rows of the project's own configuration hold
the pull there to 0.5 MHz.

Buffers
~~~~~~~

Each ring tap drives an inverter chain (buf) that restores the slow, partial
swing of a starved node to full-swing edges on the counter clock (CKN, CKP).
The first stage stays on the ring's rail and is skewed by its instance (a
weak long PMOS for pring, a weak long NMOS for nring), so that its threshold
lies inside the tap's swing at every corner. The later stages run from a
third rail (VDDRB), so that the edges into the counter's clock tree put no
dips on the ring rails.

Header
~~~~~~

The header (hdr) switches VDDA onto VDDRN, VDDRP and VDDRB through three
PMOS switches, each rail with its own 40 um by 40 um MIM decoupling
capacitor. A single gate net drives every header off and every clamp on,
which leaves no state between the two. In power-down the NMOS clamps hold the three
rails and both counter clocks at VSS, which gives the core a defined state
with no floating clock into the logic.

Conversion control
~~~~~~~~~~~~~~~~~~

The conversion control (ctrl, rtl/ctrl.sv) sequences the wake-up, drives
PWR_EN and RUN, and computes the code. Each ring clocks an 11-bit binary
counter with a registered Gray output in its own domain. The Gray words
cross to CLK through two flip-flops each, and because a Gray word changes in
one bit per edge, a snapshot is never off by more than one count. The window
is bounded by the CLK edges at which the first synchroniser stage captures,
and the words are read two cycles later. No synchroniser therefore has to
settle before a window closes. The counters are timed
at 400 MHz, and CLK is asynchronous to both ring clocks.

Eleven bits wrap at 1.02 GHz. In the extended runs at ff, 85 C with bcs
resistors and capacitors, at VDDA 1.26 V and 1.14 V (``make extended`` on
the extraction of revision 39fe174, design notes, inputs beyond the range),
the fastest ring was the N ring at VIN = VDDA, with 464.5 MHz (929 counts)
at 1.26 V. The code rose monotonically from 0 V to VDDA, so an input beyond
the range did not wrap to a plausible code. CODE saturates and OVR is
asserted only where a count passes 800, which at those corners happened at
VIN = VDDA alone. At 0 V the code reads -781 at 1.26 V and -697 at 1.14 V
with OVR low. Above about 1.1 V the N ring runs faster than the 400 MHz at
which the counters are timed, so the saturation there assumes counters that
keep up, which is not verified. An earlier run at ff, -40 C, 1.26 V
(revision 8de2e4f) reached 404 MHz (808 counts, P ring at 0 V).

Ports
-----

.. list-table:: Ports of the macro
   :header-rows: 1
   :widths: 14 10 12 64

   * - name
     - direction
     - domain
     - description
   * - VDDA
     - supply
     - 1.14 to 1.26 V
     - Analog supply of the header, rings and buffers.
   * - VDDD
     - supply
     - 1.14 to 1.26 V
     - Supply of ctrl and its counters.
   * - VSS
     - ground
     -
     - Common ground of the core and ctrl.
   * - VIN
     - input
     - analog
     - Input, 0.40 to 0.80 V.
   * - CLK
     - input
     - VDDD
     - Window clock, 8 MHz.
   * - RST_N
     - input
     - VDDD
     - Asynchronous reset, active low, released synchronously in each clock
       domain. It clears the trim.
   * - PD
     - input
     - VDDD
     - Power-down request. High holds the header off and the clamps on, and
       resets the sequencer and the result registers. The trim is kept.
   * - TRIM
     - input
     - VDDD
     - A rising edge starts a trim.
   * - CODE[10:0]
     - output
     - VDDD
     - Difference of the two counts over the window, or the trimmed code
       once TRIMMED is high, in two's complement.
   * - OVR
     - output
     - VDDD
     - Either count passed 800 in the window, and CODE is saturated.
   * - READY
     - output
     - VDDD
     - High for one CLK cycle when CODE and OVR are updated.
   * - TRIM_BUSY
     - output
     - VDDD
     - A trim is running.
   * - TRIM_HI
     - output
     - VDDD
     - Low while a trim needs 0.40 V at VIN, high while it needs 0.80 V.
   * - TRIMMED
     - output
     - VDDD
     - A trim has completed, and CODE is trimmed.
   * - TRIM_ERR
     - output
     - VDDD
     - The last trim failed. The earlier trim, or none, stays in force.

The core (ip/core.sp) and ctrl are joined by inner nets, which are not
ports of the macro.

.. list-table:: Inner nets
   :header-rows: 1
   :widths: 14 20 66

   * - net
     - from, to
     - function
   * - PWR_EN
     - ctrl, hdr
     - High turns the header on and the clamps off.
   * - RUN
     - ctrl, nring and pring
     - Low holds each ring in its static state. It rises two CLK cycles
       after PWR_EN.
   * - CKN, CKP
     - buf, ctrl
     - Buffered ring clocks, one per counter. Clamped low in power-down.
   * - VDDRN, VDDRP, VDDRB
     - hdr, rings and buffers
     - Switched rails of nring, pring and the later buffer stages.

Operation
---------

While PD is high, PWR_EN and RUN are low, the rails and ring clocks are
clamped to VSS, and CODE, OVR and READY are held at zero. VDDA then carries
only the leakage of the header, while VIN still feeds the input dividers.
ctrl stays powered on VDDD, which keeps the trim.

When PD falls, ctrl synchronises the release to CLK and raises PWR_EN at the
second rising CLK edge. The rails charge through the header while RUN holds
both rings stopped. RUN rises two cycles later, and each ring launches one
edge and then runs freely, with its counter counting every rising edge.
Both rings and counters keep running while PD stays low.

The first synchroniser stage captures both Gray words at the opening edge
and again 16 CLK cycles later at the closing edge, which makes the window
exactly 2 us at 8 MHz. Two cycles after the closing edge, ctrl subtracts the opening
counts from the closing counts of each ring, modulo 2048, registers the
code and raises READY for one cycle::

    CODE = (N_close - N_open) - (P_close - P_open)

CODE and OVR change only at the CLK edge that raises READY and hold until
the next one, and they can be read at any time between two READY pulses. When either count exceeds 800 in the window (a
ring above 400 MHz), OVR is set and CODE saturates to +1023 if the nring
count is the larger and to -1024 otherwise.

The next window opens 32 cycles after the previous one, and a conversion is
made every 4 us (250 kS/s) for as long as PD is low. The 16 cycles between
a closing and the next opening edge are the time in which the input may
move and settle. The code rises with VIN and crosses zero where both rings
run at the same frequency, near mid-scale.

RST_N resets ctrl and both counters asynchronously, and its release starts
the wake-up sequence as a release of PD does. Each counter leaves reset on
the first two edges of its own ring after RUN, before the first window
opens.

Timing
------

Cycles are counted in rising CLK edges from the edge that raises PWR_EN
(cycle 0), as rtl/ctrl.sv sequences them.

.. list-table:: Conversion sequence
   :header-rows: 1
   :widths: 18 18 64

   * - phase
     - CLK edge
     - action
   * - wake
     - 0
     - PWR_EN rises at the second CLK edge after PD falls. The header turns
       on and the rails charge while RUN holds both rings stopped.
   * - start
     - 2
     - RUN rises and each ring launches one edge.
   * - open
     - 4
     - The first synchroniser stage captures both Gray words.
   * - close
     - 20
     - The first synchroniser stage captures both Gray words again.
   * - result
     - 22
     - CODE and OVR are registered and READY rises.
   * - ready low
     - 23
     - READY falls.
   * - next open
     - 36
     - The next window opens. Every later conversion repeats edges 4 to 35
       every 32 cycles.

The first READY comes 22 cycles after PWR_EN, which is 23 to 24 cycles after
PD falls, depending on where in the CLK period the release lands.

Trim
----

A trim maps the raw code onto one scale at every corner, -256 at
VIN = 0.40 V and +256 at 0.80 V (512 codes over the range, 0.78 mV each).
ctrl finds the gain and offset from two known inputs that the system applies
on request, and keeps them until RST_N. From then on::

    CODE = round(G (32 raw - S_LO) / 32) - 256

saturated to -1024 and +1023, where raw is the count difference above and G
is an unsigned gain below 2 with 14 fractional bits. At each trim input ctrl
counts both rings over sixteen whole 4 us frames, from the closing capture
of one conversion to that of the next (N_LO and P_LO at 0.40 V, N_HI and
P_HI at 0.80 V). A frame is twice a window, so S_LO = N_LO - P_LO is
32 times the raw code at 0.40 V, and S_HI likewise at 0.80 V. G is found by
a successive-approximation search against 32 x 512 / (S_HI - S_LO), one bit
per CLK cycle, rounded to the nearest step. A conversion with OVR still
reads +1023 or -1024.

The counts over consecutive frames add up to the count between the first
and the last capture, so each sum carries a single truncation per ring.
Sixteen separate window counts would each truncate, and where a ring's count
per frame is close to a whole number its phase at the captures hardly
moves, so their errors would add instead of averaging.

Sequence
~~~~~~~~

A trim starts at a rising edge of TRIM while PD is low. TRIM is synchronised
to CLK, so it must stay low for two CLK cycles before the edge and high for
two after it. Conversions keep their 4 us frame during a trim, and READY and
CODE go on as before, with the earlier trim in force. Conversions are
counted below from the first READY after TRIM_BUSY rises.

.. list-table:: Trim sequence
   :header-rows: 1
   :widths: 20 26 54

   * - step
     - when
     - action
   * - request
     - second CLK edge after TRIM is sampled high
     - TRIM_BUSY rises and TRIM_HI is low. The system applies 0.40 V.
   * - settle low
     - conversions 1 and 2
     - Dropped. The count starts at the closing capture of conversion 2,
       at least 31 CLK cycles (3.9 us) after TRIM_BUSY rises.
   * - count low
     - conversions 3 to 18
     - Each ring is counted up to the closing capture of conversion 18
       (N_LO, P_LO).
   * - switch
     - READY edge of conversion 18
     - TRIM_HI rises. The system applies 0.80 V.
   * - settle high
     - conversions 19 and 20
     - Dropped. The count starts at the closing capture of conversion 20,
       62 CLK cycles (7.75 us) after TRIM_HI rises.
   * - count high
     - conversions 21 to 36
     - N_HI and P_HI are counted up to the closing capture of
       conversion 36.
   * - search
     - 15 CLK cycles after the READY edge of conversion 36
     - G is found, one bit per cycle.
   * - end
     - 15th cycle of the search
     - TRIM_BUSY and TRIM_HI fall, and TRIMMED or TRIM_ERR is updated.
       This is cycle 5 of a frame, one cycle after its window opened.

TRIM_BUSY is high for 1136 to 1167 CLK cycles (142.0 to 145.9 us),
depending on where in the frame it rises. The logic bench checks every
trim's conversions and the search's 15 cycles.
Conversion 37 is the first trimmed code. Its window opened one cycle before
TRIM_BUSY fell, so it still converts the 0.80 V that the system holds until
then, and conversion 38 is the first trimmed code of the system's own input.

The system must hold VIN at 0.40 V, settled, from the closing capture of
conversion 2 to that of conversion 18, and at 0.80 V from that of conversion
20 to that of conversion 36. The trimmed scale takes the applied inputs as exactly 0.40 V and
0.80 V, so an error in either passes into every trimmed code. 1 mV at one
input moves the trimmed code at that end by 1.28 LSB.

Failure
~~~~~~~

A trim fails, raises TRIM_ERR and leaves the earlier gain and offset (or
none) in force, when its counts do not show a working converter:

.. list-table:: Trim checks
   :header-rows: 1
   :widths: 50 50

   * - check, over sixteen frames
     - fails for
   * - OVR in none of conversions 3 to 18 and 21 to 36
     - an input above the range, a ring above 400 MHz
   * - N_HI - N_LO and P_LO - P_HI each at least 3200 counts, signed
       (100 a window)
     - a stopped ring, rings exchanged, an input not switched
   * - each of N_LO, P_LO, N_HI and P_HI at least 640 counts (20 a window)
     - a ring stopped or below 10 MHz at either input
   * - S_HI - S_LO above 8192 counts (256 codes)
     - a span below 256 codes, for which G would reach 2

Each ring is checked on its own, because one ring alone spans about half of
S_HI - S_LO, and a check on the difference alone passes with one ring
stopped. An input switched only part of the way cannot be told from a slower
corner by its counts, since half of the fast span exceeds the whole slow
span, so it gives a wrong trim without TRIM_ERR.

TRIMMED and TRIM_ERR change only at the end of a trim. A good trim sets
TRIMMED and clears TRIM_ERR, and a failed one sets TRIM_ERR and leaves
TRIMMED as it was. PD or RST_N during a trim abandons it, and TRIM_BUSY and
TRIM_HI fall at once with the flags unchanged. PD afterwards keeps the
trim, since ctrl stays on VDDD, and RST_N clears it with both flags. A TRIM
edge during a trim is ignored, and a TRIM level held over PD starts no new
trim.

Accuracy
~~~~~~~~

The transfer bench runs ctrl's trim on the model built from its own corner's
extracted points, with the corner's noise estimate. The table gives the
mean of sixteen trimmed codes at each trim input against -256 and +256, G,
and the trimmed code at the nine points. Each trim error is held within
1 LSB by a row of the project's own configuration, for seed 1 and as the
absolute mean plus three sigma over 32 seeds. The noise, the single
truncation of each sum, the rounding of G and of each trimmed code, and the
mean of sixteen codes are budgeted within 1 LSB at three sigma at every
corner (design notes, trim on the model).

The sixteen measured conversions sample each ring's phase evenly over a
period, so that their mean is the trimmed transfer and not one repeated
truncation. At a DC input whose ring counts per frame lie near a whole
number, the converter's own codes repeat one truncation, by up to a raw
LSB times G.

.. include:: figures.rst
   :start-after: .. part trim
   :end-before: .. part input

A trim removes gain and offset at the supply and temperature where it ran.
The drift after a trim at tt, 27 C, 1.20 V is given below.

The wake-up row is judged on the raw code. A trimmed code carries the raw
error times G, and the wake-up error in trimmed codes is given in the table
above for each corner.

Figures
-------

The figures of this section come from a whole ``signoff run
signoff/ludix.toml``, which runs the project's benches at three corners and
holds each figure to its row. The first table holds the rows of the
specification. The second holds the rows that the project adds in its own
configuration (the crossing rows, the settling row, the trim rows, the
bridge, headroom and power-down rows at every corner), which follow the architecture's budgets. The corners are tt (1.20 V, 27 C), slow (ss, 1.14 V,
-40 C, resistors and capacitors wcs) and fast (ff, 1.26 V, 85 C, bcs), with
VDDD at the same voltage as VDDA. The benches drive VIN through 5 kOhm in
series with 1 pF of line capacitance, and the ring and system benches feed
VDDA, VDDD and VSS through an estimated supply and ground network (bond
wires, chip decoupling and grid resistance).

The source column gives the netlist that signoff reports for each row.
Extracted is the drawn core (layout/core.py) as Magic extracts it,
capacitance only, schematic is the SPICE of ip/, and model is the
real-number model. Note that signoff reports a row as schematic as soon as
its bench simulates any cell without a layout. The benches drive CLK, RST_N,
PD or the enables through kit standard cells, which are simulated from the
kit's SPICE netlists, and the power-down bench is reported as schematic
although its core is the extraction. The netlist of the core in each bench
is therefore listed below. The status column is signoff's verdict on the
row, and a row that is not met stands in signoff/pending.

.. list-table:: Netlist of the core in each bench
   :header-rows: 1
   :widths: 22 22 56

   * - bench
     - core
     - runs
   * - transfer
     - extracted
     - Nine DC inputs from 0.40 to 0.80 V, ring frequencies timed from
       their edges, a cubic fitted to each ring. The model from the cubics,
       with ctrl's trim on it at 32 seeds.
   * - crossing
     - extracted
     - Four reference inputs, then inputs 1 and 2 MHz from the crossing of
       the two rings on either side, each over two beat periods. Each side
       is a run of its own that repeats the four references.
   * - settling
     - extracted
     - The input where the rings settle slowest, each ring's frequency in
       the transfer's window against a window 650 ns after RUN.
   * - fmax
     - extracted
     - Each ring at the end of the range where it runs fastest, at -40 C and
       85 C.
   * - system
     - extracted
     - The whole circuit with ctrl in Icarus, released at 0.60 V, then
       converting at 0.40 V and 0.80 V.
   * - powerdown
     - extracted
     - PD held, 1 us transient.
   * - mismatch
     - schematic
     - 30 fixed seeds at tt, three inputs each, timed from 80 to 180 ns
       after RUN.
   * - headroom
     - schematic
     - DC operating points of the starving devices at the slow corner.
   * - bridge
     - none
     - ctrl and kit cells, 100 MHz into CKN.

The tables are written by ``make datasheet`` (doc/figures.tcl) from the run
in build/signoff/ludix.

.. include:: figures.rst
   :start-after: .. part spec
   :end-before: .. part benches

Each ring's cubic is f0 + k x + c2 x^2 + c3 x^3 with x = VIN - 0.60 V,
fitted to the nine points of the transfer bench. The even and odd parts
split the linearity error of the difference into its quadratic and cubic
terms. The offset is the sigma over the mismatch samples of the code at
0.60 V, as a share of the span between 0.40 V and 0.80 V. The
supply_current and powerdown_current rows, and the two currents in the table
below, are taken on VDDA alone; ctrl stays powered on VDDD in power-down, and
its leakage there is not measured.

.. include:: figures.rst
   :start-after: .. part benches
   :end-before: .. part trim

The plots below are drawn by doc/plots.tcl (``make plots``) from the
transfer bench's runs at tt, slow and fast of the sign-off run named in the
table above (revision 519eeea), and the spectrum from its model record at tt.

.. image:: transfer_frequencies.png
   :alt: both rings' frequencies against VIN at tt, slow and fast

.. image:: transfer_codes.png
   :alt: code against VIN at tt, slow and fast

.. image:: transfer_linearity.png
   :alt: deviation of the code from its best-fit line at tt, slow and fast

.. image:: sine_spectrum.png
   :alt: spectrum of the model's 10 kHz full-scale sine record at tt

Input current
-------------

VIN drives the gate dividers of both rings, each a pair of equal rppd
resistors from VIN to VSS, and the filter capacitor on each divided node.
The dividers are not switched, and VIN is loaded in power-down as it is in
operation. The input current therefore rises with VIN, and a source
impedance turns it into a gain error of the conversion. The figures below
are the mean current into VIN at each input, with the core running and in
power-down.

.. include:: figures.rst
   :start-after: .. part input
   :end-before: .. part supply

Supply sensitivity
------------------

The reference gate of each ring's pair is divided from the ring's own rail,
and the pring heads are referred to VDDRP, so the code moves with VDDA. The
sensitivity is given at VIN = 0.60 V, as the change of the code and of each
ring's frequency per mV of VDDA.

.. include:: figures.rst
   :start-after: .. part supply
   :end-before: .. part energy

Drift after a trim
------------------

A trim maps the code onto -256 at 0.40 V and +256 at 0.80 V at the supply
and temperature where it runs. The balance point of the rings' input pairs
moves with VDDA and temperature, and the span with temperature, so the
trimmed code drifts once the conditions change. The table below gives the
trimmed code before rounding and its residual against -256 + 1280
(VIN - 0.40 V), in trimmed LSB (0.78 mV), after a trim at tt, 27 C,
1.20 V. The codes come from the edge-timed ring frequencies of the extracted
core at each condition. VDDD is at 1.20 V at -40 C and 85 C, and at the
other end of its range from VDDA at 1.14 V and 1.26 V.

.. list-table:: Trimmed code and residual after a trim at tt, 27 C, 1.20 V
   :header-rows: 1
   :widths: 22 26 26 14

   * - condition
     - trimmed code at 0.40, 0.60, 0.80 V
     - residual at 0.40, 0.60, 0.80 V (LSB)
     - gain error (%)
   * - tt, 27 C, 1.20 V
     - -256.0, +1.3, +256.0
     - 0.0, +1.3, 0.0
     - -0.01
   * - -40 C
     - -246.2, -18.3, +209.5
     - +9.8, -18.3, -46.5
     - -10.99
   * - 85 C
     - -252.7, +25.6, +301.4
     - +3.3, +25.6, +45.4
     - +8.21
   * - VDDA 1.14 V
     - -218.2, +33.8, +282.5
     - +37.8, +33.8, +26.5
     - -2.20
   * - VDDA 1.26 V
     - -290.9, -31.5, +226.2
     - -34.9, -31.5, -29.8
     - +1.00

The figures are from ``make drift``, run by hand outside CI on revision
7811e32 (18 core-minutes). G (0.910889) and S_LO (-10020) are ctrl's own,
from its trim search on the model built from the tt run's nine points, with
the tt noise estimate. At 0.60 V the code
moves by about 5.5 LSB per 10 mV of VDDA, and by +24.3 LSB at 85 C and
-19.6 LSB at -40 C against tt.

Energy
------

Both rings and their buffers run from PD release until PD is asserted
again, between windows too. The VDDA current is therefore nearly constant,
and the energy of a conversion is the VDDA energy over one conversion
period. The
energy of ctrl on VDDD is not included, because the benches simulate ctrl
in Icarus and not as kit cells.

.. include:: figures.rst
   :start-after: .. part energy
   :end-before: .. part wake

Wake-up
-------

The digital steps of the wake-up follow the CLK edges of the timing table.
The table below gives the analog events against them, from the fall of PD:
each rail coming within 0.5 mV of its settled value, the first edge of each
ring clock, and the first window. The error of the first code after release
is the wakeup row of the specification table.

.. include:: figures.rst
   :start-after: .. part wake
   :end-before: .. part end

Layout
------

The drawn core places both rings mirrored about the axis between them, with
their bias sections and buffers, the header and its three MIM decoupling
capacitors above them, and the rppd resistors of the gate dividers below,
each drawn as one meander. It is drawn from the kit's PCells by layout/core.py (``make
layout``), which reads every device, size and net from the schematic files.
Its DRC and LVS are held by the analog configuration signoff/ludix_core.toml.

.. image:: core_layout.png
   :alt: layout of the drawn core
