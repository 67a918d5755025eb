* clock port loads of the routed ctrl, its root buffer and wire (flow bench,
* the larger of its slow and fast corners)
.subckt clock_load ckn ckp vss
cckn ckn vss 33.2f
cckp ckp vss 27.6f
.ends clock_load
