# Worst setup and hold slack of the routed sequencer at one Liberty corner

read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design amux_sequencer

set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

# An empty timing graph gives an infinite slack, which must not pass.
foreach {name type} {setup_slack max hold_slack min} {
  set slack [worst_slack -$type]
  if { abs($slack) > 1e6 } {
    puts "no constrained $type path"
    exit 1
  }
  puts [format "%s = %.3f" $name $slack]
}
