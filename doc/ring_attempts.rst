Ring V-I attempts
=================

Design
------

Each ring derives its starving current from its own PMOS differential pair.
The input VIN is divided by two toward VSS onto one gate (vg1), and the other
gate (vg2) is a reference near 0.30 V. Two PMOS tails feed the sources, and an
rhigh resistor between the sources degenerates the pair. The tails mirror a
PMOS diode whose current is set by an rppd resistor to VSS.

The two rings use the same pair and take opposite outputs:

* nring takes the reference-side current and subtracts half of the input-side
  current (an NMOS mirror), so the current into the feet diode is
  I_ref - 0.5 I_in.
* pring takes the input-side current and subtracts half of the reference-side
  current, then passes I_in - 0.5 I_ref through a cascoded NMOS mirror into the
  heads diode.

Because the tails fix I_ref + I_in, the two ring currents are mirror images
about the balance point of the pair, so the even order of the V-I cancels in
fN - fP by construction. What is left of the even part is the difference of the
two rings' own frequency-against-current curvature. The subtraction raises the
modulation depth without a larger gate swing, which the slow-corner headroom
does not allow.

vg2 is taken from VDDR and from an NMOS diode through three rppd resistors.
The diode voltage rises at the slow corner while VDDR falls, so the balance
point of the pair stays near 0.6 V at tt, slow and fast.

The starving devices are small (feet 0.77 um by 2.8 um, heads 1.53 um by 1.7 um).
A starving device in triode holds about half its gate charge on its drain, which
is dumped into the ring node when the switch turns on. With feet and heads of
10 um2 and more this charge sharing dominated the delay and bent the frequency
against the current differently at each corner.

Results
-------

The figures below come from a design-level sweep of both rings with their
buffers (first stages skewed as in the core, later stages on a rail of their
own) and a 101 fF clock load each, on ideal rails at vdd - 5 mV, at the nine
inputs 0.40 to 0.80 V through 5 kOhm and 1 pF, 400 ns per point, frequencies
from the edges in 150 to 400 ns. The nine-point linearity and the even and odd
parts follow the transfer definitions of the architecture. The current is the
sum of the three rails (rings, bias, buffers) at VIN = 0.40 V and 0.80 V.

.. list-table:: Final rings, design-level sweep
   :header-rows: 1

   * - corner
     - span (codes)
     - linearity (% FS)
     - even / odd (% FS)
     - cubic residual N / P (% FS)
     - fN, fP at 0.40 V (MHz)
     - fN, fP at 0.80 V (MHz)
     - current (uA)
   * - tt
     - 558
     - 0.19
     - 0.02 / 0.17
     - 0.02 / 0.04
     - 58, 189
     - 203, 56
     - 94, 89
   * - slow
     - 359
     - 0.46
     - 0.40 / 0.05
     - 0.02 / 0.03
     - 29, 125
     - 118, 35
     - 54, 50
   * - fast
     - 774
     - 0.61
     - 0.04 / 0.62
     - 0.07 / 0.07
     - 92, 253
     - 309, 83
     - 150, 150
   * - fast, -40 C
     - 673
     - 0.37
     - 0.18 / 0.22
     - 0.05 / 0.04
     - 64, 231
     - 245, 75
     - 125, 122

The fastest ring runs at 309 MHz at the fast corner (85 C) and 245 MHz at
ff, -40 C, 1.26 V. The slowest runs at 29 MHz at the slow corner.

Headroom was read with the headroom bench (``signoff sim signoff/ludix.toml
headroom --corner slow``) on the rail 40 mV low. Each device's own overdrive is
its Vgs after the degeneration drop minus its threshold at 100 nA times W/L
(50 mV across, bulk on source, which is how the pair devices are wired).

.. list-table:: Own overdrive at ss, -40 C, VDDR = 1.10 V, over 0.40 to 0.80 V
   :header-rows: 1

   * - device
     - minimum (mV)
   * - feet
     - 143
   * - nring pair
     - 140
   * - heads
     - 113
   * - pring pair
     - 140
   * - tails, drain to source
     - 123

The current-setting resistors were simulated alone at each corner header.

.. list-table:: Resistance (kOhm)
   :header-rows: 1

   * - resistor
     - tt, 27 C
     - tt, -40 C
     - tt, 85 C
     - slow, -40 C
     - slow, 85 C
     - fast, 85 C
     - fast, -40 C
   * - tail reference, rppd 0.5 um by 1346 um
     - 684
     - 677
     - 691
     - 745
     - 760
     - 622
     - 609
   * - degeneration, rhigh 0.5 um by 73.5 um
     - 238
     - 277
     - 208
     - 347
     - 260
     - 156
     - 208

