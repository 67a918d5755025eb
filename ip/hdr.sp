* hdr: switched analog rails with power-down clamps
.subckt hdr VDDA VSS PWR_EN VDDRN VDDRP VDDRB CKN CKP

* gate driver, high in power-down
* one net drives every header off and all clamps on, so no state lies between them
xpd off PWR_EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnd off PWR_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ring headers, wide because their drop follows the ring current and so
* bends the transfer
xhn VDDRN off VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.8p as=3.0p pd=20u ps=22u
xhp VDDRP off VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.8p as=3.0p pd=20u ps=22u

* buffer header, for the edges that drive the counter clocks
xhb VDDRB off VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.4p as=1.8p pd=10u ps=13u

* decoupling, keeps ring edges from moving the rails
xdn VDDRN VSS cap_cmim w=40u l=40u
xdp VDDRP VSS cap_cmim w=40u l=40u
xdb VDDRB VSS cap_cmim w=40u l=40u

* clamps
xcn VDDRN off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcp VDDRP off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcb VDDRB off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xkn CKN off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkp CKP off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends hdr
