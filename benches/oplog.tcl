#--------------------------------------------------------------------------------------------------
# oplog.tcl: fails a deck run that ngspice voided
#--------------------------------------------------------------------------------------------------
# usage: tclsh benches/oplog.tcl LOG      (a deck's post step: signoff writes the run's log to
#                                          $SIGNOFF_DIR/run.log)
# Exits 2 with the log's line where ngspice's operating point failed every fallback ("Transient op
# started") or the run is otherwise void; prints the one figure op_checked = 1 where the log is clean.
set bench oplog
source [file join [file dirname [info script]] bench.tcl]

if {$argc != 1} { fail "usage: tclsh benches/oplog.tcl LOG" }
set log [slurp [lindex $argv 0]]
if {[string trim $log] eq ""} { fail "[lindex $argv 0] is empty" }
set hit [ngspice_fault $log]
if {$hit ne ""} { fail "ngspice failed: $hit (see [lindex $argv 0])" }
puts "op_checked = 1"
