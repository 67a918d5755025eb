Ludix power-down current: header off, rails and clocks clamped
.include ../ip/core.sp
.include ../ip/nring.sp
.include ../ip/pring.sp
.include ../ip/buf.sp
.include ../ip/hdr.sp
.include clock_load.sp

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

* clock port loads of the routed ctrl (flow bench)
xload ckn ckp 0 clock_load

.save i(vdda) v(xcore.vddrn) v(xcore.vddrp) v(xcore.vddrb) v(ckn) v(ckp)

.control
set num_threads=1
* from a transient, since a failed operating point falls back to one silently
tran 1n 1u
meas tran ileak avg i(vdda) from=0.5u to=1u
meas tran rail_n max v(xcore.vddrn) from=0.5u to=1u
meas tran rail_p max v(xcore.vddrp) from=0.5u to=1u
meas tran rail_b max v(xcore.vddrb) from=0.5u to=1u
let current_ua = -ileak * 1e6
let rail_mv = max(max(rail_n, rail_p), rail_b) * 1e3
echo "current_ua = $&current_ua"
echo "rail_mv = $&rail_mv"
.endc
.end
