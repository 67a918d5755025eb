Design notes
============

Thresholds of sg13_lv
---------------------

The threshold was taken as the gate voltage at which the drain current reaches
100 nA times W/L, with 50 mV across the device and the bulk tied to the
source. The runs used W = 1 um and the kit's corner sections, and were made
outside CI while sizing the first cut.

.. list-table:: NMOS threshold (V)
   :header-rows: 1

   * - corner
     - L = 0.13 um
     - L = 1 um
     - L = 2 um
     - L = 4 um
   * - tt, 27 C
     - 0.452
     - 0.262
     - 0.225
     - 0.184
   * - ss, -40 C
     - 0.550
     - 0.368
     - 0.328
     - 0.279
   * - ff, 85 C
     - 0.350
     - 0.160
     - 0.127
     - 0.094
   * - ff, -40 C
     - 0.434
     - 0.260
     - 0.228
     - 0.196

.. list-table:: PMOS threshold magnitude (V)
   :header-rows: 1

   * - corner
     - L = 0.13 um
     - L = 1 um
     - L = 2 um
     - L = 4 um
   * - tt, 27 C
     - 0.449
     - 0.378
     - 0.363
     - 0.352
   * - ss, -40 C
     - 0.568
     - 0.461
     - 0.446
     - 0.435
   * - ff, 85 C
     - 0.330
     - 0.286
     - 0.271
     - 0.261
   * - ff, -40 C
     - 0.427
     - 0.363
     - 0.346
     - 0.334

In these runs a long channel lowers the NMOS threshold by about 0.25 V and the PMOS threshold
by about 0.1 V against minimum length. The feet (0.8 um by 11 um) therefore
have far more headroom than the heads (2.1 um by 6 um), and the pring divider
shifts its gate net further (0.29 of the way to VSS) than the nring divider
(0.2 of the way to VDDR).

Ring V-I and its attempts
-------------------------

Design
~~~~~~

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
~~~~~~~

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
~~~~~~~~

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

Settling after RUN
~~~~~~~~~~~~~~~~~~

When RUN starts the rings, each starving device leaves triode and gives up
gate charge, so bn rises and bp falls (32 and 59 mV at the fast corner,
0.60 V) and both return through their diodes. In the first sizing each
diode carried 0.1 to 1 uA, a tenth or less of a starving device's current,
and the gate nets returned with 60 to 140 ns. Ring decks with single nets
held by a source (schematic, fast corner, by hand) found two more paths:

* At 0.80 V the reference-side device of the nring pair (xm2) is in triode
  at the fast corner (0.25 V across it against 0.31 V of saturation
  voltage), so the kick of bn reaches vg2 through 41 fF of gate-drain
  capacitance, and vg2 returns through its divider. With vg2 held, the N
  ring's departure in the transfer's window fell from 0.73 to 0.16 MHz.
* At 0.40 V the kick of bp reaches d0, most likely through the cascode gate
  (which moves by 0.5 mV), because the devices of the pring mirror run in
  triode there (0.12 V across against 0.28 V). With d0 held, the P ring's
  departure fell from 1.22 to 0.77 MHz.

Each ring's bias now runs at three times its first current with the same
gate areas. The pair devices, the half-current mirrors, the pring mirror to
the heads diode and both diodes keep their area at three times the W/L, the
tails and the cascodes are three times as wide, and the degeneration is a
third as long, so every bias voltage stays where it was. The feet diode now
carries about a third of a foot's current and the heads diode about a fifth
of a head's, and the mirror nodes recover three times as fast. The 3 um MIM
capacitors on bn and bp are removed, since their 14 fF only slowed the
nets' return. The feet, the heads and the stages are unchanged.

The attempts were screened with the ring benches' deck, the bias nets
saved, at the fast corner on the schematic (1.0 to 1.5 us per point,
50 ps largest step, by hand). The departure is each ring's frequency from
230 to 430 ns after RUN less its frequency over the last 200 ns of the run.

.. list-table:: Departure after RUN, ring deck, schematic, fast corner (MHz, N / P)
   :header-rows: 1

   * - change
     - 0.40 V
     - 0.80 V
     - outcome
   * - first sizing
     - 0.68 / 1.22
     - 0.73 / 1.60
     - tt 0.38 / 0.53 at 0.40 V and 0.12 / 1.13 at 0.80 V; slow 0.11 / 0.20 and 0.02 / 0.63
   * - pring mirror to the heads diode three times as wide, diode W/L three times
     - 0.65 / 0.63
     - 0.66 / 0.23
     - dropped: d0 carries three times the gate area, and P keeps a 250 ns tail
   * - nring pair, tails and mirrors twice as wide, diode W/L twice
     - 0.06 / 1.24
     - 0.38 / 1.60
     - the vg2 path stays, since the pair's gate area doubles
   * - same with a 5 um MIM on vg2
     - 0.06 / 1.24
     - 0.34 / 1.61
     - dropped: vg2 barely moves
   * - the pring mirror and the nring pair changes together
     - 0.05 / 0.63
     - 0.37 / 0.23
     - not met
   * - both bias sections at twice the current, mirrors wider, MIMs removed
     - 0.03 / 0.30
     - 0.09 / 0.17
     - not met: d0 as before
   * - same at three times the current
     - 0.01 / 0.21
     - 0.10 / 0.06
     - not met
   * - twice the current, feet and feet diode at 1.5 times the W/L
     - 0.02 / 0.30
     - 0.005 / 0.16
     - xm2 leaves triode, but fN at 0.80 V falls by 7 %; not pursued
   * - twice the current, mirrors at the same gate area, 5 um MIM on the cascode gate
     - 0.03 / 0.03
     - 0.14 / 0.11
     - not met
   * - three times the current, mirrors at the same gate area, 5 um MIM on the cascode gate
     - 0.01 / -0.03
     - 0.07 / 0.01
     - met, and within 0.01 MHz at tt and slow at 0.40, 0.60 and 0.80 V
   * - same without the cascode-gate MIM
     - 0.01 / -0.02
     - 0.09 / 0.01
     - kept
   * - twice the current, mirrors at the same gate area, cascode-gate MIM, feet at 1.5 times the W/L
     - 0.01 / 0.05
     - 0.01 / 0.11
     - not met for P

The kept design was then run on the extraction. The ring deck at every
input of the transfer (1.2 us per point, 50 ps largest step, by hand on
the circuit of revision ea93ce2) gives each ring's departure in the
transfer's window against its frequency 650 to 850 ns after RUN:

.. list-table:: Departure in the transfer's window, extracted core (MHz, N / P)
   :header-rows: 1

   * - VIN (V)
     - tt
     - slow
     - fast
   * - 0.40
     - 0.002 / 0.013
     - 0.001 / 0.006
     - -0.001 / -0.001
   * - 0.45
     - 0.006 / 0.023
     - 0.002 / 0.011
     - 0.010 / -0.008
   * - 0.50
     - -0.001 / 0.014
     - -0.003 / 0.002
     - 0.002 / 0.014
   * - 0.55
     - 0.005 / 0.019
     - 0.006 / 0.007
     - 0.002 / 0.001
   * - 0.60
     - -0.003 / 0.008
     - 0.001 / 0.003
     - 0.034 / 0.011
   * - 0.65
     - 0.000 / 0.028
     - -0.005 / 0.003
     - 0.012 / -0.001
   * - 0.70
     - 0.007 / 0.024
     - 0.002 / 0.009
     - -0.001 / 0.022
   * - 0.75
     - 0.006 / 0.005
     - -0.000 / 0.011
     - 0.039 / 0.021
   * - 0.80
     - 0.008 / 0.018
     - 0.002 / 0.008
     - 0.053 / -0.017

At the fast corner the slowest case is the N ring at 0.80 V, through the
vg2 path. At tt and slow every departure in the window lies within about
0.03 MHz, which is close to what a point resolves, so the slowest input is
taken 100 ns earlier: from 130 to 330 ns after RUN the P ring at 0.80 V
departs most (0.18 MHz at tt, 0.08 MHz at slow, against at most 0.13 and
0.06 at the other inputs). The settling bench therefore runs 0.80 V at
every corner. Note that at the fast corner, 0.80 V puts the rings within
0.13 MHz of 3:1 (fN 285.7, fP 95.2 MHz), and from 900 ns on fN drifts by
0.1 MHz as they pull; the late window of the bench ends before that.

With the default largest step of 0.5 ns the same decks read the faster
ring up to 0.24 MHz apart between two 200 ns windows at tt (P at 0.45 V).
On a 50 ps step the windows after 650 ns agree within 0.02 MHz, apart from
the pulled point above, and a point took no longer (76 to 117 s against 71
to 129 s, side by side). The settling bench takes 50 ps.

The settling bench (`signoff sim signoff/ludix.toml settling --corner
tt,slow,fast`, extracted core of revision ea93ce2) reads 0.018 MHz at tt,
0.008 MHz at slow and 0.053 MHz at fast (the N ring), against 1.196, 0.647
and 1.728 MHz for the first sizing on its own extraction (the P ring at all
three). The three runs took 3.9 core-minutes together.

Every other bench below ran by hand (`signoff sim`) on the circuit of
revision ea93ce2.

.. list-table:: Figures that the change moved, extracted core unless named
   :header-rows: 1

   * - figure
     - first sizing
     - three times the bias current
     - run
   * - span, tt / slow / fast (codes)
     - 544.1 / 350.5 / 755.5
     - 557.6 / 356.7 / 778.9
     - transfer bench at each corner
   * - linearity, tt / slow / fast (% FS)
     - 0.29 / 0.46 / 0.85
     - 0.35 / 0.48 / 0.80
     - transfer bench
   * - even, odd part at tt (% FS)
     - 0.10, 0.19
     - 0.13, 0.20
     - transfer bench
   * - even, odd part at slow; at fast (% FS)
     - 0.41, 0.04; 0.13, 0.62
     - 0.43, 0.04; 0.21, 0.62
     - transfer bench
   * - cubic residual N, P at tt / slow / fast (% FS)
     - 0.16, 0.05 / 0.04, 0.03 / 0.24, 0.19
     - 0.06, 0.08 / 0.02, 0.02 / 0.13, 0.06
     - transfer bench
   * - SNDR at tt, model with the noise estimate (dB)
     - 45.8
     - 45.2
     - transfer bench
   * - highest ring frequency at fast, -40 C and 85 C (MHz)
     - 253.0, 278.5
     - 268.6, 288.8
     - fmax bench
   * - foot_headroom, head_headroom rows (mV)
     - 140.1, 113.0
     - 140.5, 119.5
     - headroom bench at slow, schematic leaves
   * - own overdrive of the feet, the pairs (mV)
     - 143.4, 139.9
     - 148.7, 140.2
     - headroom bench at slow
   * - tails, drain to source (mV)
     - 122.9
     - 120.2
     - headroom bench at slow
   * - offset sigma, 10 seeds (% FS)
     - 1.79
     - 1.79
     - mismatch bench, schematic, the same seeds
   * - offset sigma, 30 seeds (% FS)
     - 1.32
     - 1.41 (mean 5.32)
     - mismatch bench, schematic
   * - bias current of both rings, RUN low (uA)
     - 8.9 to 9.5 / 7.0 to 7.5 / 11.2 to 11.9
     - 17.5 to 19.3 / 13.5 to 15.1 / 22.3 to 24.4
     - operating point of the two rings, tt / slow / fast, schematic, by hand
   * - VDDA current at 250 kS/s, tt (uA)
     - 70.2
     - 82.0
     - system bench at tt
   * - system code span; wake-up error at tt
     - 540 codes; 2.20 LSB
     - 553 codes; 1.09 LSB
     - system bench at tt
   * - VDDRN, VDDRP at the opening edge against settled, tt (mV)
     - 0.02, 0.44
     - 0.03, 0.02
     - system bench at tt
   * - core area (um2)
     - 58,054
     - 67,529
     - ludix_core DRC run
   * - wiring match (fF)
     - not rerun
     - 0.64
     - wiring bench

The figures of the first sizing are those of the CI run of revision 8de2e4f,
whose circuit and layout are those of revision 00e7e3b, except the 10-seed
offset, the headroom and the bias current, which were run by hand on
00e7e3b. The span grows because the points are now settled and because the
P ring's new diode (6.18 um long in place of 10.7 um) runs the P ring 2 to
3 % faster at 0.40 V (schematic, tt and fast). The core grows from 221.0 to
255.4 um in width with the wider bias devices. The VDDA current grows by
11.8 uA, of which 9.2 uA is the bias of the two rings. The wake-up error and
the rails at the opening edge improve, and the mirrors and gate nets now
also settle faster after the rails rise; the two were not separated. The
30-seed offset sigma lies 0.09 % FS above the first sizing's, within what 30
seeds resolve (the first 10 seeds read 1.79 % FS for both), and its mean
moves by about 0.6 % FS, which the trim removes.

