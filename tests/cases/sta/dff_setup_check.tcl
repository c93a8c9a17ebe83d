# tockchar test: OpenSTA's setup and hold checks of one flip-flop, to read the
# library setup (hold) time it looks up in the flip-flop's constraint tables.
#
# OpenSTA passes no script arguments to Tcl, so the files come by environment:
#   TOCKCHAR_LIBERTY  the library (a cell tc_dff with pins CLK, D, Q)
#   TOCKCHAR_NETLIST  tests/cases/sta/dff_setup_check.v
#   TOCKCHAR_SDC      the constraints: the clock on clk, the input delay and
#                     the slews of clk and d (set_input_transition)
#
# Prints, for each D edge, the setup path and the hold path that end at u0/D,
# each after a "tockchar: <max|min> <rise|fall>" line, then the marker
# "tockchar: dff_setup_check done" (a log without it is truncated).
#
# Run as: sta -no_init -no_splash -exit dff_setup_check.tcl

foreach v {TOCKCHAR_LIBERTY TOCKCHAR_NETLIST TOCKCHAR_SDC} {
  if {![info exists ::env($v)] || $::env($v) eq ""} {
    puts "Error: tockchar dff_setup_check.tcl: $v is not set"
    exit 2
  }
}
read_liberty $::env(TOCKCHAR_LIBERTY)
read_verilog $::env(TOCKCHAR_NETLIST)
link_design tockchar_dff_check
read_sdc $::env(TOCKCHAR_SDC)
foreach delay {max min} {
  foreach edge {rise fall} {
    puts "tockchar: $delay $edge"
    report_checks -path_delay $delay -${edge}_to [get_pins u0/D] -format full_clock_expanded -fields {slew} -digits 7
  }
}
puts "tockchar: dff_setup_check done"
exit 0
