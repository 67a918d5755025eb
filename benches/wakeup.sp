Ludix wake-up timeline: release at 0.60 V up to the first READY
.include ../ip/core.sp
.include ../ip/nring.sp
.include ../ip/pring.sp
.include ../ip/buf.sp
.include ../ip/hdr.sp
.include clock_load.sp

* supplies
vdda vdda_pin 0 {vdd}
vddd vddd 0 {vddd}

* estimated supply and ground network of the macro, as in the system bench
lbonda vdda_pin vdda_chip 1n
lbonds vss_chip 0 1n
cchip vdda_chip chip_esr 50p
rchip chip_esr vss_chip 1
rgrida vdda_chip vdda 1
rgrids vss vss_chip 1

* input through the source impedance
vsrc vsrc 0 0.6
rsrc vsrc vin 5k
cline vin 0 1p

* CLK, RST_N and PD from kit buffers, PD released at 440 ns
vclk clk_s 0 pulse(0 {vddd} 125n 50p 50p {62.5n - 50p} 125n)
rclk clk_s clk_a 100
xbclk clk clk_a vddd 0 sg13g2_buf_1
vrst rst_s 0 pwl(0 0 190n 0 190.05n {vddd})
rrst rst_s rst_a 100
xbrst rst_n rst_a vddd 0 sg13g2_buf_1
vpd pd_s 0 pwl(0 {vddd} 440n {vddd} 440.05n 0)
rpd pd_s pd_a 100
xbpd pd pd_a vddd 0 sg13g2_buf_1

* TRIM held low by a kit buffer
xbtrim trim 0 vddd 0 sg13g2_buf_1

xcore vdda vss vin pwr_en run ckn ckp core

xload ckn ckp 0 clock_load

* ctrl through single-threshold bridges
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=2p fall_delay=2p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=5p t_fall=5p)
.model ctrl_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=5p
ain [clk rst_n pd trim ckn ckp] [d_clk d_rst_n d_pd d_trim d_ckn d_ckp] bridge_in
actrl [d_clk d_rst_n d_pd d_trim d_ckn d_ckp]
+ [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_ovr d_ready d_trim_busy d_trim_hi d_trimmed d_trim_err d_pwr_en d_run] ctrl_vl
aout [d_ready d_pwr_en d_run] [ready en_d run_d] bridge_out

* PWR_EN and RUN leave ctrl through kit buffers, as from the placed logic
xben pwr_en en_d vddd 0 sg13g2_buf_1
xbrun run run_d vddd 0 sg13g2_buf_1

.save v(clk) v(ckn) v(ckp) v(pd) v(pwr_en) v(run) v(ready)
+ v(xcore.vddrn) v(xcore.vddrp) v(xcore.vddrb) v(vss)

* trap at the default reltol, as in the system bench
.options method=trap

.control
set num_threads=1
set numdgt=12
tran 1n 3.45u

* rails against the core ground, as their distance from the supply
let railn = v(xcore.vddrn) - v(vss)
let railp = v(xcore.vddrp) - v(vss)
let railb = v(xcore.vddrb) - v(vss)

wrdata wake_edges.txt v(ckn) v(ckp) v(clk)
linearize v(pd) v(pwr_en) v(run) v(ready) railn railp railb
wrdata wake_slow.txt v(pd) v(pwr_en) v(run) v(ready) railn railp railb
.endc
.end
