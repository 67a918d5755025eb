* nring: five-stage NMOS-starved ring, frequency rises with VIN
.subckt nring VIN RUN OUT VDDR VSS

* input and reference gate nets, both divided toward VSS
* Each resistor is one meander of b + 1 stripes of length l, so that it is one device in
* the extraction. The kit's model adds the bends to the length.
* a = 0.5 keeps the pair sources 0.1 V below the rail at ss, -40 C, 1.10 V (230.8 um each)
* rppd, not rhigh: the 5 kOhm source loads this divider, so rhigh's spread would move the balance
xra VIN vg1 VSS rppd w=0.5u l=37.86u b=5
xrb vg1 VSS VSS rppd w=0.5u l=37.86u b=5
* vg2 weighs VDDR against an NMOS diode, so the pair balances near 0.6 V at tt, slow and fast
* (2024, 1772 and 648.6 um), rppd because vg2 recovers from RUN through these, and with rhigh
* that time would follow its spread and TC
xrc VDDR vg2 VSS rppd w=0.5u l=39.77u b=49
xre vb vg2 VSS rppd w=0.5u l=39.56u b=43
xrd vg2 VSS VSS rppd w=0.5u l=39.855u b=15
xcg1 vg1 VSS cap_cmim w=5u l=5u

* tail current, set by rppd for its low spread and TC (1346 um)
xtb tb tb VDDR VDDR sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrt tb VSS VSS rppd w=0.5u l=38.885u b=33
xctb tb VDDR cap_cmim w=5u l=5u
* NMOS diode for vg2, fed from the tail reference
xtc vb tb VDDR VDDR sg13_lv_pmos w=0.8u l=4u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xnb vb vb VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS pair with two tails, degenerated between the sources
* 3 uA tails at tt, so that the feet diode has the current to settle after RUN
* input devices small enough for vg2 to settle, W/L for 0.1 V of overdrive at the smallest current
xm1 dx vg1 s1 s1 sg13_lv_pmos w=5.2u l=4.62u ng=1 ad=1.768p as=1.768p pd=11.08u ps=11.08u
xm2 bn vg2 s2 s2 sg13_lv_pmos w=5.2u l=4.62u ng=1 ad=1.768p as=1.768p pd=11.08u ps=11.08u
* rhigh on purpose: its spread lowers the gain at slow, where the tail current is lowest (24.51 um)
xrh s1 s2 VSS rhigh w=0.5u l=5.62u b=3
* tails at low density, so they keep 0.12 V of drain room at ss, -40 C, 1.10 V
xt1 s1 tb VDDR VDDR sg13_lv_pmos w=12u l=4u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xt2 s2 tb VDDR VDDR sg13_lv_pmos w=12u l=4u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u

* half of the other side's current is taken from bn, which doubles the modulation
* mirror area is a compromise between matching and settling within the wake
xmx dx dx VSS VSS sg13_lv_nmos w=6.92u l=6.92u ng=2 ad=1.83p as=1.83p pd=11.44u ps=11.44u
xmk bn dx VSS VSS sg13_lv_nmos w=3.46u l=6.92u ng=1 ad=1.176p as=1.176p pd=7.6u ps=7.6u

* feet diode at about a third of a foot's W/L, for 0.1 V of foot overdrive at ss, -40 C;
* its current pulls bn back from the feet's kick at RUN within the transfer's window
xn0 bn bn VSS VSS sg13_lv_nmos w=0.87u l=10.7u ng=1 ad=0.296p as=0.296p pd=2.42u ps=2.42u

* stage 1, NAND2 on RUN
xp1a n1 OUT VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1b n1 RUN VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1a n1 OUT s1x VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1b s1x RUN f1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* small feet, so their gate charge does not bend the frequency against the current
xf1 f1 bn VSS VSS sg13_lv_nmos w=0.77u l=2.8u ng=1 ad=0.262p as=0.262p pd=2.22u ps=2.22u

* stages 2 to 5
xp2 n2 n1 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 n2 n1 f2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf2 f2 bn VSS VSS sg13_lv_nmos w=0.77u l=2.8u ng=1 ad=0.262p as=0.262p pd=2.22u ps=2.22u
xp3 n3 n2 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 n3 n2 f3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf3 f3 bn VSS VSS sg13_lv_nmos w=0.77u l=2.8u ng=1 ad=0.262p as=0.262p pd=2.22u ps=2.22u
xp4 n4 n3 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 n4 n3 f4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf4 f4 bn VSS VSS sg13_lv_nmos w=0.77u l=2.8u ng=1 ad=0.262p as=0.262p pd=2.22u ps=2.22u
xp5 OUT n4 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5 OUT n4 f5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf5 f5 bn VSS VSS sg13_lv_nmos w=0.77u l=2.8u ng=1 ad=0.262p as=0.262p pd=2.22u ps=2.22u

* stage loads, small so that the rings and buffers stay near 90 uA
xc1 n1 VSS cap_cmim w=1.6u l=1.6u
xc2 n2 VSS cap_cmim w=1.6u l=1.6u
xc3 n3 VSS cap_cmim w=1.6u l=1.6u
xc4 n4 VSS cap_cmim w=1.6u l=1.6u
xc5 OUT VSS cap_cmim w=1.6u l=1.6u
.ends nring