Open items of the V-I
~~~~~~~~~~~~~~~~~~~~~

* Offset sigma was 2.12 % FS over 10 seeds at tt in the design-level sweep;
  the mismatch bench's 30 seeds on the schematic give 1.30 % FS (mean
  4.75 %) in the CI run of revision 2668038, against a budget of 1 % FS and a
  row of 3 %. The pair's mirrors trade matching against settling, and the small
  starving devices trade matching against the linearity of frequency against
  current.
* The span is 558 codes at tt against about 600, and the current is 89 to
  94 uA against 90 uA. The buffers take about 0.22 uA per MHz of their ring, so
  more span costs current at that rate.
* The reference dividers are long rppd resistors (about 4.4 mm of 0.5 um rppd
  per ring) and the tail reference another 1.35 mm.

Failures met
------------

**Rings five times too fast.** The first rings, loaded only by the next
stage and their junctions, ran at 670 to 1370 MHz at tt in a deck of the two
rings alone on an ideal rail, run outside CI. Each stage now
carries a 15 fF MIM capacitor, so that C V / I sets the delay, and the feet
and heads were lengthened. In the same deck the rings then ran between 47 and
255 MHz at tt over the input range.

**PMOS clock stuck at the fast corner.** In the first fast-corner run of the system bench
(`signoff sim signoff/ludix.toml system --corner fast`),
CKP stopped after three edges while pring kept running. A starved stage switches
near the threshold of its unstarved device, so the pring taps swing only from
0 V to about 0.68 V at ff, 85 C, and the plain first stage of the buffer
(threshold 0.66 V) no longer crossed. The first buffer stage is now skewed by
its instance: a weak long PMOS for the pring tap (threshold 0.41 V at ff,
85 C) and a weak long NMOS for the nring tap (0.81 V), followed by a small
plain stage so that the weak device drives a light load.

**System run too slow.** The first tt run of the system bench (`signoff sim`)
took 30 minutes with
reltol = 1e-4, and the kit flip-flops that load CKN and CKP doubled the time per
point. The sign-off configuration now runs with the default reltol and gear
integration, which halved the time. The flip-flops stay, because the counter's
clock pin is the real load.

**Rail error read from one sample.** Each ring edge takes about 10 mV from
the decoupling capacitor for a fraction of a nanosecond, so a rail sampled at
one instant read 5.7 mV low at the opening edge in that tt run. The system bench now compares
the mean over the 50 ns before the opening edge with the mean over the gap.

**Time step too small at the slow corner.** With gear integration at the
default reltol, the slow-corner system run stopped at 10.6 us with a time step
too small. A shorter run at VIN = 0.80 V stopped within 30 ns of RUN, ran
through with the kit flip-flops that load CKN and CKP removed, and ran through
with their D inputs tied low. The system bench now holds D low, which leaves
the clock pin as the load, and runs at reltol = 3e-4, at which the whole
slow-corner run also finished with the flip-flops toggling.

**READY period read as zero.** The first system bench reported a READY period
of 0 us at tt, because the worst interval started from 0 and no real interval
was further from 4 us. The worst is now seeded with the first measured
interval, and the same tt run then read 4.000 us.

**Ring rails dipped on every buffer edge.** With the counter's clock load
(101 fF on each clock) and the estimated supply and ground network in the
system bench, the previous header and buffer gave VDDRN dips of 57 mV and
VDDRP dips of 54 mV below their means in the windows at tt, rail means that
moved by 10 mV over the input range, and a mean header drop of 15 mV. That
run used the system bench deck of this revision on the previous header and
buffer, assembled as signoff assembles it and run by hand outside signoff.
The buffer's output stages charged the clock load from the ring's own rail
and decoupling. Each buffer now keeps only its skewed first stage on the
ring's rail, and its later stages run from VDDRB, behind a third header with
its own decoupling and clamp. The ring headers were widened from 8 um to
16 um, because their drop follows the ring current and so bends the transfer.
Their leakage raised the power-down current at fast from 0.060 uA to
0.146 uA (bench powerdown), within its 0.3 uA budget. The system bench
(`signoff sim signoff/ludix.toml system --corner C`) now reads:

.. list-table:: Rails of the system bench after the change (mV)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - VDDRN, VDDRP dip below the window mean (rail_n_dip_mv, rail_p_dip_mv)
     - 3.3, 2.3
     - 2.1, 2.0
     - 4.2, 3.7
   * - spread of the window means over 0.40 to 0.80 V (rail_n_droop_mv, rail_p_droop_mv)
     - 1.5, 1.6
     - 1.4, 1.4
     - 1.3, 1.5
   * - largest mean header drop (header_drop_mv)
     - 2.9
     - 2.2
     - 3.2

With an ideal VDDA, as in the deck below, the dips are about 1 mV, so most
of what remains comes in through the supply network. What the rails
do to each ring's frequency was found with a deck of the two rings and their
buffers at each input, run by hand outside CI as the transfer bench runs its
points (trap, reltol 1e-4, trtol 1, ideal VDDA, 101 fF clock loads, edges
timed from 550 to 850 ns). Each point ran behind the header, on ideal rails
at VDDA, and on ideal rails at the header's mean. The first against the
second gives the whole effect of the header, and the first against the third
the effect of the dips alone. The code change is the difference of the two
frequency changes over 2 us.

.. list-table:: Frequency change behind the header against ideal rails, tt
   :header-rows: 1

   * - VIN (V)
     - nring before (MHz)
     - pring before (MHz)
     - code before
     - nring after (MHz)
     - pring after (MHz)
     - code after
   * - 0.40
     - -0.04
     - -6.64
     - +13.2
     - +0.02
     - -1.27
     - +2.6
   * - 0.60
     - -0.70
     - -3.30
     - +5.2
     - -0.08
     - -0.70
     - +1.3
   * - 0.80
     - -2.76
     - -0.56
     - -4.4
     - -0.58
     - -0.17
     - -0.8

Before the change the header took 17.6 codes off the span and bent the
transfer by 0.8 codes at 0.60 V against the line through its ends. The droop
alone bent it by 1.6 codes and the dips by 0.8 codes the other way.
After the change the header takes 3.4 codes off the span and bends it by
0.4 codes, and the dips move neither ring by more than 0.05 MHz. At the fast
corner the same deck gives a bend of 1.1 codes after the change, again almost
all from the droop. The mean drop of VDDRP sets most of it, since the pring
heads see the rail directly (about 0.5 MHz per mV at tt).

**Power-down operating point floats at the slow corner.** At ss, -40 C the
operating point of the system and power-down benches fails Newton, gmin
stepping and source stepping, and ngspice falls back to a transient
operating point. In power-down VDDRP is clamped to VSS while the pring gate
net stays at 0.7 VIN, so every pring head has its gate 0.4 V above its
source. The head drains (h1 to h5 in pring) and the stage nodes behind them
then have no path but leakage, and the fallback leaves the head drains at 80
to 150 mV. In a deck run by hand, 1 GOhm from every head drain to ground let
gmin stepping converge, and 1 GOhm on h1 alone did not. Neither the
header nor the buffers reach those nodes, so this is not fixed yet. It needs
a change in pring that gives the head drains a path while VDDRP is clamped,
for example a gate net that follows the rail down in power-down.

**Corner supply of the digital side.** The system, power-down and bridge
decks set `.param vddd` themselves. signoff writes the corner's vddd both
before and after the deck, and the later line wins, so the deck's value had
no effect (the power-down deck asked for 1.26 V and ran at 1.20 V at tt). The
decks no longer set it.

**System run too slow, again.** The fast-corner system run took 43 minutes in
CI. The kit flip-flops that loaded CKN and CKP are now 101 fF of capacitance,
the value that the counter's clock pins and wiring present. The supply
network adds about half again as many time points, because every edge rings
the bond wires against the chip decoupling. The bench now runs trap at the
default reltol. In hand runs of the deck against gear at the same reltol,
it moved fN at 0.60 V from 110.20 to 110.31 MHz at tt, needed about 70 % of
the time points, and every count still equalled the edges in the waveform.
The rail figures are now means that ngspice integrates over every time point, because
a mean of the 1 ns record aliases the ring's dips. The times of the last
system runs, one corner at a time while other jobs shared the machine, are
below (24 core-minutes for the three corners):

.. list-table:: Time of the system bench (`signoff sim`, one corner at a time)
   :header-rows: 1

   * - corner
     - wall (s)
     - CPU (s)
   * - tt
     - 501
     - 499
   * - slow
     - 332
     - 330
   * - fast
     - 641
     - 638

**Icarus shim time reversal.** The first fast-corner system run on the new
rings (`signoff sim signoff/ludix.toml system --corner fast`, schematic, on the
revision before the drawn core was merged) stopped at 11.5 us with "time reversal (1.1500065e-05 ->
1.150006388e-05) in Icarus Shim VPI", which voids the run. ngspice's Icarus
shim steps the logic in ticks of the simulation's time precision (1 ps with
ctrl's former time scale) and reports an error when the analog solver takes
back a step longer than one tick; here it took back 1.1 ps. ctrl now has a
time scale of 1 ns / 1 ns, so no step of the 1 ns record can be taken back by
more than a tick. ctrl has no delays, each event reaches it at most 1 ns late,
and two edges of one ring clock are never closer than 1.4 ns. The Icarus
testbench of ctrl (make test) passed all 158 checks after the change.

**Transfer bench too slow on the extraction.** On the extracted core a ring
point cost 101 CPU seconds at tt against 56 s on the schematic, and the
transfer bench with its crossing runs passed the 30-minute limit of a command
bench at tt while other runs shared the machine (`signoff sim
signoff/ludix.toml transfer --corner tt`). Runs of the 0.60 V point at tt
on the extraction (trap, 450 ns, by hand outside signoff):

.. list-table:: Tolerance of a ring point, extracted core, tt, 0.60 V
   :header-rows: 1

   * - reltol, trtol
     - CPU (s)
     - fN, fP (MHz)
   * - 1e-4, 1
     - 101
     - 117.009, 129.922
   * - 1e-4, 7 (default)
     - 56
     - 116.872, 129.795
   * - 3e-4, 7
     - 40
     - 116.506, 129.658
   * - 1e-3, 1
     - 48
     - 116.862, 130.366
   * - 1e-3, 7
     - 21
     - 116.225, 128.734

The default trtol moves each ring by 0.1 % but their difference by 0.01 MHz
(0.02 LSB), so the ring benches now run trap at reltol 1e-4 with the default
trtol. The crossing runs left the transfer bench, which now runs its nine
points alone. A first crossing bench of their own, with four reference points
and all four runs, took 24 minutes alone at the fast corner (`signoff sim`,
other runs sharing the machine). At reltol 3e-4 it took 17 minutes, but its
departures moved by up to 0.35 MHz against reltol 1e-4, too much against a
0.5 MHz row, so the tolerance stays. The runs are now two benches,
crossing_below (-2 and -1 MHz) and crossing_above (1 and 2 MHz), each with
four reference points of its own. With two reference points each, the line
between them missed the transfer near the crossing by 0.3 MHz at the fast
corner, and with three the quadratic missed its odd part by up to 0.6 MHz
(the two benches put the crossing 1 mV apart); a cubic through four points
is what the nine-point transfer uses as well.

**Rings lock at the crossing at the fast corner.** The first crossing runs on
the schematic (`signoff sim signoff/ludix.toml transfer --corner C` on the
revision before the drawn core was merged, when the transfer bench held them;
supply and ground network, clock-tree current from VDDD) gave departures of at most 0.22 MHz at tt and 0.27 MHz at slow, but
1.78 MHz at fast: at the input for -1 MHz both rings ran at 174.66 MHz from
about 700 ns on. A long run at tt, 0.60 V also locked (118.03 MHz). The path
was looked for in decks of the fast-corner -1 MHz point run by hand (schematic,
1.2 to 1.5 us, by hand outside signoff), each with one change. The pull is read
as K, half the peak-to-peak swing of the instantaneous fN - fP (over four
periods) while the rings beat; a locked pair is marked so.

