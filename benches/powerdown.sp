Ludix power-down current: header off, rails and clocks clamped
.include ../ip/core.sp
.include ../ip/nring.sp
.include ../ip/pring.sp
.include ../ip/buf.sp
.include ../ip/hdr.sp

.param vddd=1.26

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsrc vsrc 0 0.6
rsrc vsrc vin 5k
cline vin 0 1p

* PWR_EN and RUN held low by kit buffers, as ctrl holds them while PD is high
vlow low_s 0 0
xben pwr_en low_s vddd 0 sg13g2_buf_1
xbrun run low_s vddd 0 sg13g2_buf_1

xcore vdda 0 vin pwr_en run ckn ckp core

xffn ffn_q ffn_qn ckn 0 vddd vddd 0 sg13g2_dfrbp_1
xffp ffp_q ffp_qn ckp 0 vddd vddd 0 sg13g2_dfrbp_1
cckn ckn 0 40f
cckp ckp 0 40f

.save i(vdda) v(xcore.vddrn) v(xcore.vddrp) v(ckn) v(ckp)

.control
set num_threads=1
* from a transient, since a failed operating point falls back to one silently
tran 1n 1u
meas tran ileak avg i(vdda) from=0.5u to=1u
meas tran rail_n max v(xcore.vddrn) from=0.5u to=1u
meas tran rail_p max v(xcore.vddrp) from=0.5u to=1u
let current_ua = -ileak * 1e6
let rail_mv = max(rail_n, rail_p) * 1e3
echo "current_ua = $&current_ua"
echo "rail_mv = $&rail_mv"
.endc
.end
