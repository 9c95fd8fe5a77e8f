#--------------------------------------------------------------------------------------------------
# bench.tcl: what the command benches share
#--------------------------------------------------------------------------------------------------
# A bench sets ::bench to its name before it sources this file, and may define ::on_fail.

proc fail {message} {
    if {[llength [info procs ::on_fail]]} { ::on_fail }
    puts stderr "error: $::bench: $message"
    exit 2
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (run me through signoff, or set it by hand)"
    }
    return $::env($name)
}

proc slurp {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    if {[catch {open $path w} channel]} { fail "cannot write $path" }
    puts -nonewline $channel $text
    close $channel
}

# The first line of an ngspice log that voids its run, or "": an error, a step that would not
# converge, an aborted analysis, or "Transient op started" (every operating point fallback failed, and
# the run would start from a transient that leaves latches where they fell).
proc ngspice_fault {log} {
    set bad {(?im)^\s*(error|fatal)\y.*$|timestep too small|simulation\(s\) aborted|already run|transient op started}
    if {[regexp $bad $log hit]} { return [string trim $hit] }
    return ""
}
