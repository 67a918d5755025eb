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
