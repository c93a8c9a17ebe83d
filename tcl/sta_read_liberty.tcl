# tockchar OpenSTA gate: read one Liberty file and exit.
#
# OpenSTA 3.1 passes no script arguments to Tcl, so the file comes by
# environment variable:
#   TOCKCHAR_LIBERTY   the Liberty file to read
#
# Algorithm: read_liberty prints any "Warning NNNN:" or "Error:" lines itself;
# an Error stops the script (non-zero exit) before the marker. The marker line
# "tockchar: read_liberty done" is printed only after read_liberty returned,
# so the C++ judge (src/check/sta_gate.cpp) treats a log without it as
# truncated, never as a pass.
#
# Run as: sta -no_init -no_splash -exit sta_read_liberty.tcl

if {![info exists ::env(TOCKCHAR_LIBERTY)] || $::env(TOCKCHAR_LIBERTY) eq ""} {
  puts "Error: tockchar sta_read_liberty.tcl: TOCKCHAR_LIBERTY is not set"
  exit 2
}
read_liberty $::env(TOCKCHAR_LIBERTY)
puts "tockchar: read_liberty done"
exit 0
