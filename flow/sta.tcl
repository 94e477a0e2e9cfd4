read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# UNTIMED PATHS
# check_setup returns 1 when every check passes.
if {![check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
  puts stderr "sta: check_setup found untimed paths"
  exit 1
}

report_checks -path_delay min_max -group_path_count 1

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
