#--------------------------------------------------------------------------------------------------
# flow.tcl: the decoder through the kit's OpenROAD flow
#--------------------------------------------------------------------------------------------------
# tclsh flow/flow.tcl [RUN_FOLDER]      (from the project's root; default $SIGNOFF_DIR, else build/flow)

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc metric {file name} {
  set fd [open $file]
  set text [read $fd]
  close $fd
  if {![regexp "\"$name\": (\[-+0-9.eE\]+)" $text -> value]} {
    fail "no $name in $file"
  }
  return $value
}

foreach var {FLOW_HOME PDK_ROOT PYTHON_EXE} {
  if {![info exists ::env($var)]} { fail "$var is not set" }
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc > 0} {
  set run [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
  set run $::env(SIGNOFF_DIR)
} else {
  set run build/flow
}
set run [file normalize $run]

# ---- stock flow, from nothing ----
# Yosys' abc hangs under a long TMPDIR.
set ::env(TMPDIR) /tmp
foreach folder {logs objects reports results drc} { file delete -force [file join $run $folder] }
file mkdir $run
cd $run
if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk >& flow.log}]} {
  set fd [open flow.log]
  set last [lindex [split [string trim [read $fd]] \n] end]
  close $fd
  fail "the flow stopped ([file join $run flow.log]): $last"
}
set logs    logs/ihp-sg13g2/rot_decoder/base
set results results/ihp-sg13g2/rot_decoder/base
foreach file [list $logs/6_report.json $logs/5_2_route.json $results/6_final.gds] {
  if {![file exists $file]} { fail "the flow left no [file join $run $file]" }
}

# ---- slack and routing ----
# 6_report.json holds the final report's metrics: worst slack over the slow and fast corners, after
# extraction, with the SDC's derates.
set setup   [metric $logs/6_report.json finish__timing__setup__ws]
set hold    [metric $logs/6_report.json finish__timing__hold__ws]
set cells   [metric $logs/6_report.json finish__design__instance__count__stdcell]
set area    [metric $logs/6_report.json finish__design__instance__area__stdcell]
set routed  [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antenna [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]

# ---- KLayout DRC ----
# Density is judged on the chip after fill, not on a block. The deck in four parts at once: the DRC
# runs at the end of the sign-off, while its last other runs are finishing (0 violations as with one
# part).
set deck $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
set failed [catch {exec $::env(PYTHON_EXE) $deck --path=$results/6_final.gds --topcell=rot_decoder \
                     --run_dir=drc --mp=4 --density_thr=1 --no_density >& drc.log}]
set rdb drc/6_final_rot_decoder_full.lyrdb
if {![file exists $rdb]} { fail "KLayout's DRC wrote no [file join $run $rdb] ([file join $run drc.log])" }
set fd [open $rdb]
set violations [regexp -all {<item>} [read $fd]]
close $fd
if {$failed && $violations == 0} { fail "KLayout's DRC failed with no violation listed ([file join $run drc.log])" }

# ---- figures ----
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "drc_violations = $violations"
puts "route_violations = $routed"
puts "antenna_nets = $antenna"
puts "cells = $cells"
puts [format "area_um2 = %.0f" $area]
