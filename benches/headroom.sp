Ludix starving headroom: gate nets against the thresholds of the feet and heads
.include ../ip/nring.sp
.include ../ip/pring.sp

vddr vddr 0 {vdd}
vin vin 0 0.6
vrun run 0 0
xn vin run outn vddr 0 nring
xp vin run outp vddr 0 pring

* replicas of one foot and one head, sizes as in the rings
vgf gf 0 0
vdf df 0 0.05
xfoot df gf 0 0 sg13_lv_nmos w=0.8u l=11u ng=1
vgh gh 0 0
vdh dh 0 {vdd - 0.05}
xhead dh gh vddr vddr sg13_lv_pmos w=2.1u l=6u ng=1

.control
set num_threads=1

* threshold at 100 nA * W/L
dc vgf 0 1 1m
meas dc vt_foot find v(gf) when i(vdf)=-7.2727e-9
set vt_foot = "$&vt_foot"
dc vgh 1.3 0 -1m
meas dc vg_head find v(gh) when i(vdh)=3.5e-8
set vg_head = "$&vg_head"

* gate nets at the weak end of each ring
dc vin 0.4 0.8 0.4
meas dc vg_n find v(xn.vg) at=0.4
meas dc vg_p find v(xp.vg) at=0.8

let foot_margin_mv = (vg_n - $vt_foot) * 1e3
let head_margin_mv = ($vg_head - vg_p) * 1e3
echo "foot_margin_mv = $&foot_margin_mv"
echo "head_margin_mv = $&head_margin_mv"
.endc
.end
