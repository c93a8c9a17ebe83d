# tockchar OpenSTA path gate: time one path through one instance of every
# combinational cell of a library (run_sta_path_gate leaves a cell with an ff
# group out of the chain; tcl/sta_counter.tcl times the flop).
#
# OpenSTA 3.1 passes no script arguments to Tcl, so the inputs come by
# environment variable (values in the library's own units, which become
# OpenSTA's command units because this is the only library read):
#   TOCKCHAR_LIBERTY      the Liberty file
#   TOCKCHAR_VERILOG      the chain netlist written by run_sta_path_gate
#   TOCKCHAR_TOP          its module name
#   TOCKCHAR_IN_PORT      the chain's input port
#   TOCKCHAR_OUT_PORT     the chain's output port
#   TOCKCHAR_STAGES       a Tcl list: instance, chained input pin, output pin,
#                         for every stage in chain order
#   TOCKCHAR_CASES        a Tcl list: side port, value (0 or 1), for every
#                         side input (empty when there is none)
#   TOCKCHAR_INPUT_SLEW   the transition set on the input port
#   TOCKCHAR_LOAD         the capacitance set on the output port
#
# Algorithm: read the library and the netlist and link. Hold every side port
# at its value with set_case_analysis. For every stage print
# "tockchar: edges <instance> <in> <out>" and report_edges from the chained
# input to the output: one line an edge ("^ -> v ..."), marked "disabled"
# when the held side inputs turn it off (none at all: the library has no arc
# there). Set the input transition and the load, then for a rising and a falling
# input print "tockchar: path rise|fall" and report_checks from the input
# port to the output port (unconstrained, with the input pins of each stage,
# their slews and loads). The marker "tockchar: sta_path done" comes last, so
# a log without it is truncated. src/check/sta_gate.cpp judges the log.
#
# Run as: sta -no_init -no_splash -exit sta_path.tcl

foreach name {TOCKCHAR_LIBERTY TOCKCHAR_VERILOG TOCKCHAR_TOP TOCKCHAR_IN_PORT TOCKCHAR_OUT_PORT
              TOCKCHAR_STAGES TOCKCHAR_INPUT_SLEW TOCKCHAR_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: tockchar sta_path.tcl: $name is not set"
    exit 2
  }
}
set cases {}
if {[info exists ::env(TOCKCHAR_CASES)]} {
  set cases $::env(TOCKCHAR_CASES)
}
read_liberty $::env(TOCKCHAR_LIBERTY)
read_verilog $::env(TOCKCHAR_VERILOG)
link_design $::env(TOCKCHAR_TOP)
foreach {port value} $cases {
  set_case_analysis $value [get_ports $port]
}
foreach {inst from to} $::env(TOCKCHAR_STAGES) {
  puts "tockchar: edges $inst $from $to"
  report_edges -from [get_pins $inst/$from] -to [get_pins $inst/$to]
}
set in_port [get_ports $::env(TOCKCHAR_IN_PORT)]
set out_port [get_ports $::env(TOCKCHAR_OUT_PORT)]
set_input_transition $::env(TOCKCHAR_INPUT_SLEW) $in_port
set_load $::env(TOCKCHAR_LOAD) $out_port
puts "tockchar: path rise"
report_checks -rise_from $in_port -to $out_port -unconstrained \
    -fields {input_pins slew cap} -digits 6
puts "tockchar: path fall"
report_checks -fall_from $in_port -to $out_port -unconstrained \
    -fields {input_pins slew cap} -digits 6
puts "tockchar: sta_path done"
exit 0
