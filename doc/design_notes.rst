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
