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
