* hdr: switched analog rails with power-down clamps
.subckt hdr VDDA VSS PWR_EN VDDRN VDDRP CKN CKP

* gate driver, high in power-down
* one net drives both headers off and all clamps on, so no state lies between them
xpd off PWR_EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnd off PWR_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* headers, 2 mV drop at 15 uA, leakage traded against the drop
xhn VDDRN off VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.4p as=1.8p pd=10u ps=13u
xhp VDDRP off VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.4p as=1.8p pd=10u ps=13u

* decoupling, keeps ring edges from moving the rails
xdn VDDRN VSS cap_cmim w=40u l=40u
xdp VDDRP VSS cap_cmim w=40u l=40u

* clamps
xcn VDDRN off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcp VDDRP off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xkn CKN off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkp CKP off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* estimated wire loads
cwo off VSS 3f
cwn VDDRN VSS 10f
cwp VDDRP VSS 10f
.ends hdr
