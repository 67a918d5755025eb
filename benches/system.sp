Ludix system bench: wake at 0.60 V, then conversions at 0.40 V and 0.80 V
.include ../ip/core.sp
.include ../ip/nring.sp
.include ../ip/pring.sp
.include ../ip/buf.sp
.include ../ip/hdr.sp

.param vddd=1.2
.csparam vth_d={vddd/2}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input through the source impedance, 10 ns edges in the gaps
vsrc vsrc 0 pwl(0 0.6 4.4u 0.6 4.41u 0.4 8.4u 0.4 8.41u 0.8)
rsrc vsrc vin 5k
cline vin 0 1p

* CLK, RST_N and PD from kit buffers
vclk clk_s 0 pulse(0 {vddd} 125n 50p 50p {62.5n - 50p} 125n)
rclk clk_s clk_a 100
xbclk clk clk_a vddd 0 sg13g2_buf_1
vrst rst_s 0 pwl(0 0 190n 0 190.05n {vddd})
rrst rst_s rst_a 100
xbrst rst_n rst_a vddd 0 sg13g2_buf_1
vpd pd_s 0 pwl(0 {vddd} 440n {vddd} 440.05n 0)
rpd pd_s pd_a 100
xbpd pd pd_a vddd 0 sg13g2_buf_1

xcore vdda 0 vin pwr_en run ckn ckp core

* counter clock pins and wiring
* D is held low because a toggling kit flip-flop at ss, -40 C stopped gear
* integration with a time step too small; the clock pin loads the same
xffn ffn_q ffn_qn ckn 0 vddd vddd 0 sg13g2_dfrbp_1
xffp ffp_q ffp_qn ckp 0 vddd vddd 0 sg13g2_dfrbp_1
cckn ckn 0 40f
cckp ckp 0 40f

* ctrl through single-threshold bridges, finding R5
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=2p fall_delay=2p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=5p t_fall=5p)
.model ctrl_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=5p
ain [clk rst_n pd ckn ckp] [d_clk d_rst_n d_pd d_ckn d_ckp] bridge_in
actrl [d_clk d_rst_n d_pd d_ckn d_ckp]
+ [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_ovr d_ready d_pwr_en d_run] ctrl_vl
aout [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_ovr d_ready d_pwr_en d_run]
+ [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ovr ready en_d run_d] bridge_out

* PWR_EN and RUN leave ctrl through kit buffers, as from the placed logic
xben pwr_en en_d vddd 0 sg13g2_buf_1
xbrun run run_d vddd 0 sg13g2_buf_1

.save v(clk) v(ckn) v(ckp) v(ready) v(ovr) v(run) v(vin)
+ v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcore.vddrn) v(xcore.vddrp) i(vdda)

.options reltol=3e-4

.control
set num_threads=1
set numdgt=12
tran 1n 11.6u

* average over the two whole conversion periods after the first
meas tran isupply avg i(vdda) from=3.125u to=11.125u
let supply_ua = -isupply * 1e6
echo "supply_ua = $&supply_ua"

* edges at full resolution, slow signals on a 1 ns grid
wrdata edges.txt v(ckn) v(ckp) v(clk)
linearize v(ready) v(run) v(ovr) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcore.vddrn) v(xcore.vddrp)
wrdata slow.txt v(ready) v(run) v(ovr) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcore.vddrn) v(xcore.vddrp)
.endc
.end
