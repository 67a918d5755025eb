* clock port loads of the routed ctrl, its root buffer and wire (flow bench,
* the larger of its slow and fast corners)
.subckt clock_load ckn ckp vss
cckn ckn vss 37.2f
cckp ckp vss 31.5f
.ends clock_load
