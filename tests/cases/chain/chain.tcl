# Per-stage delay and output slew of the five-stage chain, for both edges of every stage.
# The library is named by the environment variable CHAIN_LIBERTY.

if {![info exists ::env(CHAIN_LIBERTY)]} {
  puts "error: CHAIN_LIBERTY names no library"
  exit 1
}

read_liberty $::env(CHAIN_LIBERTY)
read_verilog [file join [file dirname [info script]] chain.v]
link_design chain
set_units -time ns -capacitance pF

# DRIVE AND LOAD
set input_slew 0.1
set output_load 0.005
set_input_transition $input_slew [get_ports in]
set_load $output_load [get_ports out]
puts [format "chain input_slew %.6f output_load %.6f" $input_slew $output_load]

# STAGES
# Arrivals are read before any report, so the search is run first. OpenSTA 3.1.0
# crashes on an arrival property otherwise.
sta::find_timing_cmd 1

# Every stage inverts, so its output edge follows the opposite edge at its input.
set stages {s1/A s2/A s3/A s4/B s5/A}
set number 0
foreach from $stages {
  incr number
  set instance [file dirname $from]
  set to $instance/Y
  set cell [get_property [get_cells $instance] ref_name]
  foreach edge {rise fall} input_edge {fall rise} {
    set start [get_property [get_pins $from] arrival_max_$input_edge]
    set end [get_property [get_pins $to] arrival_max_$edge]
    set slew [get_property [get_pins $to] slew_max_$edge]
    puts [format "stage %d %s %s %s delay %.6f slew %.6f" $number $from $cell $edge [expr {$end - $start}] $slew]
  }
}
