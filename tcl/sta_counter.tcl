# tockchar OpenSTA counter gate: time a Yosys-mapped sequential design (the
# 4-bit counter) on a library with a flop cell, under an SDC the gate wrote.
#
# OpenSTA 3.1 passes no script arguments to Tcl, so the inputs come by
# environment variable:
#   TOCKCHAR_LIBERTY   the Liberty file
#   TOCKCHAR_VERILOG   the mapped netlist written by run_yosys_counter_gate
#   TOCKCHAR_TOP       its module name
#   TOCKCHAR_SDC       the SDC written by run_sta_counter_gate (the clock, the
#                      input and output delays, the input transition, the load)
#   TOCKCHAR_CLOCK     the clock's name in that SDC
#
# Algorithm: read the library and the netlist, link, read the SDC. Then print
# back what OpenSTA holds, each section after a "tockchar: ..." marker line:
#   units      report_units (the SDC's numbers are in these units);
#   clocks     report_clock_properties (the period to 2 decimals), then
#              "tockchar: period <clock> <period>" from get_property (6 decimals);
#   setup      report_checks -path_delay max to every register data pin;
#   hold       report_checks -path_delay min to every register data pin;
#   input <p>  for every input port that is not a clock, report_checks
#              -path_delay max from it (its "input external delay" row and
#              the port row's slew print the SDC's values back);
#   output     report_checks -path_delay max to the output ports (its
#              "output external delay" row).
# Path reports carry the slew column and 6 decimals. The marker
# "tockchar: sta_counter done" comes last, so a log without it is truncated.
# src/check/sta_gate.cpp (judge_sta_counter_log) judges the log.
#
# Run as: sta -no_init -no_splash -exit sta_counter.tcl

foreach name {TOCKCHAR_LIBERTY TOCKCHAR_VERILOG TOCKCHAR_TOP TOCKCHAR_SDC TOCKCHAR_CLOCK} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: tockchar sta_counter.tcl: $name is not set"
    exit 2
  }
}
read_liberty $::env(TOCKCHAR_LIBERTY)
read_verilog $::env(TOCKCHAR_VERILOG)
link_design $::env(TOCKCHAR_TOP)
read_sdc $::env(TOCKCHAR_SDC)
set clock [get_clocks $::env(TOCKCHAR_CLOCK)]
puts "tockchar: units"
report_units
puts "tockchar: clocks"
report_clock_properties
set_cmd_units -digits 6
puts "tockchar: period [get_full_name $clock] [get_property $clock period]"
puts "tockchar: setup"
report_checks -path_delay max -to [all_registers -data_pins] -fields {slew input_pins} -digits 6
puts "tockchar: hold"
report_checks -path_delay min -to [all_registers -data_pins] -fields {slew input_pins} -digits 6
foreach port [all_inputs -no_clocks] {
  puts "tockchar: input [get_full_name $port]"
  report_checks -from $port -path_delay max -fields {slew input_pins} -digits 6
}
puts "tockchar: output"
report_checks -to [all_outputs] -path_delay max -fields {slew input_pins} -digits 6
puts "tockchar: sta_counter done"
exit 0
