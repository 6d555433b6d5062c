# one corner a session, since two corners loaded together read hold 4 ps worse
read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $::env(SEQUENCER_NETLIST)
link_design throic_seq
read_spef $::env(SEQUENCER_SPEF)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
puts "setup_ns = [worst_slack -max]"
puts "hold_ns = [worst_slack -min]"

# the derate in effect, from the arrival at SH with and without it. Every delay on that path,
# the clock tree's included, is derated, so the ratio is the factor itself.
proc arrival_at_sh {delay} {
  set path [lindex [find_timing_paths -to [get_ports sh] -path_delay $delay] 0]
  return [sta::time_sta_ui [$path data_arrival_time]]
}
puts "late_derated_ns = [arrival_at_sh max]"
puts "early_derated_ns = [arrival_at_sh min]"
unset_timing_derate
puts "late_plain_ns = [arrival_at_sh max]"
puts "early_plain_ns = [arrival_at_sh min]"
