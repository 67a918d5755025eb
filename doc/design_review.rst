Design review
=============

The architecture was reviewed against the specification before design work
began. Every finding below was worked through with numbers and shown with a
failing case. Each serious finding has a test or run in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At ss, -40 C, 1.14 V a minimum-length PMOS head sees 0.34 V of
       source-gate voltage at VIN = 0.80 V and an NMOS foot 0.40 V at
       VIN = 0.40 V, both below threshold. One ring stalls at each end and
       the transfer turns S-shaped.
     - serious
     - Long-channel starving devices, and a kit-resistor divider on each
       ring's gate net that shifts it toward the rail the ring lacks (0.2 of
       the way for nring, 0.29 for pring). The thresholds were measured
       first (design notes, thresholds of sg13_lv).
     - Bench headroom at the slow corner (rows foot_headroom and
       head_headroom, at least 100 mV). Bench transfer at the slow corner
       (linearity, each ring's cubic residual).
   * - R2
     - A ring at 300 MHz at tt reaches 430 to 475 MHz at ff, -40 C, 1.26 V,
       above the 400 MHz of ring_fmax and of the counters.
     - serious
     - At most 220 MHz at tt for both rings and 360 MHz at ff, -40 C,
       1.26 V, with the PMOS ring at 0.40 V as the limiting case.
     - Bench transfer at the fast corner at -40 C and 85 C (row ring_fmax).
   * - R3
     - Over nine points, D = x + 0.08 x^3 reads 0.99 % FS of linearity but
       gives HD3 of -34.5 dBc, so SNDR is about 34.4 dB, below 36 dB.
     - serious
     - Linearity held to 0.6 % FS at tt on the nine-point definition.
     - Known-answer tests of the measurement code (tests/meas.test): the
       nine points read 0.99 % FS and the sine record 34.48 dB.
   * - R4
     - A quadratic fit per ring is blind to odd-order error. The model would
       disagree with the transistors by the whole odd part of the linearity
       error and print the SNDR of quantisation alone.
     - serious
     - A cubic per ring, each ring's residual printed and held to 0.3 % FS.
     - Known-answer tests with mirrored synthetic rings (a = 0.1): a
       quadratic fit disagrees by 1.22 % FS, a cubic fit by 0. Bench
       transfer prints each ring's cubic residual.
   * - R5
     - An adc_bridge with the default band passes an edge as 0, x, 1, which
       Verilog counts as two rising edges. Every count doubles and the codes
       still look right.
     - serious
     - Every bridge into ctrl has in_low = in_high = vddd/2 and delays of a
       few ps.
     - Bench bridge (100 MHz into CKN, CKP low: rows bridge_count and
       bridge_ready). Bench system prints the READY period and the worst
       difference between each code and the edges counted in the waveform.
   * - R6
     - The CI budget summed to exactly 30 minutes and left out runs. The
       fast-corner system run alone was estimated at 9 to 15 minutes.
     - serious
     - The budget is a schedule in core-minutes, with the system run as the
       critical path.
     - The CI benchmark in the design notes: the whole run on a clean clone
       of revision 8de2e4f took 46.9 minutes and 218 core-minutes on 8
       cores, and the fast-corner system run on the extracted core inside
       it 26.5 minutes (20.8 by hand beside four other runs), against the 15
       of the budget; both are listed in signoff/pending.
   * - R7
     - A 10-bit counter wraps near 0.95 V, so VIN = 1.0 V reads a plausible
       mid-scale code.
     - moderate
     - 11-bit counters, CODE saturated and OVR raised beyond 800 counts.
     - The Icarus testbench of ctrl (tests/ctrl_tb.sv) drives counts above
       800, and the logic bench (rows logic_bench and logic_reset) forces
       the model's rings above the range and checks OVR and saturation at
       800 and 801 counts. make extended ran the transfer on the extracted
       core at ff, 85 C, bcs, at 1.26 V and 1.14 V from VIN = 0 to VDDA
       (design notes, inputs beyond the range). The largest count is 929,
       1119 below the wrap, and OVR is asserted at VIN = VDDA only. Above
       about 1.1 V the N ring runs faster than the counters' 400 MHz
       (listed in signoff/pending).
   * - R8
     - A rail 1 mV from final costs about 2.1 LSB on top of up to 2 LSB of
       quantisation, against the 4 LSB row.
     - moderate
     - Rails within 0.5 mV of final at the opening capture edge.
     - Bench system prints rail_n_error_mv and rail_p_error_mv beside
       wake_error_lsb. In the sign-off run of CI on a clean clone the budget
       is missed by VDDRN at tt (-0.60 mV) and at fast (2.9 mV), while the
       wake-up error stays below 0.1 LSB at every corner.
   * - R9
     - Reading the second synchroniser stage at the opening edge shifts the
       window toward the RUN edge.
     - minor
     - The window is bounded by the first stage's capture edges and the
       words are used two cycles later.
     - Bench system takes rings_started at the opening capture edge. The
       Icarus testbench of ctrl checks the window against the capture edges.
   * - R10
     - Rings that lock within a few MHz of each other through VSS, VDDA or
       the substrate hold the code at 0 over some 10 mV near the crossing
       and lose about 20 codes. The nine transfer inputs lie 12 to 25 MHz
       from the crossing and the model integrates two free phases, so no row
       sees it.
     - serious
     - Crossing runs in a bench of their own at every corner: the inputs that
       put fN - fP at -2, -1, 1 and 2 MHz on the transfer interpolated
       through four reference points at least 20 mV from the crossing, each
       timed over two beat periods, with the supply and ground network on
       VDDA, VDDD and VSS.
     - Rows crossing_below and crossing_above of the project's own
       configuration (worst departure of fN - fP from the interpolated
       transfer, at most 0.5 MHz), run on the extracted core at every corner
       in the CI run of the design notes' CI benchmark; crossing_below
       misses at fast and is listed in signoff/pending.
   * - R11
     - A slow-corner schematic at 320 codes whose wiring slows both rings by
       a quarter gives 240 codes, while code_span still reports the
       schematic.
     - serious
     - Once the core is drawn, every transistor row simulates its
       extraction, and a row whose layout is missing fails.
     - The models configuration lists core with its layout key. The README
       names the netlist of each figure.
   * - R12
     - Each ring clock carried one flip-flop pin and 40 fF, while ctrl
       presents 24 pins (about 71 fF) and its wire. At 150 MHz the missing
       charge is some 10 uA per ring, and the buffer's edges at the fast
       corner were never seen with the real load.
     - moderate
     - CKN and CKP carry 101 fF in every bench (24 pins of 2.95 fF and
       30 fF of estimated wire) until the flow reports the ports' load.
     - Rows supply_current and ring_fmax with that load.
   * - R13
     - The first cut's linearity is 2.56 % FS at tt, 4.70 % at slow and
       2.83 % at fast. Each ring's cubic term has its own sign
       (c3N = -1179, c3P = 930 MHz/V^3 at tt), so the odd order adds, and
       the curvatures match at no corner.
     - serious
     - Each ring's V-I is a PMOS differential pair with two tails, degenerated
       by rhigh between its sources, and the rings take its opposite outputs
       (nring I_ref - I_in / 2, pring I_in - I_ref / 2), so the even order
       cancels in fN - fP by construction; small starving devices keep each
       ring's own curvature low (design notes, Ring V-I and its attempts).
     - Bench transfer prints even_pct and odd_pct at every corner beside
       linearity_pct and each ring's cubic.
   * - R14
     - The whole CI run took 83 minutes and 517 core-minutes on 8 cores and
       failed by time-out, because each ring point cost about 2 core-minutes
       and every command bench ran three ngspice processes inside signoff's
       own parallel runs.
     - serious
     - Ring points run one at a time with a 101 fF clock load in place of
       kit flip-flops and from an earlier window; the ring_fmax row has its
       own four-point bench.
     - The CI benchmark in the design notes: core-minutes of every bench and
       of the whole run from the sign-off's logs.
   * - R15
     - A buffer's skewed first stage trips inside the partial swing of a
       starved tap, and a corner crossing or a mismatch draw can move the
       swing past the trip point unseen.
     - moderate
     - Each buffer's first stage is skewed by its instance sizes, so that its
       trip point lies inside its tap's swing with margin on both sides.
     - Bench system at every corner prints each tap's swing at 0.40, 0.60 and
       0.80 V, each first stage's trip point (from replicas with the
       instance sizes) and the smaller margin of each in mV (margin_n_mv,
       margin_p_mv). make crossings-system ran it at the six crossings of
       the specification's ranges: at least 375 mV at each (design notes,
       crossings of the specification's ranges). The mismatch bench does
       not print the margin for its samples.
   * - R16
     - The gate dividers load VIN (about 1.8 uA at the range ends in the
       first cut, also in power-down), and the code moves with VDDA.
     - minor
     - None in the circuit. The datasheet gives the input current against
       VIN and the code's supply sensitivity. Both rings now divide VIN
       toward VSS, so the two input currents add rather than cancel.
     - make datasheet-runs (decks input_current and supply at tt, extracted
       core): 3.26 uA at 0.40 V to 6.52 uA at 0.80 V, the same in
       power-down, and -0.57 LSB per mV of VDDA at 0.60 V.
   * - R17
     - A degenerated starving device can keep its gate far above the rail
       while its own overdrive is gone, since the resistor's drop and the
       body effect take the rest. A gate-to-rail headroom figure passes it.
     - serious
     - Headroom is each device's own Vgs - Vt after the resistor's drop and
       body effect, at ss, -40 C, 1.14 V with the rail at its dip minimum.
     - Rows foot_headroom and head_headroom, measured on the devices by
       bench headroom.
   * - R18
     - rhigh spreads 2.2 times between ss, -40 C, wcs and ff, 85 C, bcs, so
       a ring whose current it sets reaches about 410 MHz at ff, 85 C while
       the ceiling was judged at -40 C.
     - serious
     - The current-setting resistor is rppd (1.2 times over the same
       corners), with its value recorded at three corners and both
       temperatures in the design notes. The ceiling is judged at both
       temperatures.
     - Row ring_fmax from bench fmax at -40 C and 85 C at every corner.
   * - R19
     - A capacitor as clock load carries a sixth of the clock trees' charge
       and none of their current through VSS, so a bench reads a lock range
       several times narrower than silicon. One ring at twice the other can
       lock on a harmonic.
     - serious
     - In the crossing runs each ring domain's clock current is drawn from
       VDDD by a kit buffer (sg13g2_buf_8) into 0.5 pF, with VDDD's own
       network joined to VSS at the macro.
     - Rows crossing_below and crossing_above. make harmonic runs the 1:2
       and 2:1 points at tt, slow and fast on the extracted core (design
       notes, harmonic points): within 0.22 MHz at tt and slow, locked at
       fast over about 3 and 2 MHz, which is listed in signoff/pending.
   * - R20
     - A separate model bench would repeat all 27 transfer points, the
       crossing runs need two beat periods each, and ring_fmax ran the whole
       transfer at two more temperatures.
     - serious
     - The transfer bench runs the nine points alone (and later the model
       from them); the crossing bench finds the crossing from its own
       reference points; ring_fmax comes from the four-point fmax bench.
     - Benches transfer (nine points), crossing (on each side four
       reference points at none of the nine inputs, then two crossing runs)
       and fmax (four points at -40 C and 85 C). Only fmax at 85 C on the
       fast corner sits at four of the fast corner's transfer inputs, over
       a shorter window and without the clock-tree current. Their times are
       in the CI benchmark of the design notes.
   * - R21
     - Once the core is drawn, a slip patched into the schematic alone
       changes no simulated figure, because every transistor row simulates
       the extraction of the layout.
     - serious
     - layout/core.py reads every device and size from the schematic files,
       and each planted circuit fault rebuilds the layout.
     - The planted fault tests/faults/header_gate_on_enable.patch changes
       ip/hdr.sp alone; its build (make layout) redraws the core from the
       patched schematic, and the analog configuration's faults check runs
       row powerdown_core on that extraction. The model-moving fault
       tests/faults/nring_divider_long.patch likewise patches
       ip/nring.sp alone and rebuilds the layout before row sndr runs.

