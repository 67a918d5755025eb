Ludix system bench: wake at 0.60 V, then conversions at 0.40 V and 0.80 V
.include ../ip/core.sp
.include ../ip/nring.sp
.include ../ip/pring.sp
.include ../ip/buf.sp
.include ../ip/hdr.sp
.include clock_load.sp

.csparam half_vdd={vdd/2}
.csparam supply={vdd}

.include system_supply.sp

* input through the source impedance, 10 ns edges in the gaps
vsrc vsrc 0 pwl(0 0.6 4.4u 0.6 4.41u 0.4 8.4u 0.4 8.41u 0.8)

.include system_macro.sp

* replicas of each buffer's first stage, with the instance sizes of core, on
* a supply of their own; their input ramps while the core is still powered
* down, so the sweep costs no run of its own
vrep rep_vdd 0 {vdd}
vtrip trip_in 0 pwl(0 0 20n 0 420n {vdd} 440n 0)
xrpn repn trip_in rep_vdd rep_vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrnn repn trip_in 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrpp repp trip_in rep_vdd rep_vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrnp repp trip_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
crepn repn 0 3.5f
crepp repp 0 3.5f

.save v(clk) v(ckn) v(ckp) v(ready) v(ovr) v(run) v(vin)
+ v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcore.vddrn) v(xcore.vddrp) v(xcore.vddrb) v(xcore.tapn) v(xcore.tapp) v(vdda) v(vss)
+ v(trip_in) v(repn) v(repp) i(vdda)

* gear at the default reltol: with trtol 7 (below) trap stopped with
* "timestep too small" at tt and slow, where gear runs through
.options method=gear

.control
set num_threads=1

* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, which
* took 2.8 times the time points of the same deck without ctrl; xtrtol keeps
* the ring decks' 7 (design notes, CI benchmark)
set xtrtol=7
set numdgt=12
tran 1n 11.6u

* every "name = value" line of the log is a figure, so meas reports go to
* /dev/null and the levels to a file that the post script prints after the codes

* average over the two whole conversion periods after the first
meas tran isupply avg i(vdda) from=3.125u to=11.125u > /dev/null
let supply_ua = -isupply * 1e6
echo "supply_ua = $&supply_ua"

* trip points of the first stages
let half = half_vdd
meas tran trip_n find v(trip_in) when v(repn)=$&half fall=1 > /dev/null
meas tran trip_p find v(trip_in) when v(repp)=$&half fall=1 > /dev/null
let trip_n_mv = trip_n * 1e3
let trip_p_mv = trip_p * 1e3
echo "trip_n_mv = $&trip_n_mv" > levels.txt
echo "trip_p_mv = $&trip_p_mv" >> levels.txt

* levels against the core ground, the rails as their distance from the
* supply, since meas keeps only seven digits
let tapn = v(xcore.tapn) - v(vss)
let tapp = v(xcore.tapp) - v(vss)
let railn = v(xcore.vddrn) - v(vss) - supply
let railp = v(xcore.vddrp) - v(vss) - supply
let dropn = v(vdda) - v(xcore.vddrn)
let dropp = v(vdda) - v(xcore.vddrp)

* rails over the 50 ns before the first opening edge against the settled gap
* at 0.60 V; the windows open at 1.125, 5.125 and 9.125 us, which the post
* script checks against READY
meas tran railn_open avg railn from=1.075u to=1.125u > /dev/null
meas tran railp_open avg railp from=1.075u to=1.125u > /dev/null
meas tran railn_gap avg railn from=3.175u to=4.35u > /dev/null
meas tran railp_gap avg railp from=3.175u to=4.35u > /dev/null
let rail_n_error_mv = (railn_open - railn_gap) * 1e3
let rail_p_error_mv = (railp_open - railp_gap) * 1e3
echo "rail_n_error_mv = $&rail_n_error_mv" >> levels.txt
echo "rail_p_error_mv = $&rail_p_error_mv" >> levels.txt

* tap swing, rail dips and header drop in each window
let margin_n_mv = 1e6
let margin_p_mv = 1e6
let dip_n_mv = 0
let dip_p_mv = 0
let drop_mv = 0
let mean_n = vector(3)
let mean_p = vector(3)
let index = 0
foreach label 0p60 0p40 0p80
  let from = 1.125e-6 + 4e-6 * index
  let to = from + 2e-6
  meas tran tapn_low min tapn from=$&from to=$&to > /dev/null
  meas tran tapn_high max tapn from=$&from to=$&to > /dev/null
  meas tran tapp_low min tapp from=$&from to=$&to > /dev/null
  meas tran tapp_high max tapp from=$&from to=$&to > /dev/null
  let tapn_low_mv = tapn_low * 1e3
  let tapn_high_mv = tapn_high * 1e3
  let tapp_low_mv = tapp_low * 1e3
  let tapp_high_mv = tapp_high * 1e3
  echo "tapn_low_{$label}_mv = $&tapn_low_mv" >> levels.txt
  echo "tapn_high_{$label}_mv = $&tapn_high_mv" >> levels.txt
  echo "tapp_low_{$label}_mv = $&tapp_low_mv" >> levels.txt
  echo "tapp_high_{$label}_mv = $&tapp_high_mv" >> levels.txt
  let margin_n_mv = min(margin_n_mv, min(tapn_high_mv - trip_n_mv, trip_n_mv - tapn_low_mv))
  let margin_p_mv = min(margin_p_mv, min(tapp_high_mv - trip_p_mv, trip_p_mv - tapp_low_mv))
  meas tran railn_mean avg railn from=$&from to=$&to > /dev/null
  meas tran railp_mean avg railp from=$&from to=$&to > /dev/null
  meas tran railn_min min railn from=$&from to=$&to > /dev/null
  meas tran railp_min min railp from=$&from to=$&to > /dev/null
  meas tran dropn_mean avg dropn from=$&from to=$&to > /dev/null
  meas tran dropp_mean avg dropp from=$&from to=$&to > /dev/null
  let dip_n_mv = max(dip_n_mv, (railn_mean - railn_min) * 1e3)
  let dip_p_mv = max(dip_p_mv, (railp_mean - railp_min) * 1e3)
  let drop_mv = max(drop_mv, max(dropn_mean, dropp_mean) * 1e3)
  let mean_n[index] = railn_mean
  let mean_p[index] = railp_mean
  let index = index + 1
end
let droop_n_mv = (maximum(mean_n) - minimum(mean_n)) * 1e3
let droop_p_mv = (maximum(mean_p) - minimum(mean_p)) * 1e3
echo "margin_n_mv = $&margin_n_mv" >> levels.txt
echo "margin_p_mv = $&margin_p_mv" >> levels.txt
echo "rail_n_dip_mv = $&dip_n_mv" >> levels.txt
echo "rail_p_dip_mv = $&dip_p_mv" >> levels.txt
echo "rail_n_droop_mv = $&droop_n_mv" >> levels.txt
echo "rail_p_droop_mv = $&droop_p_mv" >> levels.txt
echo "header_drop_mv = $&drop_mv" >> levels.txt

* edges at full resolution, slow signals on a 1 ns grid
wrdata edges.txt v(ckn) v(ckp) v(clk)
linearize v(ready) v(run) v(ovr) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata slow.txt v(ready) v(run) v(ovr) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
