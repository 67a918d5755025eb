* pring: five-stage PMOS-starved ring, frequency falls with VIN
.subckt pring VIN RUN OUT VDDR VSS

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
* 3 uA tails at tt, so that the heads diode has the current to settle after RUN
* input devices small enough for vg2 to settle, W/L for 0.1 V of overdrive at the smallest current
xm1 d0 vg1 s1 s1 sg13_lv_pmos w=5.2u l=4.62u ng=1 ad=1.768p as=1.768p pd=11.08u ps=11.08u
xm2 dx vg2 s2 s2 sg13_lv_pmos w=5.2u l=4.62u ng=1 ad=1.768p as=1.768p pd=11.08u ps=11.08u
* rhigh on purpose: its spread lowers the gain at slow, where the tail current is lowest (24.51 um)
xrh s1 s2 VSS rhigh w=0.5u l=5.62u b=3
* tails at low density, so they keep 0.12 V of drain room at ss, -40 C, 1.10 V
xt1 s1 tb VDDR VDDR sg13_lv_pmos w=12u l=4u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xt2 s2 tb VDDR VDDR sg13_lv_pmos w=12u l=4u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u

* half of the other side's current is taken from d0, which doubles the modulation
* mirror area is a compromise between matching and settling within the wake
xmx dx dx VSS VSS sg13_lv_nmos w=6.92u l=6.92u ng=2 ad=1.83p as=1.83p pd=11.44u ps=11.44u
xmk d0 dx VSS VSS sg13_lv_nmos w=3.46u l=6.92u ng=1 ad=1.176p as=1.176p pd=7.6u ps=7.6u

* cascoded mirror to the heads diode, so the mirror ratio does not follow bp
xn0 c0 d0 VSS VSS sg13_lv_nmos w=3.46u l=9.24u ng=1 ad=1.176p as=1.176p pd=7.6u ps=7.6u
xnc0 d0 cg c0 VSS sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xn1 cp d0 VSS VSS sg13_lv_nmos w=3.46u l=9.24u ng=1 ad=1.176p as=1.176p pd=7.6u ps=7.6u
xnc bp cg cp VSS sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
* cascode gate from a diode stack, so the mirror keeps its drain voltage at every corner
xcbp cg tb VDDR VDDR sg13_lv_pmos w=0.8u l=4u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xcs1 cg cg cm VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs2 cm cm VSS VSS sg13_lv_nmos w=3u l=8u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* heads diode at about a fifth of a head's W/L, for 0.1 V of head overdrive at ss, -40 C;
* its current pulls bp back from the heads' kick at RUN within the transfer's window
xp0 bp bp VDDR VDDR sg13_lv_pmos w=1.21u l=6.18u ng=1 ad=0.411p as=0.411p pd=3.1u ps=3.1u

* stage 1, NAND2 on RUN
* small heads, so their gate charge does not bend the frequency against the current
xh1 h1 bp VDDR VDDR sg13_lv_pmos w=1.53u l=1.7u ng=1 ad=0.52p as=0.52p pd=3.74u ps=3.74u
xp1a n1 OUT h1 VDDR sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1b n1 RUN h1 VDDR sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn1a n1 OUT s1x VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1b s1x RUN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stages 2 to 5, wide switches and pull-downs leave the heads their drain voltage
xh2 h2 bp VDDR VDDR sg13_lv_pmos w=1.53u l=1.7u ng=1 ad=0.52p as=0.52p pd=3.74u ps=3.74u
xp2 n2 n1 h2 VDDR sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn2 n2 n1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xh3 h3 bp VDDR VDDR sg13_lv_pmos w=1.53u l=1.7u ng=1 ad=0.52p as=0.52p pd=3.74u ps=3.74u
xp3 n3 n2 h3 VDDR sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn3 n3 n2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xh4 h4 bp VDDR VDDR sg13_lv_pmos w=1.53u l=1.7u ng=1 ad=0.52p as=0.52p pd=3.74u ps=3.74u
xp4 n4 n3 h4 VDDR sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn4 n4 n3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xh5 h5 bp VDDR VDDR sg13_lv_pmos w=1.53u l=1.7u ng=1 ad=0.52p as=0.52p pd=3.74u ps=3.74u
xp5 OUT n4 h5 VDDR sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn5 OUT n4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* stage loads, small so that the rings and buffers stay near 90 uA
xc1 n1 VSS cap_cmim w=1.6u l=1.6u
xc2 n2 VSS cap_cmim w=1.6u l=1.6u
xc3 n3 VSS cap_cmim w=1.6u l=1.6u
xc4 n4 VSS cap_cmim w=1.6u l=1.6u
xc5 OUT VSS cap_cmim w=1.6u l=1.6u
.ends pring
