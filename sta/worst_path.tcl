# Worst setup path of the mapped counter, and its worst path from register to register.
# The environment names the inputs.
foreach name {COUNTER_LIBERTY COUNTER_NETLIST COUNTER_SDC} {
  if {![info exists ::env($name)]} {
    puts "error: $name names no file"
    exit 1
  }
}

read_liberty $::env(COUNTER_LIBERTY)
read_verilog $::env(COUNTER_NETLIST)
link_design counter
set_units -time ns -capacitance pF
read_sdc $::env(COUNTER_SDC)

# REPORTS
puts "counter paths, sta/worst_path.tcl on OpenSTA [sta::version]"
set fields {slew cap input_pins fanout}
puts "path worst"
report_checks -path_delay max -fields $fields -digits 4 -format full_clock_expanded
puts "path register_to_register"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -fields $fields -digits 4 -format full_clock_expanded
