#--------------------------------------------------------------------------------------------------
# run_minutes.tcl: minutes of one core that each bench took
#--------------------------------------------------------------------------------------------------
# tclsh doc/run_minutes.tcl RUN_FOLDER...   (each build/signoff/NAME of a whole sign-off run)
#
# A run's minutes are from its command file (written as it starts) to its last log line. signoff
# runs one simulation a worker and one worker a core, so these are minutes of one core.

proc fail {message} {
    puts stderr "error: run_minutes: $message"
    exit 2
}

if {![llength $argv]} { fail "usage: tclsh doc/run_minutes.tcl RUN_FOLDER..." }

# the bench runs under FOLDER: spec/BENCH/RUN, and faults/NAME/run/spec/BENCH/RUN for the faults
proc runs {folder} {
    set found {}
    foreach spec [concat [glob -nocomplain -directory $folder -types d spec] \
                         [glob -nocomplain -directory $folder -types d faults/*/run/spec]] {
        foreach run [glob -nocomplain -directory $spec -types d */*] {
            if {[llength [glob -nocomplain -directory $run *.log.cmd]]} { lappend found $run }
        }
    }
    return $found
}

proc minutes {run} {
    set starts {}
    set ends {}
    foreach cmd [glob -directory $run *.log.cmd] {
        lappend starts [file mtime $cmd]
        set log [file rootname $cmd]
        if {![file exists $log]} { fail "$run has [file tail $cmd] but no [file tail $log]" }
        lappend ends [file mtime $log]
    }
    set spent [expr {[tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]}]
    if {$spent < 0} { fail "$run ends before it starts" }
    return [expr {$spent / 60.0}]
}

# ---- bench, corner and sample of each run ----
array set total {}
array set count {}
array set longest {}
foreach folder $argv {
    if {![file isdirectory $folder]} { fail "$folder is no folder" }
    set config [file tail [file normalize $folder]]
    set found [runs $folder]
    if {![llength $found]} { fail "$folder holds no run" }
    foreach run $found {
        set parts [file split [string range $run [string length $folder] end]]
        # spec/BENCH/RUN, or faults/NAME/run/spec/BENCH/RUN
        set bench [lindex $parts end-1]
        if {[lindex $parts 1] eq "faults"} { set bench "$bench ([lindex $parts 2])" }
        set key [list $config $bench]
        set m [minutes $run]
        set total($key) [expr {[info exists total($key)] ? $total($key) + $m : $m}]
        incr count($key)
        if {![info exists longest($key)] || $m > $longest($key)} { set longest($key) $m }
    }
}

# ---- the table ----
set rows {}
foreach key [array names total] { lappend rows [list $key $total($key)] }
puts [format "%-10s %-28s %6s %10s %12s" configuration bench runs minutes "longest run"]
set sum 0.0
foreach row [lsort -real -decreasing -index 1 $rows] {
    lassign $row key spent
    lassign $key config bench
    puts [format "%-10s %-28s %6d %10.1f %12.1f" $config $bench $count($key) $spent $longest($key)]
    set sum [expr {$sum + $spent}]
}
puts [format "%-10s %-28s %6s %10.1f" all "" "" $sum]