rppd sets the tail current because it spreads by about 1.2 times and has a small
TC. rhigh degenerates the pair because its larger value at the slow corner
lowers the gain where the tail current is lowest, which keeps the smallest ring
current, and with it the headroom, at the slow corner. Its lower value at the
fast corner raises the span there, which the frequency ceiling allows.

Offset was estimated with the kit's mismatch libraries (mos_tt_mismatch,
res_typ_mismatch, cap_typ_mismatch) at tt, seeds 1 to 10, with the same sweep at
0.40, 0.60 and 0.80 V, as the mid-scale code over the span. The sigma was
2.12 % FS (mean 2.94 % FS). A DC estimate of the pair and mirrors alone over
30 seeds gave 1.02 % FS, so about 1.9 % FS comes from the feet, heads, diodes
and trip points.

Settling was run at tt from the rails rising at 0 (10 ns ramp) with RUN at
250 ns. The frequency, averaged over four periods, was within 0.3 % of its
final value at these times after RUN:

.. list-table:: Settling after RUN, tt
   :header-rows: 1

   * - VIN (V)
     - fN within 1 % / 0.3 % (ns)
     - fP within 1 % / 0.3 % (ns)
   * - 0.40
     - 120 / 385
     - 324 / 366
   * - 0.60
     - 76 / 316
     - 431 / 531
   * - 0.80
     - 82 / 235
     - 640 / 994

At 0.60 V the edges counted from 250 ns after RUN to 1.25 us fell short of the
settled rate by 0.4 counts in each ring.

Attempts
--------

Every attempt below was run in the same design-level sweep at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - attempt
     - linearity tt / slow / fast (% FS)
     - span tt / slow / fast
     - fmax at fast (MHz)
     - current at tt (uA)
     - outcome
   * - degenerated device with a degenerated reference device subtracted (earlier candidate, nring diode 0.5 um wide)
     - 0.56 / 2.26 / 2.43
     - 523 / 299 / 814
     - 400
     - 122 to 138
     - dropped: even part 1.7 % FS at slow and fast, current and ceiling over budget
   * - PMOS pair, two tails, half subtraction, first-cut stages
     - 0.23 / 0.10 / 0.46
     - 281 / 200 / 386
     - 160
     - 86 to 87
     - kept the V-I; span half the budget at the budgeted current
   * - same with stage capacitors 1.6 um square
     - 0.50 / 0.14 / 0.66
     - 709 / 422 / 946
     - 425
     - 120 to 127
     - dropped: ceiling and current
   * - small feet and heads, mirrors rescaled
     - 0.75 / 1.75 / 0.27
     - 370 / 264 / 466
     - 219
     - 63 to 69
     - kept the small starving devices; even part at slow from the pring mirror, whose ratio followed its drain (bp)
   * - tail current from \|Vtp\| - Vtn across rppd
     - 
     - 
     - 
     - 
     - dropped: about 1.7 % FS of offset from the reference alone (DC estimate, 20 seeds), since only 0.12 V lies across the resistor
   * - cascoded pring mirror, rppd tail reference, large mirrors for matching
     - 0.20 / 0.72 / 0.72
     - 521 / 397 / 656
     - 368
     - 94 to 106
     - dropped: the mirrors' gate charge kept the frequencies 20 to 50 % low 200 ns after RUN, and the ceiling
   * - small mirrors for settling, rhigh degeneration
     - 0.28 / 0.69 / 0.54
     - 482 / 328 / 644
     - 273
     - 84 to 87
     - dropped: offset sigma 2.67 % FS (10 seeds) against the 3 % row
   * - final: feet and heads twice the area, mirrors enlarged
     - 0.19 / 0.46 / 0.61
     - 558 / 359 / 774
     - 309
     - 89 to 94
     - kept

Open items
----------

* Offset sigma is 2.12 % FS over 10 seeds at tt against a budget of 1 % FS and a
  row of 3 %. The pair's mirrors trade matching against settling, and the small
  starving devices trade matching against the linearity of frequency against
  current.
* Settling to 0.3 % takes 235 to 994 ns after RUN at tt, against about 200 ns.
  The slowest case is pring at 0.80 V, where the heads diode is pulled down
  from VDDR by the smallest current.
* The span is 558 codes at tt against about 600, and the current is 89 to
  94 uA against 90 uA. The buffers take about 0.22 uA per MHz of their ring, so
  more span costs current at that rate.
* The reference dividers are long rppd resistors (about 4.4 mm of 0.5 um rppd
  per ring) and the tail reference another 1.35 mm.
