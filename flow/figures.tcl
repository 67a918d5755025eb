# one corner a session, as sign-off times it
read_liberty $env(CTRL_LIBERTY)
read_db $env(CTRL_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $env(CTRL_SDC_FILE)
read_spef $env(CTRL_RESULTS)/6_final.spef

puts "figure setup_slack_ns [sta::worst_slack -max]"
puts "figure hold_slack_ns [sta::worst_slack -min]"

foreach port {CKN CKP CLK} {
  set net [get_nets $port]
  puts "figure [string tolower $port]_load_f [$net capacitance [sta::cmd_scene] max]"
}

# Gray words into the first synchroniser stage, under their max delay
set gray [find_timing_paths -from [get_clocks {CKN CKP}] -to [get_clocks CLK] \
  -path_delay max -group_path_count 100 -endpoint_path_count 1]
puts "figure gray_paths [llength $gray]"
if {[llength $gray] > 0} {
  puts "figure gray_slack_ns [sta::format_time [[lindex $gray 0] slack] 4]"
}
report_checks -path_delay max -from [get_clocks {CKN CKP}] -to [get_clocks CLK] \
  -format end -group_path_count 100 -endpoint_path_count 1
report_checks -path_delay max -from [get_clocks {CKN CKP}] -to [get_clocks CLK]

# area
set die [ord::get_die_area]
puts "figure cell_area_um2 [expr {[rsz::design_area] * 1e12}]"
puts "figure die_area_um2 [expr {([lindex $die 2] - [lindex $die 0]) * ([lindex $die 3] - [lindex $die 1])}]"
