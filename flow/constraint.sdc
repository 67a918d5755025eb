current_design ctrl

# clocks
create_clock -name CKN -period 2.5 [get_ports CKN]
create_clock -name CKP -period 2.5 [get_ports CKP]
create_clock -name CLK -period 125 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# clock crossings
# The ring clocks free-run against CLK and each other. CLK reaches the ring
# domains only through a reset that is released again on the ring clock.
set_false_path -from [get_clocks CLK] -to [get_clocks {CKN CKP}]
set_false_path -from [get_clocks CKN] -to [get_clocks CKP]
set_false_path -from [get_clocks CKP] -to [get_clocks CKN]

# The only paths from a ring clock to CLK are the Gray words into the first
# synchroniser stage (sync_n1, sync_p1). A snapshot is off by at most one count
# only if the bits arrive within one ring period of each other, so each path
# is held to 2.5 ns without clock latency. No false path or clock group may
# cover these paths, since either would override the max delay.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks {CKN CKP}] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks {CKN CKP}] -to [get_clocks CLK]

# ports
set inputs  [get_ports {RST_N PD TRIM}]
set outputs [get_ports {CODE[*] OVR READY TRIM_BUSY TRIM_HI TRIMMED TRIM_ERR PWR_EN RUN}]

# a kit buffer stands in for the ring buffers' last stage on CKN and CKP
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK CKN CKP RST_N PD TRIM}]
set_load 0.010 $outputs

# RST_N, PD, TRIM, CODE, OVR, READY and the trim flags meet the host's logic
# on the same 8 MHz clock, and PWR_EN and RUN drive the header and the rings.
# A fifth of the period (25 ns) is left outside for the host's flip-flops and
# wiring, which still leaves ctrl most of the cycle.
set_input_delay  -clock CLK -max 25 $inputs
set_input_delay  -clock CLK -min 0  $inputs
set_output_delay -clock CLK -max 25 $outputs
set_output_delay -clock CLK -min 0  $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
