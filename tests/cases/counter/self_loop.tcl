# The path from _67_ back to its own D, in the form of sta/worst_path.tcl, kept as self_loop_tt.txt
foreach name {COUNTER_LIBERTY COUNTER_NETLIST COUNTER_SDC} {
  if {![info exists ::env($name)]} { puts "error: $name names no file"; exit 1 }
}
read_liberty $::env(COUNTER_LIBERTY)
read_verilog $::env(COUNTER_NETLIST)
link_design counter
set_units -time ns -capacitance pF
read_sdc $::env(COUNTER_SDC)
puts "counter paths, tests/cases/counter/self_loop.tcl on OpenSTA [sta::version]"
set fields {slew cap input_pins fanout}
foreach {name args} {
  self_loop {-from [get_pins _67_/CLK] -to [get_pins _67_/D]}
} {
  puts "path $name"
  eval report_checks -path_delay max -fields \$fields -digits 4 -format full_clock_expanded $args
}
