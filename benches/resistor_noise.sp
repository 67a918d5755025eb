Ludix kit resistors in .noise against 4kTR
* rppd as in the gate nets and rhigh as in the degeneration, each alone into
* a capacitor, then each as a divider that carries the current of the gate
* nets, where flicker noise can add

vin1 in1 0 dc 0 ac 1
xr1 in1 out1 0 rppd w=0.5u l=230.8u
xc1 out1 0 cap_cmim w=5u l=5u

vin2 in2 0 dc 0 ac 1
xr2 in2 out2 0 rhigh w=0.5u l=73.53u
xc2 out2 0 cap_cmim w=5u l=5u

vin3 in3 0 dc 0.6 ac 1
xr3a in3 out3 0 rppd w=0.5u l=230.8u
xr3b out3 0 0 rppd w=0.5u l=230.8u
xc3 out3 0 cap_cmim w=5u l=5u

vin4 in4 0 dc 0.6 ac 1
xr4a in4 out4 0 rhigh w=0.5u l=73.53u
xr4b out4 0 0 rhigh w=0.5u l=73.53u
xc4 out4 0 cap_cmim w=5u l=5u

* the same bodies across 1 V, for R
vdc1 dc1 0 1
xq1 dc1 0 0 rppd w=0.5u l=230.8u
vdc2 dc2 0 1
xq2 dc2 0 0 rhigh w=0.5u l=73.53u

.control
set num_threads=1
* signoff sets klu, which aborts .noise
option sparse

op
let r_rppd = -1 / i(vdc1)
let r_rhigh = -1 / i(vdc2)
let rppd_kohm = r_rppd / 1e3
let rhigh_kohm = r_rhigh / 1e3
echo "rppd_kohm = $&rppd_kohm"
echo "rhigh_kohm = $&rhigh_kohm"

* noise density against 4kTR at 100 Hz and 100 kHz, decade points 0 and 3,
* with kT at 27 C, so the deck is run at tt alone
foreach case 1 2 3 4
  noise v(out$case) vin$case dec 1 100 100k
  setplot previous
  let density = onoise_spectrum^2
  let kt4 = 4 * 1.380649e-23 * (27 + 273.15)
  if $case = 1
    let expected = kt4 * op1.r_rppd
    set label = rppd
  end
  if $case = 2
    let expected = kt4 * op1.r_rhigh
    set label = rhigh
  end
  if $case = 3
    let expected = kt4 * op1.r_rppd / 2
    set label = rppd_divider
  end
  if $case = 4
    let expected = kt4 * op1.r_rhigh / 2
    set label = rhigh_divider
  end
  let ratio_low = density[0] / expected
  let ratio_high = density[3] / expected
  echo "{$label}_ratio_100hz = $&ratio_low"
  echo "{$label}_ratio_100khz = $&ratio_high"
end
.endc
.end
