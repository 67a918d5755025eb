current_design ctrl

# clocks
create_clock -name CKN -period 2.5 [get_ports CKN]
create_clock -name CKP -period 2.5 [get_ports CKP]
create_clock -name CLK -period 125 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The ring clocks free-run against CLK and each other. Every crossing goes
# through a Gray word into two CLK flip-flops, or through a reset that is
# released again on the receiving clock.
set_clock_groups -asynchronous -group CLK -group CKN -group CKP

# ports
set inputs  [get_ports {RST_N PD}]
set outputs [get_ports {CODE[*] OVR READY PWR_EN RUN}]

# a kit buffer stands in for the ring buffers' last stage on CKN and CKP
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK CKN CKP RST_N PD}]
set_load 0.010 $outputs

# RST_N, PD, CODE, OVR and READY meet the host's logic on the same 8 MHz
# clock, and PWR_EN and RUN drive the header and the rings. A fifth of the
# period (25 ns) is left outside for the host's flip-flops and wiring, which
# still leaves ctrl most of the cycle.
set_input_delay  -clock CLK -max 25 $inputs
set_input_delay  -clock CLK -min 0  $inputs
set_output_delay -clock CLK -max 25 $outputs
set_output_delay -clock CLK -min 0  $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
