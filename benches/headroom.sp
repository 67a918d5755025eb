Ludix starving headroom: own overdrive of the starving and degenerated devices
.include ../ip/nring.sp
.include ../ip/pring.sp

* rail 40 mV low for the dips of buffer edges
vddr vddr 0 {vdd - 0.04}
vin vin 0 0.6
vrun run 0 0
xn vin run outn vddr 0 nring
xp vin run outp vddr 0 pring

* threshold replicas, sizes as in the rings, 50 mV across, bulk on source
vgf gf 0 0
vdf df 0 0.05
xfoot df gf 0 0 sg13_lv_nmos w=0.77u l=2.8u ng=1 ad=0.262p as=0.262p pd=2.22u ps=2.22u
vgh gh 0 0
vdh dh 0 -0.05
xhead dh gh 0 0 sg13_lv_pmos w=1.53u l=1.7u ng=1 ad=0.52p as=0.52p pd=3.74u ps=3.74u
vgq gq 0 0
vdq dq 0 -0.05
xpair dq gq 0 0 sg13_lv_pmos w=5.2u l=4.62u ng=1 ad=1.768p as=1.768p pd=11.08u ps=11.08u

.control
set num_threads=1

* threshold at 100 nA * W/L
dc vgf 0 1 1m
meas dc vt_foot find v(gf) when i(vdf)=-2.75e-8
set vt_foot = "$&vt_foot"
dc vgh 0 -1.2 -1m
meas dc vt_head find v(gh) when i(vdh)=9e-8
set vt_head = "$&vt_head"
dc vgq 0 -1.2 -1m
meas dc vt_pair find v(gq) when i(vdq)=1.1255e-7
set vt_pair = "$&vt_pair"

* overdrive over the input range, after the degeneration drop
dc vin 0.4 0.8 0.01
let feet_mv = 1000 * vecmin(v(xn.bn) - $vt_foot)
let heads_mv = 1000 * vecmin(v(vddr) - v(xp.bp) + $vt_head)
let npair1 = vecmin(v(xn.s1) - v(xn.vg1) + $vt_pair)
let npair2 = vecmin(v(xn.s2) - v(xn.vg2) + $vt_pair)
let ppair1 = vecmin(v(xp.s1) - v(xp.vg1) + $vt_pair)
let ppair2 = vecmin(v(xp.s2) - v(xp.vg2) + $vt_pair)
let npair_mv = 1000 * min(npair1, npair2)
let ppair_mv = 1000 * min(ppair1, ppair2)
let foot_margin_mv = min(feet_mv, npair_mv)
let head_margin_mv = min(heads_mv, ppair_mv)

* tails of the pairs, drain to source
let ntail_mv = 1000 * min(vecmin(v(vddr) - v(xn.s1)), vecmin(v(vddr) - v(xn.s2)))
let ptail_mv = 1000 * min(vecmin(v(vddr) - v(xp.s1)), vecmin(v(vddr) - v(xp.s2)))

echo "feet_margin_mv = $&feet_mv"
echo "nring_pair_margin_mv = $&npair_mv"
echo "heads_margin_mv = $&heads_mv"
echo "pring_pair_margin_mv = $&ppair_mv"
echo "nring_tail_vds_mv = $&ntail_mv"
echo "pring_tail_vds_mv = $&ptail_mv"
echo "foot_margin_mv = $&foot_margin_mv"
echo "head_margin_mv = $&head_margin_mv"
.endc
.end
