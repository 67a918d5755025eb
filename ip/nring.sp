* nring: five-stage NMOS-starved ring, frequency rises with VIN
.subckt nring VIN RUN OUT VDDR VSS

* gate net, divider toward VDDR and input filter
* 0.2 of the way to the rail keeps the feet 0.1 V over threshold at VIN = 0.40 V, ss, -40 C
xra VIN vg VSS rhigh w=0.5u l=17u
xrb VDDR vg VSS rhigh w=0.5u l=68u
xcg vg VSS cap_cmim w=10u l=10u

* stage 1, NAND2 on RUN
xp1a n1 OUT VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1b n1 RUN VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1a n1 OUT s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1b s1 RUN f1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* long feet, 8.8 um2 each for matching
xf1 f1 vg VSS VSS sg13_lv_nmos w=0.8u l=11u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stages 2 to 5
xp2 n2 n1 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 n2 n1 f2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf2 f2 vg VSS VSS sg13_lv_nmos w=0.8u l=11u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp3 n3 n2 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 n3 n2 f3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf3 f3 vg VSS VSS sg13_lv_nmos w=0.8u l=11u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4 n4 n3 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 n4 n3 f4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf4 f4 vg VSS VSS sg13_lv_nmos w=0.8u l=11u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp5 OUT n4 VDDR VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5 OUT n4 f5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf5 f5 vg VSS VSS sg13_lv_nmos w=0.8u l=11u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stage loads, MIM so that C V / I sets the delay
xc1 n1 VSS cap_cmim w=3.2u l=3.2u
xc2 n2 VSS cap_cmim w=3.2u l=3.2u
xc3 n3 VSS cap_cmim w=3.2u l=3.2u
xc4 n4 VSS cap_cmim w=3.2u l=3.2u
xc5 OUT VSS cap_cmim w=3.2u l=3.2u

* estimated wire loads
cw1 n1 VSS 1f
cw2 n2 VSS 1f
cw3 n3 VSS 1f
cw4 n4 VSS 1f
cw5 OUT VSS 1.5f
cwg vg VSS 2f

.ends nring
