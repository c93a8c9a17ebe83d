# tockchar OpenSTA delay calculation for one cell arc at one (slew, load) point.
#
# OpenSTA 3.1 passes no script arguments to Tcl, so the inputs come by
# environment variable (all values in the library's own units, which become
# OpenSTA's command units because this is the first library read):
#   TOCKCHAR_LIBERTY      the Liberty file
#   TOCKCHAR_VERILOG      a one-instance netlist: port a -> instance u0 -> port y
#   TOCKCHAR_TOP          the module name in that netlist
#   TOCKCHAR_INSTANCE     the instance name (u0)
#   TOCKCHAR_FROM_PIN     the cell's input pin of the arc
#   TOCKCHAR_TO_PIN       the cell's output pin of the arc
#   TOCKCHAR_INPUT_SLEW   the transition set on input port a
#   TOCKCHAR_LOAD         the capacitance set on output port y
#
# Algorithm: read the library and the netlist, link, set the input transition
# on port a and the load on port y, then report_dcalc for the arc
# instance/FROM -> instance/TO. report_dcalc prints, for every timing arc of
# that pin pair, a header "A ^ -> Y v" (^ rise, v fall; the output edge is the
# one the library's timing_sense gives), the table axes it looked up
# ("input_net_transition = ...", "total_output_net_capacitance = ..."), and
# "Delay = ..." and "Slew = ..." lines. The C++ (src/check/sta_gate.cpp)
# parses those. The marker "tockchar: dcalc done" comes last, so a log without
# it is truncated.
#
# Run as: sta -no_init -no_splash -exit sta_dcalc.tcl

foreach name {TOCKCHAR_LIBERTY TOCKCHAR_VERILOG TOCKCHAR_TOP TOCKCHAR_INSTANCE
              TOCKCHAR_FROM_PIN TOCKCHAR_TO_PIN TOCKCHAR_INPUT_SLEW TOCKCHAR_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: tockchar sta_dcalc.tcl: $name is not set"
    exit 2
  }
}
read_liberty $::env(TOCKCHAR_LIBERTY)
read_verilog $::env(TOCKCHAR_VERILOG)
link_design $::env(TOCKCHAR_TOP)
set_input_transition $::env(TOCKCHAR_INPUT_SLEW) [get_ports a]
set_load $::env(TOCKCHAR_LOAD) [get_ports y]
set inst $::env(TOCKCHAR_INSTANCE)
report_dcalc -from [get_pins $inst/$::env(TOCKCHAR_FROM_PIN)] \
             -to [get_pins $inst/$::env(TOCKCHAR_TO_PIN)] -digits 8
puts "tockchar: dcalc done"
exit 0