Second reading of the plan
--------------------------

Three cases came from a second reading of the plan and the specification,
made without simulation. Each held for the plan, and each is a row above.

1. No bench could see the rings lock where their frequencies cross (R10).
   Fixed: the crossing benches run the extracted core at -2, -1, 1 and 2 MHz
   around the crossing at every corner. With the routed clock loads both rows
   are met at every corner in the CI run of revision 89d0673 (below the
   crossing 0.48 MHz at tt, the closest to the 0.5 MHz limit).
2. The binding transfer rows were not put on the extracted core (R11).
   Fixed: every transistor bench simulates the extraction and fails without
   it; the mismatch bench stays on the schematic as the specification asks.
   The transfer bench builds the model from its own extracted points at each
   corner and judges it there.
3. The benches loaded each ring clock with one flip-flop pin (R12). Fixed:
   CKN and CKP carried 101 fF in every bench until the flow reported the
   ports' load, 16.4 fF and 22.5 fF, which every bench now carries.

Review of the built converter
-----------------------------

The converter as built, with every transistor row on the extracted core, was
read again as netlists and results, together with the plan revised for the
trim search, the settling after RUN and the CI budget. The findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R22
     - vg2 = 0.190 VDDR + 0.217 vb, so the pair's balance point moves about
       0.38 mV per mV of VDDA and -0.35 mV/K, and the span follows the tail
       current and rhigh's TC (673 codes at ff, -40 C against 774 at
       ff, 85 C). A trim at 27 C and 1.20 V leaves some 7 % FS at 85 C.
     - serious
     - The drift is stated in the architecture and is to be measured after
       a trim. A balance point and a gain set by quantities that follow
       neither VDDR nor a threshold is the design step after the
       specification.
     - make drift (design notes, drift after a trim; datasheet): after a
       trim at tt, 85 C moves mid-scale by 24.3 LSB and the gain by 8.2 %,
       -40 C by -19.6 LSB and -11.0 %, and VDDA by about 5.5 LSB per
       10 mV, with G and S_LO from ctrl's trim search on the model of the
       tt run (revision 7811e32).
   * - R23
     - With the balance off centre by xb, a cubic term c (x - xb)^3 of the
       difference carries -3 c xb of quadratic, so odd order turns into even
       order (1.80 % FS, even part 1.16 %, at ff, 85 C, 1.14 V).
     - moderate
     - With R22.
     - make crossings (design notes, crossings of the specification's
       ranges); listed in signoff/pending as range_linearity.
   * - R24
     - Each ring spans 3 to 4 times in frequency, so 3:1, 1:3 and 1:4 points
       lie inside the range, and make harmonic ran only 2:1 and 1:2, which
       locks at the fast corner.
     - moderate
     - make harmonic to cover every p:q point with p + q at most 5 inside
       the range; the cure goes with R22.
     - make harmonic (design notes, harmonic points); listed in
       signoff/pending as harmonic_lock. The points beyond 2:1 are not run
       yet.
   * - R25
     - The over-range run was made at ff, -40 C, where the rings are not
       fastest (fP near 445 MHz at 0 V at ff, 85 C, 890 counts).
     - minor
     - make extended rerun at ff, 85 C and at ff, 85 C, 1.14 V.
     - make extended at fast and fast_lv (design notes, inputs beyond the
       range): fP at 0 V is 390.6 MHz, below the estimate, and the N ring
       at VIN = VDDA is the fastest, with 464.5 MHz (929 counts) at 1.26 V.
       The ff, -40 C run stays as the record of its own run.
   * - R26
     - The rings took about 600 ns after RUN to come within 0.1 MHz at the
       fast corner. pring read 0.9 % fast in the transfer's window, so the
       nine points read fN - fP some 1.4 MHz low near mid-scale, and the
       crossing runs waited 650 ns.
     - serious
     - Bias at three times the current with the same gate areas, and the
       MIM capacitors on the starving gate nets removed (design notes,
       settling after RUN). Every ring run is now timed from 230 ns after
       RUN, the crossing runs included.
     - Bench settling at the slowest input of each corner, row settling
       (at most 0.1 MHz) of the project's own configuration: 0.025, 0.009
       and 0.056 MHz at tt, slow and fast in the CI run of revision
       c00c78b.
   * - R27
     - CI cost 218 core-minutes and 46.9 minutes on 8 cores, about 110
       minutes before the faults on a 2-core machine.
     - serious
     - The levers of the architecture's CI section: the settling above,
       one crossing bench (each side now a run of its own that repeats the
       four references, so that each fits its 30 minutes on a slower
       machine), each resistor drawn as one meander (14 resistor devices in
       the extraction against 108), and the two configurations run side by
       side.
     - The CI benchmark of the design notes, per bench and whole: 149
       core-minutes and 33.7 minutes on 8 cores for the CI run of revision
       c00c78b, 192 core-minutes and 42.8 minutes for that of revision
       519eeea with the trim, and 405 core-minutes and 86.6 minutes for
       that of revision 6a1d60b on a machine about 1.8 times slower per
       core. The core-minutes above 180, the wall time above the aim of 30
       minutes and the fast system run above 20 minutes stand in
       signoff/pending.
   * - R28
     - make convert ran the three-conversion system bench: 20 minutes of
       one core before it printed a code.
     - moderate
     - make convert converts once at a given input through the system
       deck's parts, checks the input first and shows its progress.
     - Its time in the README (3.3 core-minutes at tt, by hand, revision
       d96586f); the input check in tests/convert.test.
   * - R29
     - The trim search was neither built nor listed as open.
     - minor
     - Listed in signoff/pending as trim_search until built. The trim is
       now built and off the list.
     - signoff/pending, which CI prints; the trim's own tests are those of
       R32 to R35.
   * - R30
     - The datasheet gave the crossing rows as rows of the specification.
     - minor
     - The datasheet's tables put the project's own rows apart from the
       specification's.
     - tests/figures.test (figures-1.8).
   * - R31
     - Three conversions in ctrl's 32-cycle frame need at least 11.2 us
       after release, so the system bench alone costs about 60
       core-minutes, and the crossing runs some 40 before any reference.
     - serious
     - The CI budget is 180 core-minutes with the faults, the fast system
       run at most 20 minutes alone, and 30 minutes of wall time the aim.
     - The CI benchmark of the design notes.
   * - R32
     - One ring alone spans about half of D = S_HI - S_LO, so a span check
       on D accepts a stopped ring.
     - serious
     - Each ring's own counts checked, signed, at each trim input.
     - The logic bench: one ring stopped or under its floor, the rings
       exchanged, the input never switched, each ring's own span too small;
       planted fault trim_span_only.
   * - R33
     - Without dropped conversions after TRIM_HI rises, an input switched
       in the first high window gives G = 1.076 in place of 0.941 at tt.
     - serious
     - The conversion in progress and the next one are dropped after each
       input change, and each ring is counted from the closing capture of
       the second dropped conversion on.
     - The logic bench with the input switched late: inside each dropped
       conversion and just before the capture that opens each sum (the
       trim passes with the right G), and just after it (ctrl's result
       matches the bench's arithmetic on the counts it saw).
   * - R34
     - A truncating gain search and four-code sums use up the 1 LSB trim
       budget.
     - serious
     - Each ring counted over sixteen whole frames per input, so that each
       sum truncates once whatever the ring's phase (design notes, trim
       sums over whole frames), G with 14 fractional bits, and a search that
       rounds to nearest.
     - The transfer bench's trim rows at every corner (trim_low, trim_high,
       and their three-sigma rows over 32 seeds); the logic bench's
       known-answer trims at spans of 349, 549 and 749 codes.
   * - R35
     - A trim kept over power-down multiplies the wake-up error by G (2.77
       raw LSB read 4.04 trimmed codes at slow).
     - moderate
     - The wake-up row stays on the raw code, and the datasheet gives the
       wake error in trimmed codes as well.
     - The datasheet's trim table: the system bench's raw wake-up error
       times the corner's G, written by doc/figures.tcl from the sign-off
       run (tests/figures.test, figures-1.9).
   * - R36
     - The Gray words' crossing into CLK is only declared asynchronous, so
       no skew between their bits is bounded.
     - moderate
     - A max delay of one ring period on the Gray words into the first
       synchroniser stage, datapath only.
     - The flow bench's slack on the 22 Gray paths at slow and fast
       (gray_slack_slow_ns, gray_slack_fast_ns).
   * - P1
     - The Results table named no supply for the power-down current, though
       ctrl stays powered on VDDD.
     - minor
     - README and datasheet name VDDA and say that ctrl's leakage is not
       measured.
     - Bench powerdown (row powerdown_current, VDDA alone): 0.146 uA at
       fast in the CI run of revision 6a1d60b.
