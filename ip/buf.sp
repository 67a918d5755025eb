* buf: edge-restoring chain from a ring tap to the counter clock
.subckt buf IN OUT VDD VDDB VSS pwidth=1u plength=0.13u nwidth=0.5u nlength=0.13u

* first stage skewed by its instance, so its threshold sits inside the partial
* swing of a starved ring tap (low for pring, high for nring)
* it stays on the ring's rail so that its threshold follows the tap's swing
xp1 a IN VDD VDD sg13_lv_pmos w={pwidth} l={plength} ng=1 ad={pwidth*0.34e-6} as={pwidth*0.34e-6} pd={2*pwidth+0.68e-6} ps={2*pwidth+0.68e-6}
xn1 a IN VSS VSS sg13_lv_nmos w={nwidth} l={nlength} ng=1 ad={nwidth*0.34e-6} as={nwidth*0.34e-6} pd={2*nwidth+0.68e-6} ps={2*nwidth+0.68e-6}

* the later stages draw their edges from a rail of their own, so that they
* put no dips on the rail of the ring
* small second stage, so the weak device of the first sees a light load
xp2 b a VDDB VDDB sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 b a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* fan-out of about 4 to the counter clock tree
xp3 c b VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.0p pd=4.7u ps=6.4u
xn3 c b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4 OUT c VDDB VDDB sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.0p as=2.4p pd=13u ps=16u
xn4 OUT c VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.2p as=1.6p pd=8u ps=10u
.ends buf