.. list-table:: Pull between the rings, fast corner, schematic
   :header-rows: 1

   * - change
     - mean fN - fP (MHz)
     - K (MHz)
   * - none, at the -1 MHz input
     - 0.00
     - locked
   * - none, 3 mV lower
     - -2.61
     - 1.15
   * - each buffer's later stages on a rail of its own
     - 0.00
     - locked
   * - VSS of the core on ideal ground
     - 0.32
     - 0.90
   * - ground bond wire shorted
     - 0.99
     - 1.77
   * - ring headers from an ideal VDDA
     - 0.02
     - locked
   * - 12 pF more on each ring rail
     - 0.07
     - about 0.1, nearly locked
   * - vg1 capacitor 20 um square in place of 5 um
     - 0.00
     - locked
   * - header gates on an ideal net
     - -2.64
     - 1.16
   * - no clock-tree current from VDDD
     - 0.02
     - nearly locked
   * - 300 Ohm between each ring header and its rail
     - -3.69
     - 0.72
   * - 300 Ohm and 12 pF
     - -1.82
     - 0.52
   * - 1 kOhm
     - 8.31
     - 0.31
   * - ring headers 2 um wide in place of 16 um
     - 3.65
     - 0.41

Only resistance between the ring header and the ring's rail reduces the pull,
by letting the rail decoupling carry the ring's own edges instead of VDDA and
VSS. Below K of about 0.87 MHz the departure at 1 MHz from the crossing is under
0.5 MHz. The narrow header that gets there drops 21 mV on VDDRN and 30 mV on
VDDRP at fast against 3 mV now, and that drop follows the ring current; the
pring heads move by about 0.5 MHz per mV of VDDRP (header note above), so the
transfer would bend by several times the linearity that the SNDR row allows.
The circuit therefore stays as it is.

On the extracted core, with every run timed from 650 ns (crossing benches,
`signoff sim signoff/ludix.toml crossing_below --corner fast` and likewise),
the rings no longer lock at 1 MHz at the fast corner, but they pull: the
instantaneous fN - fP swings by +-1.0 MHz in the run for -1 MHz, which reads
-1.67 MHz, and by +-0.9 MHz in the run for 1 MHz, which reads 0.79 MHz.
crossing_below reads 0.67 MHz there and is listed as open; crossing_above
reads 0.21 MHz. At tt and slow both rows are met. In the CI run the system
bench at the fast corner timed both rings at 0.60 V, within about 1 MHz of the
crossing, at 177.3218 and 177.3223 MHz: locked, so the steady code there is 0. The eight reference points
of the two benches at the fast corner scatter by up to 0.7 MHz about one
cubic through all of them (residuals -0.44 to +0.69 MHz), alternating
between the two benches' inputs, which are 20 mV apart; at reltol 1e-4 a ring
point is not known better than that at the fast corner, so the row's 0.5 MHz
is near what the bench can resolve there.

With each clock port carrying the routed ctrl's load in place of 101 fF
(16.4 fF on CKN, 22.5 fF on CKP), the crossing rows are met at every corner
in the CI run of revision 89d0673 (`.ci/run` on a clean clone): below the
crossing 0.475 MHz at tt, 0.085 MHz at slow and 0.246 MHz at fast, above it
0.198, 0.064 and 0.107 MHz. The buffers now drive about a fifth of the
former load, the only change to the crossing decks since the run that missed
at fast (0.67 MHz); the pull was not measured again. The tt figure lies close
to the row's 0.5 MHz, and on the layout with longer resistor segments it
reads 0.461 MHz (CI run of revision 8de2e4f).

**Crossing runs read the settling, not the lock.** The first crossing bench
timed its reference points from 250 to 450 ns and its runs from 250 ns over
two beat periods. At the fast corner on the extraction (`signoff sim
signoff/ludix.toml crossing --corner fast`) every departure came out between
+0.90 and +1.50 MHz. The run at 1 MHz, split into windows, read fN - fP =
0.84 MHz from 250 to 450 ns and 2.24 to 2.36 MHz in every window after
450 ns; fP fell from 176.97 to 175.38 MHz while fN held. The run at -1 MHz
read -0.93 MHz early and then locked at 176.263 MHz from 650 ns on. Against
settled references the -1 MHz input sits some 0.5 MHz above the crossing. All
crossing runs and their references were then timed from 650 ns.

With the rings settled in the transfer's window (settling after RUN), the
crossing runs and their references start there again, 230 ns after RUN, and
one bench serves both sides from one set of four references (0.53, 0.57,
0.67 and 0.71 V, none of them a transfer input). `signoff sim
signoff/ludix.toml crossing --corner tt,slow,fast` on the extraction of
revision 9b0cae5 (by hand, beside three transfer runs) read 0.165, 0.049
and 0.195 MHz below the crossing and 0.168, 0.054 and 0.435 MHz above it,
with the crossing at 0.621, 0.649 and 0.602 V. The three corners took
36.7 core-minutes, the fast one 15.1 minutes. At the slow corner the
0.67 V reference lies 9.6 MHz from the crossing, above the bench's 5 MHz.

**Degeneration meander refused by the layout script.** The settling change
shortened the degeneration resistor to 24.51 um while the resistors became
meanders, and the merged schematic gave it as one straight piece. The
layout script refused it ("b must be odd"), and then one bend ("too few
bends for two stubs"), because a meander needs an odd bend count for both
ends to come out at the bottom and at least three bends to keep the two
stubs a column apart. It is now four stripes of 5.62 um (b = 3), whose
length with the bends is the same 24.51 um in the kit's model. DRC and LVS
pass (`signoff run signoff/ludix_core.toml --only drc,lvs`, revision
9b0cae5).

**Starving-net trim not measured again.** The layout pads nring's starving
gate net by a measured trim (0.65 fF, taken on the meander layout before the
bias change). After the bias change the wiring bench reads 0.25 fF between
the starving nets and 0.64 fF at the worst stage node (wiring_match, CI run
of revision c00c78b, at most 1 fF), so the trim was left as it is.

**Mismatch window.** With the rings settled, the mismatch bench reads its
three points from 80 to 180 ns after RUN in place of 130 to 260 ns. Ten
samples at tt on the schematic (`signoff sim signoff/ludix.toml mismatch
--corner tt --samples 10 -j 1`, revision 9b0cae5 with the 50 ps step, by
hand) gave a sigma of 1.80 % FS against 1.81 % with the older window, in
5.3 against 7.1 core-minutes.

**Largest time step of the ring decks.** With a largest step of 0.5 ns the
faster ring's frequency wandered by up to 0.2 MHz from one 200 ns window to
the next in a settled run, more than the 0.05 MHz (0.1 LSB) that the
transfer needs. Every ring deck now takes at most 50 ps. The settling bench
at the fast corner took 73 s with 50 ps and 78 s with 0.5 ns, run side by
side, because the running rings take shorter steps anyway.

**Ring points not settled at 250 ns.** At the fast corner, -1 MHz input, the
rings run 8 and 12 % fast in the first 100 ns after RUN and come within
0.05 % after about 600 ns (hand run above). The feet gate bn rises by 40 mV
and the heads gate bp falls by 68 mV when RUN rises, as the starving devices
leave triode and give up gate charge, and both recover with about 70 ns
through their diodes, whose current is a tenth of a starving device's. On
the extracted core at the fast corner near mid-scale, pring reads 0.9 % fast
from 250 to 450 ns and fN is within 0.1 MHz (crossing runs above), so the
nine transfer points (250 to 450 ns) read fN - fP there about 1.4 MHz
(2.8 codes) low. The mismatch
bench's earlier window (150 to 280 ns) reads a larger part of the same error,
which is nearly equal in every sample. A later window would cost about 80 %
more time per point, so the windows stay, and the settling is listed as open.

A ring deck at the fast corner, 0.60 V, on the extraction of revision
8de2e4f (by hand, 1.5 us, bias nets saved, 20 ns averages against 1.3 to
1.5 us) shows that the kick of the two starving gates is the whole of it.
bn rises by 32 mV and bp falls by 59 mV within 30 ns of RUN, and both decay
with about 50 and 60 ns (bn 2.0 mV and bp 8.1 mV off at 200 ns, 0.5 and
3.0 mV at 300 ns). Every other bias net (vg2, tb, dx, d0, the pair sources,
vb and the cascode gate) moves by less than 2 mV. Each diode's gate (0.5 um
by 18.5 um in nring) is the largest capacitance on its net, so a diode of
the same W/L and less area, or more diode current with smaller starving
devices, is where a faster settling would come from, at some cost in
matching. The gate nets now settle within the transfer's window at every
corner, with three times the bias current (settling after RUN, in the V-I
section).

**A singular matrix on a kit cell's noise node.** Three of the 30 samples of
the first mismatch run on the new rings (`signoff sim signoff/ludix.toml
mismatch --corner tt`) failed in the bench's own log check on "Warning:
singular matrix: check node n.xen.xn0.nsg13_lv_nmos#NOI", an internal node of
the PSP model in the kit buffer that drives PWR_EN. ngspice prints it in the
first Newton steps of the operating point and then completes the point by
gmin stepping. The crossing bench at tt met the same on a pring head drain of
the extraction (xcore.xpring_h4 at 0.72 V), printed after other text on its
line by the kit's OSDI models. The check now passes such a warning only while
ngspice searches the operating point and only where gmin stepping then
completed it; a singular matrix in the transient still fails. The check
passed every one of the 303 ring-deck logs of the runs made then, 26 of
which hold the warning, and tests/benches.test holds its cases.

