Ludix input current against VIN, powered down and then running
.include ../ip/core.sp
.include ../ip/nring.sp
.include ../ip/pring.sp
.include ../ip/buf.sp
.include ../ip/hdr.sp
.include clock_load.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* five levels in power-down, then five with the rings running, 10 ns edges
vsrc src 0 pwl(0 0.4 200n 0.4 210n 0.5 400n 0.5 410n 0.6 600n 0.6 610n 0.7 800n 0.7 810n 0.8
+ 1.0u 0.8 1.01u 0.4 1.6u 0.4 1.61u 0.5 1.9u 0.5 1.91u 0.6 2.2u 0.6 2.21u 0.7 2.5u 0.7 2.51u 0.8)
rsrc src vin 5k
cline vin 0 1p

* header on at 1.0 us, rings released at 1.3 us, from kit buffers
ven en_s 0 pwl(0 0 1.0u 0 1.00005u {vddd})
ren en_s en_a 100
xben pwr_en en_a vddd 0 sg13g2_buf_1
vrun run_s 0 pwl(0 0 1.3u 0 1.30005u {vddd})
rrun run_s run_a 100
xbrun run run_a vddd 0 sg13g2_buf_1

xcore vdda 0 vin pwr_en run ckn ckp core

xload ckn ckp 0 clock_load

.save i(vsrc) v(ckn) v(ckp)
.options method=trap reltol=1e-4

.control
set num_threads=1
tran 0.5n 2.8u

* each level averaged over its second half, so the source and the gate nets have settled
let index = 0
let swing_min = 1e3
foreach label 0p40 0p50 0p60 0p70 0p80
  let from = 0.1e-6 + 0.2e-6 * index
  let to = from + 0.1e-6
  meas tran pd_avg avg i(vsrc) from=$&from to=$&to > /dev/null
  let from = 1.45e-6 + 0.3e-6 * index
  let to = from + 0.15e-6
  meas tran on_avg avg i(vsrc) from=$&from to=$&to > /dev/null
  meas tran ckn_low min v(ckn) from=$&from to=$&to > /dev/null
  meas tran ckn_high max v(ckn) from=$&from to=$&to > /dev/null
  meas tran ckp_low min v(ckp) from=$&from to=$&to > /dev/null
  meas tran ckp_high max v(ckp) from=$&from to=$&to > /dev/null
  let swing = min(ckn_high - ckn_low, ckp_high - ckp_low)
  let swing_min = min(swing_min, swing)
  let pd_ua = -pd_avg * 1e6
  let on_ua = -on_avg * 1e6
  echo "iin_pd_{$label}_ua = $&pd_ua"
  echo "iin_on_{$label}_ua = $&on_ua"
  let index = index + 1
end

* least swing of either clock over the running levels
let clock_swing_mv = swing_min * 1e3
echo "clock_swing_mv = $&clock_swing_mv"
.endc
.end
