Ludix bridge test (finding R5): each ring edge reaches ctrl once

.csparam vth_c={vddd/2}
.param rs=100 tedge=50p

vdd vddd 0 {vddd}

* ring clock stand-in
* the rising edges at 2.5 ns + k * 10 ns stay 2.5 ns clear of every CLK edge,
* so no capture is ambiguous and the count is exactly 200
vck ck_s 0 pulse(0 {vddd} 2.5n {tedge} {tedge} {5n - tedge} 10n)
rck ck_s ck_a {rs}
xbck ckn ck_a vddd 0 sg13g2_buf_1
* an sg13g2_inv_1 stands in for the clock input of a counter flip-flop,
* whose first stage has its sizes (a whole sg13g2_dfrbp_1 runs four times slower)
xldn ldn_y ckn vddd 0 sg13g2_inv_1

vckp ckp 0 0

* CLK, RST_N and PD
vclk clk_s 0 pulse(0 {vddd} 125n {tedge} {tedge} {62.5n - tedge} 125n)
rclk clk_s clk_a {rs}
xbclk clk clk_a vddd 0 sg13g2_buf_1

vrst rst_s 0 pwl(0 0 190n 0 {190n + tedge} {vddd})
rrst rst_s rst_a {rs}
xbrst rst_n rst_a vddd 0 sg13g2_buf_1

vpd pd_s 0 pwl(0 {vddd} 440n {vddd} {440n + tedge} 0)
rpd pd_s pd_a {rs}
xbpd pd pd_a vddd 0 sg13g2_buf_1

* TRIM held low by a kit buffer
xbtrim trim 0 vddd 0 sg13g2_buf_1

* bridges and ctrl
* every adc_bridge has a single threshold at vddd/2, because a band between
* in_low and in_high reaches Verilog as x and doubles every posedge
* the bridge and d_cosim delays are a few ps, since the 1 ns defaults mangle fast clocks
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=2p fall_delay=2p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=5p t_fall=5p)
.model ctrl_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=5p

* d_cosim ports follow the declaration order of ctrl, inputs first, buses MSB first
ain [clk rst_n pd trim ckn ckp] [d_clk d_rst_n d_pd d_trim d_ckn d_ckp] bridge_in
actrl [d_clk d_rst_n d_pd d_trim d_ckn d_ckp]
+ [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_ovr d_ready d_trim_busy d_trim_hi d_trimmed d_trim_err d_pwr_en d_run] ctrl_vl
aout [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_ovr d_ready]
+ [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ovr ready] bridge_out

.save v(ready) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1

* the edges set their own fine steps, and the 1 ns bound elsewhere keeps the run near 60k points
tran 1n 11.6u

let vth = vth_c
let codev = (v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth)
+ + 8*(v(code3) gt vth) + 16*(v(code4) gt vth) + 32*(v(code5) gt vth)
+ + 64*(v(code6) gt vth) + 128*(v(code7) gt vth) + 256*(v(code8) gt vth)
+ + 512*(v(code9) gt vth) - 1024*(v(code10) gt vth)

* READY rises at 3.375, 7.375 and 11.375 us after PD falls at 0.44 us
* CODE is read at the falling edge of READY, while it is still held
meas tran tr1 when v(ready)=$&vth rise=1 > /dev/null
meas tran tr2 when v(ready)=$&vth rise=2 > /dev/null
meas tran tr3 when v(ready)=$&vth rise=3 > /dev/null
meas tran k1 find codev when v(ready)=$&vth fall=1 > /dev/null
meas tran k2 find codev when v(ready)=$&vth fall=2 > /dev/null
meas tran k3 find codev when v(ready)=$&vth fall=3 > /dev/null

* figures
* the READY period is checked as well, because CODE still reads 200 when the
* default bridge band doubles CLK too
let code = k1
let code_error = abs(k1 - 200)
if abs(k2 - 200) gt code_error
  let code_error = abs(k2 - 200)
end
if abs(k3 - 200) gt code_error
  let code_error = abs(k3 - 200)
end
let p1 = (tr2 - tr1) * 1e6
let p2 = (tr3 - tr2) * 1e6
let ready_period_us = p1
if abs(p2 - 4) gt abs(p1 - 4)
  let ready_period_us = p2
end
echo "code = $&code"
echo "code_error = $&code_error"
echo "ready_period_us = $&ready_period_us"
.endc
.end