**Mismatch bench refused on the schematic.** With core listed by its layout,
a first mismatch bench that included ``ip/*.sp`` itself (`signoff sim
signoff/ludix.toml mismatch --corner tt --samples 2`) was refused by signoff:
"the command of bench mismatch never read $SIGNOFF_NETLIST, so its figures
are not this circuit's". The configuration now also lists the four leaves by
their schematics alone, the mismatch bench names them as its cell, and
signoff hands it their netlist; it reports the offset row "met on the
schematic", as the specification asks.

**Operating point of power-down now defined.** On the new rings, the
power-down deck at ss, -40 C converges by gmin stepping on the extracted core
without the 1e14 Ohm shunt that the first drawn core needed there, and so does
the system deck's operating point (both by hand, with the shunt removed), so
no node of the circuit floats in power-down. The shunt stays in both
configurations, because without it the operating point of a ring deck at the
fast corner met a singular matrix on a resistor body's node of the
extraction (crossing bench, reference at 0.52 V), which carries only
capacitance.

**System deck three times slower than the ring decks.** Per microsecond of
ringing, the system deck took about 2.8 times the time points of a ring deck
on the same extracted core. Runs of 2 us at tt with parts taken out (one
ngspice each, by hand, outside CI) found the cause: ngspice cuts trtol from
7 to 1 in any deck that holds an XSPICE device ("Reducing trtol to 1 for
xspice 'A' devices"), and d_cosim with its bridges is one. With ctrl, 38,454
time points in 124 s; with `set xtrtol=7`, 13,540 in 53 s; without d_cosim,
14,125. The difference frequency over 1.2 to 2.0 us read -11.83 MHz at
trtol 1, -11.95 MHz at trtol 7 and -11.66 MHz at trtol 7 with reltol 1e-4,
so the 0.29 MHz (0.6 LSB) that the default reltol costs is common to both
windows that the wake-up row compares. The system deck now sets xtrtol=7.
`make convert` (the system bench at tt through `signoff sim`) then took
9.0 minutes against 21 and read a span of 543 codes, a wake-up error of
2.46 LSB (2.08 before) and 93.7 uA, still with the 101 fF clock loads. In
the first whole CI run with it and the routed clock loads (revision 89d0673)
trap stopped with "timestep too small" at tt (1.23 us) and slow (2.13 us),
while the fast corner ran in 12.5 minutes. Gear at trtol 7 ran through both
points (runs to 1.6 and 2.4 us by hand) and through the whole deck at tt in
17.0 minutes of one core beside the CI run; trap at trtol 4 also passed both
points, but its whole deck at tt had not ended after 16 minutes. The deck now
uses gear.

**Clock loads of the estimate replaced by the flow's.** The flow bench
reports 16.4 fF on CKN and 22.5 fF on CKP (the root buffer of each clock tree
and its wire, the larger of the slow and fast corners), against the 101 fF
(24 clock pins and estimated wire) that every bench carried. Each bench now
loads the ports with those values. The crossing benches keep each domain's
clock tree current as their aggressor.

**vvp crash in the logic bench.** A first logic bench stopped vvp with a
segmentation fault, and its buffered output was lost. A function that
returned from inside two nested loops was rewritten with a result variable,
and a local declaration moved to the module, after which it ran; which of the
two changes mended it was not isolated. Icarus also rejects a queue of arrays
and ref arguments, and a string in case or wait fails at run time, so the
testbenches compare strings with if.

**P ring slow to start at wake-up.** The wake-up timeline deck of the
datasheet runs (`signoff sim benches/datasheet.toml wakeup --corner tt`,
extracted core of revision 8de2e4f, routed clock loads) finds the P ring's
period 42.3 % longer than in the window over the ten periods before the
first window opens (the N ring 0.5 %; 35.0 % and 0.2 % on the earlier
layout). Its 10-period mean comes within 1 % only 225 ns after the opening
edge. The wake-up row is met (2.20 LSB at tt in the CI run), but
the architecture's wake budget asks for both rings running at the opening
edge. It is listed in signoff/pending.

**Planted model fault too weak at first.** The fault aimed at the SNDR row
must take the model's record below 36 dB at tt. Slips in the input pair's
degeneration were tried first, each with `signoff sim signoff/ludix.toml
transfer --corner tt` on a patched copy whose layout was rebuilt: rhigh a
decade short in the N ring read 38.8 dB (linearity 0.83 % FS), in the P ring
38.2 dB, in both rings 36.3 dB, and rsil in place of rhigh stopped the N ring
at the low end, so the bench failed instead of measuring. The fault kept is
the N ring's lower divider leg with its decimal point dropped (2308 um of
rppd in place of 230.8 um), which read 4.26 % FS and 23.8 dB.

That slip clips the N ring's pair, so the ring runs near 272 MHz at every
input, and the fault's transfer run costs about 1.4 times a normal one. Two
slips that keep the rings near their normal frequencies were tried on the
extraction of revision 00e7e3b (`signoff sim signoff/ludix.toml transfer
--corner tt` on a patched copy, layout rebuilt). The N ring's degeneration
entered at ten times its length (735.3 um of rhigh) took its gain to about a
fifth and the span to 336 codes, and read 0.23 % FS and 44.2 dB, because
each ring alone is nearly as linear as the pair. The P ring's third
pull-down entered at a tenth of its width (0.2 um) adds a delay that does
not follow the current, and read 0.51 % FS and 43.9 dB. A gate length
entered at ten times (the N ring's third pull-up at 1.3 um) does not fit the
drawn stage, and LVS finds the stage nodes open. The rings' own linearity
leaves clipping of the input pair as the only slip that moves SNDR below
36 dB, so the divider fault stays.

**Flow router held one violation for 18 iterations.** In the first flow of
ctrl the detailed router kept a Metal3 spacing violation between CKP and VDD
at the left die edge, beside the via stacks at the ends of the Metal1 rails,
from iteration 3 to iteration 21 (about 20 s each). Keeping the pins off the
left and right edges (PLACE_PINS_ARGS) cleared every violation by the third
pass and halved the flow's time (`make flow`: 2.2 minutes, 3 core-minutes).

**.noise refused under KLU.** The noise deck of the transfer bench stopped
with "Noise simulation is not (yet) supported with 'option KLU'", which the
configuration sets for every deck. The deck sets `option sparse` at the head
of its control block, and the log then reports the sparse solver.

**Resistor segments in every transient.** The bias rows drew each long rppd
resistor in segments of at most 60 um, and Magic extracts each segment as a
device of its own, with its own body node: 224 resistor devices in the core,
each an r3_cmc instance. One crossing reference point at the fast corner
(0.85 us, by hand outside CI, beside three to five other runs) took 140 s on
that extraction, 72 s with ideal resistors in place of the segments and
94 s with 240 um segments (80 devices). The layout script now draws 150 um
segments (108 devices), on which the same point took 122 s against 152 s on
the old extraction when both ran side by side with one other run, and it
splits the bias rows into two of about equal length, so the core grows from
44,922 to 58,054 um2. Longer segments first failed DRC (M2.d, Metal2
minimum area): with nothing above the channel on VDDR, its upper track
shrank to a 0.3 um stub under the strap, so a supply with nothing above the
channel now gets no upper track. The starving gate nets of the two rings then differed
by 1.04 fF against the 1 fF of wiring_match, because the extraction puts
about 0.9 fF more on pring's net than the script's estimate; that measured
trim is now part of the padding, and the nets differ by 0.05 fF. On the new
extraction crossing_below at tt took 12.4 minutes and read 0.461 MHz, and
the system deck at the fast corner took 20.8 minutes, both by hand beside
four other runs, against 15.0 and 25.0 minutes in the CI run of revision
14ef95c.

**Resistors drawn as meanders.** Each resistor of the rings is now one kit
PCell with bends, and the extraction holds it as one r3_cmc device with its
stripe length, bends and poly space (l, b and ps). The kit's model adds each
bend to the length (0.73 um for 0.5 um rppd at the kit's 0.18 um space), so
the schematics give l for one stripe and b, and LVS compares them with the
drawing directly. Every resistor keeps its former length within 0.01 %.
The extracted core (`signoff extract signoff/ludix.toml core`) changes as
below.

.. list-table:: Extracted core with 150 um segments and with meanders
   :header-rows: 1

   * - item
     - segments
     - meanders
   * - resistor devices
     - 108
     - 14
   * - devices in all
     - 249
     - 155
   * - capacitors
     - 1,007
     - 403
   * - nodes of the core in ngspice
     - 382
     - 100
   * - core (um)
     - 221.0 by 262.7
     - 256.6 by 155.5
   * - core area (um2)
     - 58,054
     - 39,913

The stripes are about 40 um long, so the resistors of each ring form a row
of about 125 um, to whose width the layout script splits the bias rows.
The kit's rppd PCell stops with an undefined name for a poly space of 0.36
to 0.67 um, and for an odd number of stripes at 0.4 um and more, so the
layout script keeps the kit's 0.18 um and asks for an odd b, which puts both
ends at the bottom. Each segment had two contact heads (70 Ohm each for
rppd, 160 Ohm for rhigh), so the segmented resistors were 0.17 to 0.44 %
above their schematic values, which the meanders now match. The input
current at tt rose by 0.34 % (4.905 against 4.888 uA at 0.60 V, `signoff sim
benches/datasheet.toml input_current --corner tt` on both extractions), and
the span at tt by 0.9 codes.

A ring point at the fast corner (the transfer bench's deck at 0.60 V, run to
0.85 us like a crossing reference point, by hand with the .spiceinit that
signoff writes) took 96.9 s on the old extraction and 79.3 s on the new one
when both ran side by side beside four to five other runs. Beside a copy
with ideal resistors in place of the 14 meanders, which took 76.2 s, the new
one took 79.6 s, so the transistors now set the time of a ring point. Both
rings read 177.13 MHz against 176.90 MHz on the old extraction, locked at
that input as before.

rhigh was tried for the dividers in DC runs of both rings' schematics (VIN
through 5 kOhm, ideal rail, by hand outside CI), each rhigh resistor of the
rppd resistor's value at tt. With rhigh in both dividers the balance point
of the nring pair moved by -6.1 mV at slow and +8.2 mV at fast, most of it
because the source resistance sees the input divider's value. With rhigh in
the reference divider alone it moved by +1.2 and +1.3 mV, through the
current that the divider draws from vb. By the kit's sheet resistance and
TC, the time constant of vg2, through which vg2 recovers from RUN, would
vary by 0.66 to 1.45 times over the corners against 0.91 to 1.09 times for
rppd. At 0.5 um width the reference divider's mismatch (5 against
1.5 % um for rppd in the kit) would contribute about 0.5 % FS of offset
sigma by estimate (1.41 % in all against 1.32 %), and its flicker noise
raised the noise of vg2 from 100 Hz to 1 MHz by 7 % (.noise at tt). It
would save about 5,000 um2 of resistor area after the meanders, or
2,200 um2 at the 1 um width that keeps the offset within 0.03 % FS, so the
dividers stay rppd.

The starving gate net of pring is now trimmed by 0.65 fF in place of 0.9 fF
(wiring bench), and the two nets differ by 0.005 fF. The worst matched node
is still a stage node, at 0.64 fF (`signoff sim signoff/ludix_core.toml
wiring`). DRC and LVS of the core pass (`signoff run signoff/ludix_core.toml
--only drc,lvs`), and the power-down current reads 0.146 uA at fast as
before. The figures of the transfer bench on the new extraction (`signoff
sim signoff/ludix.toml transfer --corner C`, by hand beside other runs) are
below, with those of the CI run of revision 8de2e4f in parentheses.

.. list-table:: Transfer figures on the extraction with meanders
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - code span (codes)
     - 544.9 (544.1)
     - 351.0 (350.5)
     - 756.6 (755.5)
   * - linearity (% FS)
     - 0.29 (0.29)
     - 0.47 (0.46)
     - 0.83 (0.85)
   * - even, odd part (% FS)
     - 0.10, 0.19 (0.10, 0.19)
     - 0.42, 0.05 (0.41, 0.04)
     - 0.15, 0.63 (0.13, 0.62)
   * - cubic residual of nring, pring (% FS)
     - 0.16, 0.03 (0.16, 0.05)
     - 0.02, 0.03 (0.04, 0.03)
     - 0.21, 0.14 (0.24, 0.19)
   * - model against the nine points (% FS)
     - 0.16 (0.17)
     - 0.05 (0.07)
     - 0.21 (0.28)
   * - SNDR (dB)
     - 45.4 (45.8)
     -
     -

The noise estimate is unchanged: 99.9 and 108.4 ps of jitter for nring and
pring against 100.1 and 108.6 ps on the old extraction run the same way,
whose transfer run at tt read 45.8 dB. The SNDR of one record moves with
the model's cubics by a few tenths of a dB. Over ten seeds of the sine
record (the bench uses seed 1) both extractions read a mean of 45.6 dB
(45.62 and 45.60 dB, each record within 45.3 to 45.9 dB). The mismatch
bench (`signoff sim signoff/ludix.toml mismatch --corner tt`, 30 samples,
schematic) reads an offset sigma of 1.31 % FS against 1.32 % in the CI run.
The planted divider fault now drops the decimal point of the stripe length
(378.6 um stripes in place of 37.86 um), and the transfer bench at tt on a
patched copy still reads 23.8 dB and 4.19 % FS.

**Looser tolerances stop the system deck.** Runs of the system deck at the
fast corner with a looser tolerance (by hand, outside CI) all ended in
"timestep too small", each at a node of the supply network: gear at reltol
3e-3 at 9.48 us, gear at reltol 2e-3 at 10.33 us, and trap at trtol 7 at tt
and slow. The same happened with ctrl replaced by sources (vdda_chip at
2.57 us), with 0.1 Ohm in each bond wire (9.33 us) and with the bond wires
shorted (vdda, 4.88 us), so neither ctrl nor the inductors cause it. On the
new extraction gear at reltol 2e-3 ran through at every corner in about half
the time, but at the fast corner, where the rings run within 0.02 MHz of
each other at 0.60 V, it read the steady code 2.7 codes higher and the
wake-up error 3.31 LSB against 2.04 at the default reltol, and the supply
current 4 % higher. The deck stays on gear at the default reltol.

**First command too slow.** `make convert` ran the whole system bench at tt,
three conversions in 11.6 us, and took 20.0 minutes of one core in the CI run
of revision 8de2e4f before it printed a code (finding R28). It now runs a deck
of its own, benches/convert.sp, which holds the input at VIN and stops at
3.45 us, once the first READY (3.376 us) has been sampled. Its parts are the
system deck's, in two include files that both decks use (supply network, and
the source impedance, kit buffers, core, clock port loads and ctrl). signoff's
.spiceinit sets norefvalue, and `unset` does not clear the flag behind it, so
ngspice never prints its own progress line. The deck therefore pauses every
100 ns (`stop when`, `resume`) and logs its time, which the make target
shows. Each pause restarts the time step as a breakpoint does, which added 1 %
time points in a 0.8 us trial. By hand at tt (revision 85527f6, beside other
runs on the machine) 0.60 V read code -21, READY at 3.3755 us and OVR low in
3.4 minutes of one core, and 0.45 V read -227 in 3.3 minutes. The system
bench's first code at 0.60 V is -22. The two decks take different time steps
(the pauses, and the system deck's trip-point replicas before the release),
and one count is within the quantisation of a window. The system bench on the
split deck (`signoff sim signoff/ludix.toml system --corner tt`, revision
e9d6363, 14.4 minutes of one core) read every figure of the CI run at tt: a
span of 540 codes, a wake-up error of 2.20 LSB, 70.2 uA, margins of 470 and
459 mV and rail errors of 0.02 and 0.44 mV.

**TRIM held over a reset started a trim.** ctrl synchronises TRIM through
three flip-flops that only RST_N resets, so that a TRIM level held over PD is
not taken for a new edge. The first cut of the trim reset them low, so a TRIM
held high while RST_N was released looked like a rising edge once PWR_EN had
risen, and a trim started that nothing had asked for. The logic bench's case
of TRIM raised while RST_N is low found it (one failure in each start run,
`make logic` on revision 34abceb). The chain now resets high, and only a
rising edge seen after the release starts a trim.

**Trim checked on the model.** The logic bench trims ctrl around the model
at three sets of cubics with curvature, with 5 ps of period jitter. The
system in the bench applies 0.40 V while TRIM_HI is low and 0.80 V while it is
high. The bench counts each ring's edges between the closing captures that
bound each of ctrl's sums (sixteen frames, from the second dropped conversion
to the last summed one), takes S_LO, D and G from them in exact integers and
checks every later code against them, the mean of 16 trimmed codes at each
trim input and the nine points against the line from -256 to +256. The
tolerance of the nine points follows from the cubic's departure from its
chord, the quantisation of one window, the rings' jitter and the end
points' error (`signoff sim signoff/ludix.toml logic`, revision 423b7c5, run
with +start=pd_low):

.. list-table:: Known-answer trims of the logic bench
   :header-rows: 1

   * - span of the cubics (codes)
     - D (counts)
     - G
     - mean at 0.40 V
     - mean at 0.80 V
     - nine points, worst (tolerance)
   * - 348.5
     - 11149
     - 24077/16384 (1.4695)
     - -256.38
     - 255.88
     - 2.00 (6.76)
   * - 549.4
     - 17581
     - 15268/16384 (0.9319)
     - -256.06
     - 256.00
     - 2.00 (5.61)
   * - 748.8
     - 23962
     - 11203/16384 (0.6838)
     - -256.06
     - 256.19
     - 2.00 (5.23)

Most trims took 145.375 us from TRIM_BUSY rising to falling, with TRIM raised
in cycle 23 of the frame, and 142.000 us with TRIM_BUSY raised in cycle 21.
The sums open at the closing capture of the second dropped conversion at
each input, which comes 62 CLK cycles after TRIM_HI rises and 31 to 62
cycles after TRIM_BUSY rises, depending on where in the frame TRIM_BUSY
rises. The late switches
were placed on either side of it (finding R33). With 0.80 V applied 20, 54
and 62 cycles less 20 ns after TRIM_HI, and 0.40 V applied 31 cycles less
20 ns after a TRIM_BUSY raised in cycle 21, G read 15268 as with an
immediate switch, and the mean at the late input read 255.88 to 256.00 at
0.80 V and -255.94 at 0.40 V. In the last three cases the bench compared
each sum with 64 us of the steady ring, and every one came within 0.8
counts. The model holds each half period at the frequency where it began,
which is why the switches just before the capture come 20 ns (more than two
of the slowest half periods) early. One cycle after the capture, the first
summed frame starts at the earlier input: N_HI read 18.2 counts short and
P_HI 16.4 over (G 15297), or N_LO 17.6 over and P_LO 17.8 short (G 15298).
Switched 86 cycles after TRIM_HI, inside the first summed window, D came out
16757, G 16019 (4.9 % high) and the mean at 0.80 V 281.50, with TRIMMED
high. ctrl cannot tell such a trim from one at a slower corner, so the
system must apply each input before that capture. In each late case the
bench checks ctrl's codes and flags against its own sums.

An N ring at 179.5 periods a window at 0.40 V and 400.5 at 0.80 V, without
jitter, runs a whole number of periods per frame, so its phase at the
captures stands still. At starting phases of 0, 0.25, 0.5 and 0.75 of a
period its sums read exactly 5744 and 12816 (16 x 359 and 16 x 801), while
the sixteen windows alone summed to 2864 or 2880 against 2872 and to 6400 or
6416 against 6408. The bench runs in 41 s of one core for both start runs.

Both planted logic faults were applied by hand to copies of revision
423b7c5 and run with `tclsh benches/logic.tcl`: trim_span_only read 14,044
failures, ovr_one_ring 2,876. A search that truncates (a bit kept while trial
times D stays at or below 2^27) was tried as a fault first and read 8
failures, each a trimmed code one count off near the top of the range, so
the span check, which every failure case exercises, was planted instead.

**Gray crossing under a max delay.** The SDC put CLK, CKN and CKP in
asynchronous clock groups, so the paths from each Gray word into sync_n1 and
sync_p1 were not timed at all (finding R36). A max delay of 2.5 ns, one ring
period, without clock latency now holds each of the 22 paths, and a clock
group or a false path on the same paths would override it, so only the
crossings from CLK to the ring clocks and between the ring clocks are false
paths, and the Gray paths have a hold false path alone. TRIM joined the
inputs with the same input delays as RST_N and PD, and its hold check, new
with it, read -0.49 ns at slow on the first cut's routed ctrl until the flow
repaired it. With the routed ctrl of revision 29ae668 (`make flow`, by hand)
the Gray paths keep 1.95 ns of slack at slow and 2.28 ns at fast.

**ctrl four times larger with the trim.** The trim's sums, gain search and
multiplier took the synthesised ctrl from 15,050 um2 (revision 018a79e) to
64,776 um2, and the routed one (revision 29ae668) to 65,161 um2 of cells on a
die of 400 um by 400 um at 50 % utilisation. Yosys alone (generic synthesis, ABC on the typical
Liberty) put the multiplier at about 23,000 um2 and the rest of the trim at
about 11,000 um2. ORFS's area script for ABC gave 54,379 um2 (synthesis only,
not routed). The detailed router starts from about 2,000 violations and
clears them in five iterations, and the flow takes 14 minutes and about
23 core-minutes against 2.2 and 3 before the trim. The clock ports' routed
loads grew with the die to 37.2 fF on CKN and 31.5 fF on CKP (16.4 and
22.5 fF before), which benches/clock_load.sp carried.

Yosys's ABC had mapped the whole of ctrl for the 2.5 ns ring clock, which
only the two counters see. Three settings were tried by hand outside CI on
revision ccfa96c, two flows at a time:
ABC's area script alone took the flow 9.2 minutes and 15.4 core-minutes,
the area script with 35 % utilisation and a placement density of 0.50 took
7.0 minutes and 11.6 core-minutes (54,379 um2 synthesised, no violations,
setup and hold slack 0.354 and 0.192 ns at slow, 1.622 and 0.029 ns at fast,
Gray paths 1.946 and 2.275 ns), and 25 % with 0.40 took 6.7 minutes and
10.9 core-minutes. The flow now uses the second, since the third saves
little. On the ctrl with frame sums (`make flow`, revision b723906, by hand
beside other runs) it took 6.6 minutes and 11.0 core-minutes, 3.8 minutes of
them in the detailed router, which cleared 1,185 violations in four
iterations:

.. list-table:: Flow of ctrl with the trim, area script, 35 % utilisation
   :header-rows: 1

   * - figure
     - value
   * - synthesised cells (um2)
     - 57,037
   * - routed cells, die (um2)
     - 59,173 on 438.7 um by 438.7 um
   * - routing violations
     - 0
   * - setup, hold slack at slow (ns)
     - 0.274, 0.251
   * - setup, hold slack at fast (ns)
     - 1.588, 0.107
   * - Gray paths' slack at slow, fast (ns)
     - 1.948, 2.276
   * - CKN, CKP load (fF)
     - 33.2, 27.6

benches/clock_load.sp carries the new loads. The same synthesis of the ctrl
with window sums (revision bbca820, `make synth` of the flow alone, by hand)
gave 52,614 um2, so the frame registers and their subtractors add about
4,400 um2.

CI benchmark
------------

The whole `.ci/run` on a clean clone of revision 519eeea (2026-12-24, 8
cores, empty HOME, nothing else running), the first with the trim, took
42.8 minutes of wall time and 192 core-minutes (user and system time,
/usr/bin/time), against the architecture's 180 core-minutes and the aim of
30 minutes, and ended SIGNOFF PASS for both configurations, with 440 tests
passed. signoff spent 30.2 minutes on the rows and then 11.0 on the three
planted faults. The minutes of each run are taken from its folder as below.

.. list-table:: Minutes of each bench in the CI run of revision 519eeea
   :header-rows: 1

   * - bench
     - tt
     - slow
     - fast
     - total
     - budget
   * - system
     - 19.0
     - 12.8
     - 27.2
     - 59.0
     - 60
   * - crossing
     - 16.2
     - 12.5
     - 19.5
     - 48.2
     - 40
   * - transfer (with the trim on the model at 32 seeds and the noise
       estimate at every corner)
     - 8.2
     - 6.3
     - 9.6
     - 24.1
     - 25
   * - mismatch
     - 19.5
     -
     -
     - 19.5
     - 15
   * - fmax
     - 3.9
     - 3.9
     - 4.0
     - 11.8
     - 10
   * - settling
     - 1.2
     - 1.0
     - 1.5
     - 3.7
     - 6
   * - flow (7.1 minutes on two threads), logic, bridge, powerdown,
       headroom, analog configuration
     -
     -
     -
     - about 14
     - 12
   * - faults (SNDR fault 11.0; each logic fault 1.0)
     - 13.0
     -
     -
     - 13.0
     - 10

The trim itself added little: about 6 core-minutes to the transfer bench,
the second logic fault 1 minute, and the flow about 8, because ctrl with
the trim is four times larger (57,037 um2 synthesised) and its routing took
four detailed-router iterations. The benches that did not change ran about
a fifth slower than in the run of revision c00c78b (system 59.0 against
48.7, crossing 48.2 against 40.4, mismatch 19.5 against 16.3). The same
transfer point at tt (its deck from this run, one core each, two at a time
on an idle machine) took 58.7 and 41.9 s of CPU with the present clock port
loads and 44.0 and 49.5 s with the earlier ones, so this machine's speed
varies by that much from run to run, and the larger clock loads are not the
cause. On 2 cores the run would take about 100 minutes, within CI's 120.
ci_budget and system_fast_alone stand in signoff/pending.

**Crossing command past its time-out on a slower machine.** The whole
`.ci/run` on a clean clone of revision 4f50222 (2026-12-24, 8 cores, empty
HOME, nothing else running), which changes no deck, netlist, layout, bench
script or configuration against 519eeea, took 73.6 minutes and 356
core-minutes and ended SIGNOFF FAIL for signoff/ludix.toml: the crossing
command passed its 30 minutes at tt and fast, so crossing_below and
crossing_above had a value at slow only. The machine ran about 1.8 times
slower per core: that run's tt transfer decks at 0.40 and 0.60 V took 78
and 97 s of CPU alone on the idle machine (a tt transfer point 41.9 to 58.7
s above), its 450 ns crossing reference deck at 0.53 V, tt, 76 s (2.8
core-minutes per microsecond), the flow 16.9 minutes against 7.1, and the
fast system deck 52.3 of its 60 minutes against 27.2. Cause: the crossing
command runs its four reference and four offset decks one after another,
12.5 to 19.5 minutes a corner in the run of 519eeea, so a machine 1.5 times
slower passes its 30 minutes. In the run of 4f50222 the fast corner's four
references took 8.2 minutes and its decks at -2 and -1 MHz 6.0 and 10.2, 40
minutes for the whole command. Fix: each side is a run of its own (the rows'
condition side, -1 below the crossing and 1 above it), which repeats the
four references, so that a side at the fast corner takes some 24 minutes of
those decks. signoff gives each run a core of its own. The four offset decks
side by side in one command would have cost no core-minutes, but would have
put up to twelve ngspice runs beside signoff's eight while the fast system
deck runs, which was at 52.3 of its 60 minutes. The repeated references
cost 5.3 to 8.2 minutes a corner on this machine (the run of 4f50222), and
on the usual one about a fifth of the 12.5 to 19.5 minutes a corner of the
run of 519eeea, since they are 1.8 of a corner's 8.8 us of transient. A
first `make sim BENCH=crossing CORNER=slow` with the side as a word
(side = "below") stopped at the first deck of each side: signoff writes a
row's condition into each deck's header as a .param, and ngspice read
`.param side=below` as an undefined parameter. Fix: the side is -1 or 1.
The same command then (the bench and configuration of revision 6a1d60b,
both sides side by side on an otherwise idle machine) read 0.054 MHz below
the crossing and 0.054 MHz above it, in 14 minutes each. The whole `.ci/run` on a clean clone of revision 6a1d60b
(2026-12-24, the same slower machine, 8 cores, empty HOME, nothing else
running) took 86.6 minutes and 405 core-minutes and ended SIGNOFF PASS for
both configurations, with 445 tests passed. The side runs took 23.0 and
23.3 minutes at tt, 18.6 and 17.5 at slow and 27.3 and 25.2 at fast, of
their 30; signoff started four of them 17.5 to 18.3 minutes into the run,
after the mismatch samples, and the other two at 28.3 and 35.5 as cores
came free. The fast system deck took 56.7 of its 60 minutes, the rows 60.7
minutes, and the planted faults 23.3 more, of which the SNDR fault's
transfer run took 23.2 of its 30 minutes alone. On this machine the fast
crossing side keeps 10 % of its time-out and the fast system deck 6 %; both
stand in ci_budget.

The CI run of revision c00c78b (2026-12-24, 8
cores, empty HOME, nothing else running) took 33.7 minutes of wall time and
149 core-minutes (user and system time, /usr/bin/time), against the
architecture's 180 core-minutes, and ended SIGNOFF PASS for both
configurations, with 367 tests passed. The two configurations ran side by
side, and the analog one was done within its first minute. signoff spent
24.8 minutes on the rows and then 8.7 on the planted faults. The minutes of
each run are taken from its folder as below.

.. list-table:: Minutes of each bench in the CI run of revision c00c78b
   :header-rows: 1

   * - bench
     - tt
     - slow
     - fast
     - total
     - budget
   * - system (11.6 us, d_cosim, gear)
     - 15.6
     - 10.6
     - 22.4
     - 48.7
     - 60
   * - crossing (four references, four runs)
     - 13.5
     - 10.4
     - 16.5
     - 40.4
     - 40
   * - transfer (nine points, model, noise and sine at tt)
     - 6.2
     - 4.8
     - 7.3
     - 18.3
     - 25
   * - mismatch (30 samples, three points each, tt)
     - 16.3
     -
     -
     - 16.3
     - 15
   * - fmax (two temperatures at each corner)
     - 2.9
     - 2.8
     - 3.3
     - 9.0
     - 10
   * - settling (one input at each corner)
     - 1.1
     - 0.9
     - 1.3
     - 3.4
     - 6
   * - bridge, powerdown, headroom, logic, flow, analog configuration
     -
     -
     -
     - 4.5
     - 12
   * - faults (layout rebuilt, transfer at tt; logic bench)
     - 8.7
     -
     -
     - 8.7
     - 10

Against the run of revision 8de2e4f below, the rings settled in the
transfer's window took the crossing runs from 650 to 250 ns and let one set
of four references serve both sides (89 to 40 minutes). The resistors drawn
as meanders (14 devices against 108) shortened every extracted run by about
a fifth, the system bench from 62 to 49 minutes, and the mismatch window
from 130 to 260 ns to 80 to 180 ns after RUN took that bench from 27 to 16.
The crossing bench and the mismatch bench stay a little above their own
budgets, within the total. The fast-corner system run, 22.4 minutes inside
the run and 23.1 by hand on the same revision, stays above the
architecture's 20 minutes alone, because the settled rings run at 186 MHz
at 0.60 V against 176 before, and it sets the critical path with the 8.7
minutes of faults after it, so the wall time stays above the aim of 30
minutes. Both stand in signoff/pending. On a 2-core machine the
same 149 core-minutes are estimated at about 80 minutes: some 70 for the
rows, which hold no run longer than the fast system run, then the faults
one after another, the build and the tests.

The whole `.ci/run` on a clean clone of revision 8de2e4f (2026-12-23, 8 cores,
empty HOME, the five datasheet runs one at a time beside it for its first 20
minutes) took 46.9 minutes of wall time and 218 core-minutes (user and
system time, /usr/bin/time) and ended SIGNOFF PASS for both configurations,
with 357 tests passed. signoff spent 34.5 minutes on the rows and then 11.9
on the planted faults, one after the other on an idle machine. The time of
each run below is that of its folder under build/signoff/ludix/spec, from the
command line that signoff writes first to the last file written; every run
is one ngspice at a time, so under a full machine its wall time is close to
its core time.

.. list-table:: Minutes of each bench in the CI run of revision 8de2e4f
   :header-rows: 1

   * - bench
     - netlist
     - tt
     - slow
     - fast
     - total
     - budget
   * - transfer (nine points, model, noise and sine at tt)
     - extracted
     - 8.4
     - 6.5
     - 10.0
     - 24.9
     - 45 with the crossing runs
   * - crossing_below (four references, two runs)
     - extracted
     - 15.1
     - 12.0
     - 17.9
     - 45.0
     -
   * - crossing_above
     - extracted
     - 15.0
     - 11.4
     - 17.6
     - 44.0
     -
   * - fmax (two temperatures at each corner)
     - extracted
     - 3.2
     - 3.1
     - 4.4
     - 10.7
     - 15
   * - mismatch (30 samples, three points each, tt)
     - schematic
     - 26.7
     -
     -
     - 26.7
     - 40
   * - system (11.6 us, d_cosim, gear)
     - extracted
     - 20.0
     - 15.3
     - 26.5
     - 61.8
     - 45
   * - bridge, powerdown, headroom, logic, flow
     - deck, Icarus, OpenROAD
     -
     -
     -
     - 5.1
     - 15
   * - faults (layout rebuilt, transfer at tt; logic bench)
     - extracted
     - 11.9
     -
     -
     - 11.9
     - 15

The run stays above the architecture's 200 core-minutes and about 30
minutes, and the fast-corner system run above its 15 minutes. The crossing
benches (89 minutes against the 45 that the architecture gives the transfer
with its crossing points) and the system bench (62 against 45) are the
excess. signoff starts the runs in the order of the rows that use them, so
the crossing benches, whose rows are the project's own and come last, start
only after the 30 mismatch samples, some 12 minutes into the run, and the
fast crossing run ends the rows at 34.5 minutes. The planted SNDR fault then
adds 11.9 minutes alone, because its slip makes the N ring run at 272 MHz at
mid-scale against 117 MHz, so that each of its nine points costs twice a
normal one.

Recorded attempts on the budget (each by hand outside CI, at the fast
corner, unless named):

* Trap at trtol 7 in the system deck (CI run of revision 89d0673): 12.5
  minutes at fast, but "timestep too small" at tt and slow. On the drawn
  core of revision 8de2e4f it stopped the same way at tt (3.21 us) and slow
  (1.01 us).
* A looser tolerance in the system deck: gear at reltol 2e-3 and 3e-3 and
  the variants in the failure notes ("Looser tolerances stop the system
  deck"). Gear at 2e-3 halves the time but moves the wake-up error at fast
  from 2.04 to 3.31 LSB against the row's 4.
* Longer resistor segments in the layout (notes above): a ring point at the
  fast corner 20 % faster in a side-by-side run of both extractions (122
  against 152 s), and the fast system run 20.8 minutes by hand. In the CI
  run the benches took as long as in the run of revision 14ef95c, because
  the same deck ran about 8 % slower on the machine than two hours before and
  a sixth of the run shared it with the datasheet runs.
* Resistors drawn as meanders (notes above): a ring point at the fast corner
  18 % faster in a side-by-side run of both extractions (79.3 against
  96.9 s), and within 4 % of ideal resistors. No CI run has been made on it.

The settling of the rings after RUN (about 600 ns to 0.1 MHz at the fast
corner) sets the 650 ns start of each of the 36 crossing runs, which is
about half of their time; a faster settling of the starving gate nets is
the lever left, and it is listed in signoff/pending with the budget.

The earlier runs: revision 14ef95c took 46.3 minutes and 213 core-minutes
(system 18.5, 14.0 and 25.0 minutes, the same crossing times as above);
revision 2668038 36.9 minutes and 216 core-minutes, with the system bench on
trap at trtol 1 (21.0, 15.7 and 29.3 minutes).

Crossings of the specification's ranges
---------------------------------------

`make crossings` (its signoff sim command with -j 5, benches/sweeps.toml,
revision a342d72 with the circuit and layout of 8de2e4f, 2026-12-23, 67
core-minutes beside the harmonic runs) ran the transfer, fmax, powerdown and
headroom benches, on the extracted core except headroom, at the crossings
that the specification's ranges allow. A first run on the layout with 60 um
resistor segments (revision a651f9a) read within 0.05 % FS of linearity and
1 MHz of fmax of these.

.. list-table:: Shortest benches at the crossings of the ranges
   :header-rows: 1

   * - crossing
     - span (codes)
     - linearity, even, odd (% FS)
     - fmax at -40 C, 85 C (MHz)
     - power-down (uA)
     - foot, head headroom (mV)
   * - slow_hv: ss, -40 C, 1.26 V
     - 370.5
     - 0.45, 0.35, 0.09
     - 164.4, 191.7
     - 0.00004
     - 145, 168
   * - fast_lv: ff, 85 C, 1.14 V
     - 749.7
     - 1.80, 1.16, 0.64
     - 221.3, 284.2
     - 0.133
     - 222, 159
   * - tt_vdda_low: VDDA 1.14 V, VDDD 1.26 V
     - 533.2
     - 0.31, 0.09, 0.18
     - 169.7, 206.9
     - 0.0017
     - 178, 125
   * - tt_vdda_high: VDDA 1.26 V, VDDD 1.14 V
     - 549.7
     - 0.26, 0.06, 0.20
     - 203.1, 231.9
     - 0.0019
     - 210, 210
   * - ff_rc_wcs: ff, 85 C, 1.26 V, res and cap wcs
     - 535.9
     - 0.34, 0.02, 0.18
     - 187.3, 213.1
     - 0.146
     - 231, 229
   * - ss_rc_bcs: ss, -40 C, 1.14 V, res and cap bcs
     - 492.3
     - 0.74, 0.58, 0.14
     - 172.2, 197.3
     - 0.00002
     - 144, 79

Two cases miss. At ss, -40 C, 1.14 V with bcs resistors the heads keep
79 mV of their own overdrive against the 100 mV that head_headroom asks at
the slow corner (pring pair 150 mV, feet 144 mV); only the resistors differ
from the slow corner, where the heads keep 113 mV. At ff, 85 C, 1.14 V the
linearity is 1.80 % FS (binding 3 % met, stretch 1 % missed), mostly even
part (1.16 %), against 0.85 % at the fast corner's 1.26 V. The causes are
not analysed yet, neither is mended, and both are listed in signoff/pending. Every other row held at every
crossing, and the fastest ring stays at 284 MHz, under the 360 MHz budget.

`make crossings-system` (its signoff sim command with -j 3, benches/sweeps.toml,
revision c6be14a with the circuit and layout of 8de2e4f, 2026-12-23, 31
minutes and 92 core-minutes) ran the system bench at the same six crossings.
Every system row holds at each of them, and each buffer's trip point keeps
at least 375 mV from the edges of its tap's swing.

.. list-table:: System bench at the crossings of the ranges, extracted core
   :header-rows: 1

   * - crossing
     - span (codes)
     - wake-up error (LSB)
     - VDDA current (uA)
     - trip margin N, P (mV)
     - VDDRN, VDDRP at the opening edge (mV)
   * - slow_hv
     - 371
     - 1.83
     - 53.8
     - 539, 548
     - 0.02, 0.40
   * - fast_lv
     - 740
     - 2.02
     - 94.4
     - 412, 375
     - 0.05, 0.49
   * - tt_vdda_low
     - 531
     - 2.27
     - 60.6
     - 473, 448
     - 0.00, 0.57
   * - tt_vdda_high
     - 543
     - 0.02
     - 80.2
     - 466, 469
     - 0.02, 0.33
   * - ff_rc_wcs
     - 531
     - 2.44
     - 101.4
     - 418, 393
     - 0.01, 0.62
   * - ss_rc_bcs
     - 495
     - 1.96
     - 47.8
     - 513, 526
     - 0.02, 0.39

VDDRP misses the 0.5 mV of finding R8 at the opening edge at tt_vdda_low
(0.57 mV) and ff_rc_wcs (0.62 mV), as at the slow corner (in
signoff/pending); the wake-up row holds with 2.44 LSB at most.

Harmonic points
---------------

The first `make harmonic` on the drawn core stopped at every corner on
signoff's 30-minute limit of a command bench, since nine points and eight
runs over two beat periods take 36 to 57 minutes of one core; the bench in
benches/sweeps.toml now has minutes = 90.

`make harmonic` (benches/sweeps.toml, revision a342d72 with the circuit and
layout of 8de2e4f, 2026-12-23, 139 core-minutes, 57 minutes at fast) ran the
nine transfer points timed from 650 ns and, where one ring runs at twice the
other, four runs at -2, -1, 1 and 2 MHz of 2 fN - fP (ptwice) and of
fN - 2 fP (ntwice), each over two beat periods, with the clock trees'
current as in the crossing benches. The table gives the measured weighted
difference at each target.

.. list-table:: Weighted difference at the harmonic points (MHz), extracted core
   :header-rows: 1

   * - point
     - VIN (V)
     - -2
     - -1
     - 1
     - 2
     - worst departure
   * - ptwice, tt
     - 0.498
     - -1.85
     - -0.86
     - 0.99
     - 1.99
     - 0.15
   * - ntwice, tt
     - 0.736
     - -2.08
     - -1.08
     - 0.78
     - 1.83
     - 0.22
   * - ptwice, slow
     - 0.527
     - -1.89
     - -0.90
     - 1.07
     - 2.08
     - 0.11
   * - ntwice, slow
     - 0.754
     - -1.96
     - -0.95
     - 1.03
     - 2.04
     - 0.05
   * - ptwice, fast
     - 0.478
     - 0.00
     - 0.00
     - 0.00
     - 1.06
     - 2.00
   * - ntwice, fast
     - 0.723
     - -2.06
     - 0.00
     - 0.00
     - 1.72
     - 1.00

At tt and slow the rings pull by at most 0.22 MHz, within the 0.5 MHz that
the crossing rows allow at fN = fP. At the fast corner the rings lock on the
harmonic: with fP at twice fN they hold 2 fN - fP at 0 from the -2 MHz input
to the 1 MHz input, and with fN at twice fP from -1 to 1 MHz. The lock range
is therefore about 3 MHz and 2 MHz of the weighted difference, which puts a
flat step of some 2 to 4 codes into the transfer near 0.478 V and 0.723 V at
that corner. It is listed in signoff/pending. The pull paths of the crossing
study (design notes, rings lock at the crossing) apply here too; nothing is
mended yet.

Inputs beyond the range
-----------------------

`make extended` (benches/sweeps.toml, revision 39fe174, 2026-12-24, by hand
outside CI, 42 core-minutes, 24.5 minutes for both corners side by side)
ran the transfer deck on the extracted core where the rings run fastest,
at ff, 85 C with bcs resistors, capacitors and HBTs (finding R25). It ran
at the fast corner (VDDA and VDDD 1.26 V) and at fast_lv (1.14 V). It
covers the nine transfer inputs and 0, 0.2 and 1.0 V and VDDA. Each count is
the ring's edge-timed frequency times the 2 us window, rounded. Where a
ring gave too few edges for the transfer's timing, the input was run again
over one whole window (250 ns to 2.25 us after RUN), and a ring with fewer
than two edges there is given as 0 MHz. At 0 V the N ring stopped at both
supplies.

.. list-table:: Ring frequencies and counts from 0 V to VDDA at ff, 85 C, bcs
   :header-rows: 1

   * - VIN (V)
     - fN, fP at 1.26 V (MHz)
     - N, P count at 1.26 V
     - fN, fP at 1.14 V (MHz)
     - N, P count at 1.14 V
   * - 0
     - 0, 390.6
     - 0, 781
     - 0, 348.7
     - 0, 697
   * - 0.20
     - 13.2, 361.1
     - 26, 722
     - 15.0, 324.0
     - 30, 648
   * - 0.40
     - 89.6, 288.7
     - 179, 577
     - 98.9, 250.1
     - 198, 500
   * - 0.45
     - 112.6, 264.8
     - 225, 530
     - 123.4, 225.8
     - 247, 452
   * - 0.50
     - 135.7, 240.3
     - 271, 481
     - 148.8, 201.2
     - 298, 402
   * - 0.55
     - 161.4, 214.9
     - 323, 430
     - 174.9, 175.1
     - 350, 350
   * - 0.60
     - 186.8, 189.4
     - 374, 379
     - 200.2, 150.1
     - 400, 300
   * - 0.65
     - 213.5, 164.4
     - 427, 329
     - 226.1, 124.6
     - 452, 249
   * - 0.70
     - 238.5, 140.2
     - 477, 280
     - 249.0, 100.5
     - 498, 201
   * - 0.75
     - 262.9, 116.7
     - 526, 233
     - 271.8, 77.7
     - 544, 155
   * - 0.80
     - 286.8, 95.0
     - 574, 190
     - 293.3, 57.3
     - 587, 115
   * - 1.00
     - 373.5, 28.8
     - 747, 58
     - 366.1, 13.8
     - 732, 28
   * - VDDA
     - 464.5, 7.2
     - 929, 14
     - 406.2, 6.5
     - 812, 13

The N ring at VDDA is the fastest ring at these corners, with 464.5 MHz
(929 counts) at 1.26 V and 406.2 MHz (812 counts) at 1.14 V. That leaves
1119 counts below the 11-bit wrap at 2048. The P ring at 0 V runs slower
than at ff, -40 C (390.6 MHz against 403.8 MHz), so the estimate of finding
R25 (fP near 445 MHz at 0 V) did not hold. The difference of the counts
rises monotonically over the whole input, from -781 to +915 at 1.26 V and
from -697 to +799 at 1.14 V. Only VIN = VDDA passes the 800 counts at which
CODE saturates and OVR is asserted. At 0 V the code reads -781 and -697
with OVR low, well outside the codes of the range (-398 to +384 at 1.26 V,
-302 to +472 at 1.14 V), so no input beyond the range reads as a code of
the range.

Interpolated between 1.0 V and VDDA, the N ring passes 400 MHz from about
1.08 V at 1.26 V and from about 1.12 V at 1.14 V. The counters are timed at
400 MHz, so the counts above that input are the ring's edges and are not
shown to be what ctrl counts. The saturation beyond the range therefore
holds only where ctrl's counters keep up, which no run checks. This is
listed in signoff/pending and not mended.

The first `make extended` ran at ff, -40 C, VDDA and VDDD 1.26 V, bcs
resistors, capacitors and HBTs (the corner ff_cold_hv, about 39 minutes of
one core, 2026-12-23), on the circuit and layout of revision 8de2e4f. That
corner was taken as the fastest, and its record follows.

.. list-table:: Ring frequencies and counts from 0 V to VDDA at ff, -40 C, 1.26 V
   :header-rows: 1

   * - VIN (V)
     - fN (MHz)
     - fP (MHz)
     - N count
     - P count
   * - 0
     - 0
     - 403.8
     - 0
     - 808
   * - 0.20
     - 0
     - 335.3
     - 0
     - 671
   * - 0.40
     - 58.3
     - 251.1
     - 117
     - 502
   * - 0.45
     - 77.1
     - 229.6
     - 154
     - 459
   * - 0.50
     - 97.5
     - 207.9
     - 195
     - 416
   * - 0.55
     - 118.4
     - 185.8
     - 237
     - 372
   * - 0.60
     - 138.1
     - 164.0
     - 276
     - 328
   * - 0.65
     - 159.3
     - 142.8
     - 319
     - 286
   * - 0.70
     - 180.1
     - 121.6
     - 360
     - 243
   * - 0.75
     - 199.2
     - 101.2
     - 398
     - 202
   * - 0.80
     - 221.6
     - 82.2
     - 443
     - 164
   * - 1.00
     - 301.8
     - 9.7
     - 604
     - 19
   * - 1.26
     - 400.9
     - 0
     - 802
     - 0

The N ring stopped at 0.2 V and below, and the P ring at 1.26 V. The
largest count was 808 (P ring at 0 V), and the difference of the counts
rose monotonically from -808 to +802 over the whole input. Only the inputs
at the rails passed the 800 counts at which CODE saturates and OVR is
asserted, by 8 counts at 0 V and by 2 counts at 1.26 V. At 0.2 V and 1.0 V
the code read -671 and +585, outside the codes of the range (-385 to +279
there), with OVR low. The first run of the bench, on the layout with 60 um
resistor segments (revision e861ec4), read within 3 counts of these at
every input.

Drift after a trim
------------------

A trim at tt, 27 C, 1.20 V maps the code onto -256 at 0.40 V and +256 at
0.80 V there (architecture, trim search). The pair's balance point moves
with VDDA and temperature, and the span with temperature (finding R22), so
the trim leaves an error wherever else the converter runs. `make drift`
measures it. Its bench (drift in benches/sweeps.toml) times both rings on
the extracted core with the transfer deck, clock-tree current included, at
0.40, 0.60 and 0.80 V, at tt and at four conditions: tt at -40 C and at
85 C (corners tt_cold and tt_hot, VDDA and VDDD 1.20 V), and tt at 27 C with
VDDA at 1.14 V and at 1.26 V (tt_vdda_low and tt_vdda_high, where VDDD sits
at the other end of its range). At tt the bench runs the transfer's nine
points, fits each ring's cubic and builds the model. benches/drift_post.tcl
then reads the tt run's G and S_LO and every condition's fN and fP, and
prints each raw code 2 us (fN - fP), the trimmed code
G (32 raw - S_LO) / 32 - 256 before rounding, the ideal code
-256 + 1280 (VIN - 0.40 V) and the residual between the two.

G and S_LO are ctrl's own, from its trim search on the model of the tt
run's nine points with the tt noise estimate (G = 0.910889,
S_LO = -10020, S_LO counting sixteen frames). The first run of the target
(revision 39fe174) took them from ctrl's arithmetic on the tt points,
before the search ran on the model, and read within 0.1 LSB of every
figure below.

The run was `make drift` with three runs at a time (revision 7811e32,
2026-12-24, by hand outside CI). It took 18.3 core-minutes and 8.3 minutes:
8.3 at tt, with the trim on the model and the noise runs, and 2.4 to 2.7
at each other condition. Every code below is in trimmed LSB (0.78 mV).

.. list-table:: Codes after a trim at tt, 27 C, 1.20 V
   :header-rows: 1

   * - condition
     - VIN (V)
     - raw
     - trimmed
     - ideal
     - residual
   * - tt
     - 0.40
     - -313.1
     - -256.0
     - -256
     - 0.0
   * - tt
     - 0.60
     - -30.7
     - +1.3
     - 0
     - +1.3
   * - tt
     - 0.80
     - +248.9
     - +256.0
     - +256
     - 0.0
   * - tt, -40 C
     - 0.40
     - -302.4
     - -246.2
     - -256
     - +9.8
   * - tt, -40 C
     - 0.60
     - -52.2
     - -18.3
     - 0
     - -18.3
   * - tt, -40 C
     - 0.80
     - +197.9
     - +209.5
     - +256
     - -46.5
   * - tt, 85 C
     - 0.40
     - -309.5
     - -252.7
     - -256
     - +3.3
   * - tt, 85 C
     - 0.60
     - -3.9
     - +25.6
     - 0
     - +25.6
   * - tt, 85 C
     - 0.80
     - +298.8
     - +301.4
     - +256
     - +45.4
   * - tt, VDDA 1.14 V
     - 0.40
     - -271.7
     - -218.2
     - -256
     - +37.8
   * - tt, VDDA 1.14 V
     - 0.60
     - +5.1
     - +33.8
     - 0
     - +33.8
   * - tt, VDDA 1.14 V
     - 0.80
     - +278.1
     - +282.5
     - +256
     - +26.5
   * - tt, VDDA 1.26 V
     - 0.40
     - -351.4
     - -290.9
     - -256
     - -34.9
   * - tt, VDDA 1.26 V
     - 0.60
     - -66.7
     - -31.5
     - 0
     - -31.5
   * - tt, VDDA 1.26 V
     - 0.80
     - +216.3
     - +226.2
     - +256
     - -29.8

At tt the residual at 0.60 V (+1.3 LSB) is the transfer's own curvature,
which a two-point trim keeps. At every other condition the residual at the
trim inputs themselves is 3.3 to 46.5 LSB.

.. list-table:: Gain and mid-scale drift after a trim at tt
   :header-rows: 1

   * - condition
     - trimmed span, 0.40 to 0.80 V
     - gain error (%)
     - residual at 0.60 V against tt
   * - tt, -40 C
     - 455.7
     - -10.99
     - -19.6
   * - tt, 85 C
     - 554.0
     - +8.21
     - +24.3
   * - tt, VDDA 1.14 V
     - 500.8
     - -2.20
     - +32.5
   * - tt, VDDA 1.26 V
     - 517.1
     - +1.00
     - -32.8

At 85 C the mid-scale code moves by 24.3 LSB and the gain by 8.2 %, against
the 29 codes and 7 % that finding R22 estimated. The worst residual is
45.4 LSB at 0.80 V (8.9 % of the 512 codes). At -40 C the gain falls by 11.0 %
and the worst residual is 46.5 LSB, also at 0.80 V. The temperature
drift at mid-scale is not linear, 0.42 LSB/K towards 85 C against
0.29 LSB/K towards -40 C. VDDA moves the mid-scale code by 5.4 LSB per 10 mV below
1.20 V and by 5.5 above, against finding R22's 5.7, with the gain within
2.2 %. In raw codes that is -0.60 LSB per mV, against -0.57 from the
datasheet's supply deck at 0.60 V. VDDA moves mostly the offset, and
temperature moves the gain as much as the offset, as finding R22 expected.
The cure (a balance point and a gain set by quantities that follow neither
VDDR nor a threshold) is not made.

Trim on the model
-----------------

The transfer bench runs ctrl's trim search on the model that it builds from
its own nine points, at every corner, after the model agreement. The model's
testbench (model/convert_tb.sv, mode trim) converts once at 0.60 V, pulses
TRIM and then applies 0.40 V while TRIM_BUSY is high and TRIM_HI low and
0.80 V while both are high. It fails when TRIM_ERR rises or when TRIM_BUSY
is still high 40 conversions after TRIM. The conversion in progress when
TRIM_BUSY falls is dropped, and sixteen trimmed conversions at 0.40 V,
sixteen at 0.80 V and four at each of the nine points follow. Each ring
draws its per-cycle jitter from the corner's own noise estimate, and the
seed sets both the draws and the phase at which each ring starts (a fraction
of a period, uniform). Seed 1 gives the figures of the nine points, and
seeds 1 to 32 the spread at the two trim inputs.

During the trim the rings run freely, as they do in the converter, and ctrl
sums each ring over sixteen whole frames. For the measured conversions that
follow, the testbench places each ring's phase at every opening edge.
Conversion k of the n at one input puts the N ring k/n of a period past its
seed's starting phase and the P ring g k/n, with g coprime to n and near
0.38 n (7 for sixteen codes, 3 for four), so that the codes sample both
phases evenly and together. Their mean is then the trimmed transfer
averaged over phase. The ring takes the phase three of its periods before
the opening edge, by delaying its edges by less than a period, so that the
jitter moves it by only a few hundredths of a period.

The spread phases are a property of the measurement, not of the converter.
At a DC input the converter's phase at the opening edge moves on by the
fractional part of f x 4 us from one conversion to the next, and where that
is near a whole number its codes repeat one truncation, up to a raw LSB
times G. The rows judge the trim, so the measurement removes that
repetition, and the converter's own DC codes at such an input keep it.

.. list-table:: Trim figures of the transfer bench
   :header-rows: 1

   * - figure
     - content
   * - trim_low_lsb, trim_high_lsb
     - mean of the sixteen trimmed codes at 0.40 V less -256, and at 0.80 V
       less 256, seed 1
   * - trim_gain, trim_s_lo
     - G (ctrl's gain register over 16384) and S_LO, seed 1
   * - trim_code_0p40 to trim_code_0p80
     - mean of four trimmed codes at each point, seed 1
   * - trim_low_mean_lsb, trim_low_sigma_lsb, trim_low_3sigma_lsb
     - mean, sigma and absolute mean plus three sigma of the error at
       0.40 V over the 32 seeds (trim_high_* at 0.80 V)
   * - trim_budget_low_mean_lsb, trim_budget_low_sigma_lsb, trim_budget_low_3sigma_lsb
     - the same three as the budget below predicts them at 0.40 V
       (trim_budget_high_* at 0.80 V)
   * - jitter_n_ps, jitter_p_ps, code_noise_lsb
     - noise estimate of the corner and the code noise that it gives
   * - trim_errors
     - seeds whose trim raised TRIM_ERR

A trim that raises TRIM_ERR returns error 1 from model::trim, and the bench
then leaves out the trim figures that it would give. Their rows fail as not
measured, while every other figure is still printed and judged, so that a
circuit fault that leaves a ring too flat for the trim is still judged on
its other figures, SNDR among them, rather than failing the bench.

The planted SNDR fault (the N ring's lower divider leg with its decimal
point dropped) was run by hand on a patched copy of revision 6a32cd7 with its
layout rebuilt (`signoff sim signoff/ludix.toml transfer --corner tt`,
outside CI). It reads 23.9 dB and 4.13 % FS, so the sndr row still fails.
The N ring still spans 168 to 345 MHz, so every trim completes and the trim
rows are met (0.125 and -0.31 LSB at seed 1, 0.87 and 0.47 LSB over 32
seeds). The trim maps both ends and leaves the bend between them, 33 codes
at 0.60 V. The run took 10.9 minutes of one core, beside other simulations
on the machine, of which the 32 trims took about 45 s.

The noise estimate's .noise deck took 2.6 s at slow and about 3 s at fast
on the extracted core, so every corner runs the trim with its own jitter:
110.7 and 103.1 ps (N, P) at slow, 71.3 and 79.8 ps at tt, 53.7 and 62.8 ps
at fast.

Budget
~~~~~~

The error at a trim input is the mean of sixteen trimmed codes less -256
or +256. meas::trim_budget predicts its mean and sigma from each ring's
mean count in a window (the corner's cubics) and its noise (the jitter
estimate), and takes every part through ctrl's own integer arithmetic:

* the sums. S_LO and S_HI each count a ring over sixteen frames (32
  windows) with one truncation per ring, of variance 1/6 for independent
  phases at the ends, and carry the noise of 32 windows. G is found from
  both and rounded to the nearest 2^-14.
* the measured codes. The phase lattice's offset is uniform from seed to
  seed, and each code carries the noise of its own window as the rounding
  passes it on.
* the rounding of each trimmed code, round(G (32 raw - S_LO) / 32). At a DC
  input the raw codes take two or three values, and where G is near 1
  successive raw codes round with nearly the same error, so the mean keeps a
  fixed error of up to half an LSB, set by where S_LO / 32 falls between
  whole raw codes. It is the mean of the budget, fixed for a corner.

A sum a count or two off moves G (raw - S_LO / 32) by less than a tenth of
an LSB, and no trimmed code changes unless a rounding threshold lies that
close, so the sums' part is a step function of the sums and reads 0 at tt.
The noise acts the same way on each code. It moves a count only where the
phase lies near a whole count, and there by a whole count, so a count's
variance from noise is about 0.56 sigma (counts squared, for sigma below a
third of a count) rather than sigma^2.

.. list-table:: Trim budget against the seeds (transfer bench at each corner, revision 6a32cd7; 100 seeds by hand)
   :header-rows: 1

   * - quantity
     - slow
     - tt
     - fast
   * - G, raw span (codes)
     - 1.4283, 358.5
     - 0.9109, 562.0
     - 0.6553, 781.9
   * - code noise (LSB rms)
     - 0.153
     - 0.227
     - 0.302
   * - sums' part at 0.40 V, 0.80 V (LSB)
     - 0.012, 0.052
     - 0, 0
     - 0.023, 0.142
   * - measured part at 0.40 V, 0.80 V (LSB)
     - 0.133, 0.135
     - 0.121, 0.107
     - 0.130, 0.066
   * - budget at 0.40 V: mean, sigma, absolute mean plus three sigma (LSB)
     - 0.081, 0.133, 0.48
     - -0.052, 0.121, 0.41
     - 0.034, 0.132, 0.43
   * - budget at 0.80 V, the same (LSB)
     - -0.166, 0.145, 0.60
     - 0.017, 0.107, 0.34
     - 0.035, 0.156, 0.50
   * - seed 1, error at 0.40 V, 0.80 V (LSB)
     - 0.25, 0.25
     - 0.125, 0.0625
     - -0.125, 0
   * - 32 seeds at 0.40 V: mean, sigma, absolute mean plus three sigma (LSB)
     - 0.102, 0.121, 0.46
     - -0.041, 0.117, 0.39
     - 0, 0.125, 0.38
   * - 32 seeds at 0.80 V, the same (LSB)
     - -0.162, 0.148, 0.61
     - 0.002, 0.092, 0.28
     - 0.047, 0.203, 0.65
   * - 100 seeds at 0.40 V, the same (LSB)
     - 0.064, 0.123, 0.43
     - -0.049, 0.127, 0.43
     - 0.034, 0.134, 0.44
   * - 100 seeds at 0.80 V, the same (LSB)
     - -0.180, 0.166, 0.68
     - 0.019, 0.113, 0.36
     - 0.036, 0.177, 0.57

The rows of 100 seeds were run by hand outside CI (model::trim on the
cubics and noise of the same runs, seeds 1 to 100). Every trim row is met at
every corner. The budget's means lie within 0.02 LSB of those of 100 seeds.
Its sigma at 0.80 V stands some 12 % below theirs at slow and fast, which
the budget does not explain. The largest figure, 0.68 LSB at 0.80 V at
slow over 100 seeds, is mostly the rounding's -0.17 and G of 1.43 on the
noise of the measured codes.

**Trim sums over whole frames.** The transfer bench at slow and fast
(`signoff sim signoff/ludix.toml transfer`, revision 0fb6e98) read the trim
error over 32 seeds at 0.97 and 1.04 LSB of three sigma at slow and 1.08 and
0.57 LSB at fast (0.40 V, 0.80 V), above budgets of 0.93 and 0.50. A ring
whose count per 4 us frame is near a whole number keeps nearly the same
phase at every capture, so the sixteen window counts of a sum truncate alike
and their errors add instead of averaging (above). ctrl now counts each ring
from the closing capture of one conversion to that of the next (registers
close_n and close_p) and sums these frame counts. The sixteen frame counts
of a sum telescope to the difference of two captures, with one truncation
per ring whatever the phase. A frame is twice a window, so the sums, S_LO
and D are about twice those of window sums. The checks became 3200 counts of
rise per ring, 640 counts per sum and D above 8192, G is rounded against
32 x 512 / D, and CODE = round(G (32 raw - S_LO) / 32) - 256. The input
must now be valid from the closing capture of the second dropped conversion
at each input, at least 31 CLK cycles after TRIM_BUSY rises and 62 after
TRIM_HI, where window sums needed it only from the opening capture of the
first summed window. The measured codes of the rows repeated the same
truncation as the window sums, which the spread phases above remove.

**Phases set too early.** The testbench first set the rings' phases at the
READY edge, 1.75 us before the window opened. Over that time the jitter
moves a ring's phase by up to a fifth of a period rms (the P ring at 0.40 V
at slow), more than the lattice's sixteenth, so the phases were partly random
again and 32 seeds read 0.61 and 0.68 LSB at slow, 0.51 and 0.38 at tt and
0.48 and 0.53 at fast (`signoff sim signoff/ludix.toml transfer --corner
tt,slow,fast`, revision aa12c15). Placed three ring periods before the
opening edge, the figures are those of the table. The seeds' starting
phases had a flaw of their own. The first draw of Icarus's uniform
generator moves by only 1.6e-5 from one small seed to the next, so the N
ring started at nearly the same phase for every seed. The first draw is now
dropped.

**Budget on sigma squared.** A first form of the budget took each count's
noise variance as sigma^2 and G times the raw code's error for the trimmed
code's. Its sigma read 0.08 to 0.11 LSB against 0.11 to 0.18 over 100
seeds, because both the count and the trimmed code are quantised (above).

The trim adds 23 s of Icarus at slow, 34 s at tt and 47 s at fast for seeds
2 to 32, with seed 1 and its nine points about a second more, the noise
estimate about 3 s and the budget 0.1 s at each corner, in all about 2
core-minutes.
The three corners of the bench took 25.3 core-minutes side by side (`signoff
sim signoff/ludix.toml transfer --corner tt,slow,fast`, revision 6a32cd7,
10.1 minutes, beside other simulations on the machine), where the runs
without the trim took 18.3 in the CI run of revision c00c78b.
