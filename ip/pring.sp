* pring: five-stage PMOS-starved ring, frequency falls with VIN
.subckt pring VIN RUN OUT VDDR VSS

* gate net, divider toward VSS and input filter
* 0.3 of the way to ground keeps the heads 0.1 V over threshold at VIN = 0.80 V, ss, -40 C
xra VIN vg VSS rhigh w=0.5u l=25u
xrb vg VSS VSS rhigh w=0.5u l=60u
xcg vg VSS cap_cmim w=10u l=10u

* stage 1, NAND2 on RUN
* long heads, 12.6 um2 each for matching
xh1 h1 vg VDDR VDDR sg13_lv_pmos w=2.1u l=6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp1a n1 OUT h1 VDDR sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1b n1 RUN h1 VDDR sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn1a n1 OUT s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1b s1 RUN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stages 2 to 5
xh2 h2 vg VDDR VDDR sg13_lv_pmos w=2.1u l=6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp2 n2 n1 h2 VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 n2 n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh3 h3 vg VDDR VDDR sg13_lv_pmos w=2.1u l=6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp3 n3 n2 h3 VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 n3 n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh4 h4 vg VDDR VDDR sg13_lv_pmos w=2.1u l=6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp4 n4 n3 h4 VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 n4 n3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xh5 h5 vg VDDR VDDR sg13_lv_pmos w=2.1u l=6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp5 OUT n4 h5 VDDR sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5 OUT n4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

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
.ends pring
