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
