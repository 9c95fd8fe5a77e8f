#--------------------------------------------------------------------------------------------------
# loopgain.tcl: reading and judging a loop gain, and the tail fixture's point
#--------------------------------------------------------------------------------------------------
# Procedures on data only; a bench sources bench.tcl first, and each failure goes through its fail.

# ---- reading ----
# Columns of the wrdata file PATH: the first sweep column and each vector's values
proc read_columns {path vectors} {
    set name [file tail $path]
    if {![file exists $path]} { fail "ngspice wrote no $name" }
    set cols [expr {2 * $vectors}]
    set out {}
    foreach line [split [slurp $path] "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        if {[llength $w] != $cols} { fail "$name: a line of [llength $w] columns: $line" }
        foreach v $w {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || !(abs(double($v)) < Inf)} {
                fail "$name: not a finite number: $line"
            }
        }
        set row [list [lindex $w 0]]
        for {set c 1} {$c < $cols} {incr c 2} {
            if {[lindex $w [expr {$c - 1}]] != [lindex $w 0]} { fail "$name: the sweep columns differ: $line" }
            lappend row [lindex $w $c]
        }
        lappend out $row
    }
    if {[llength $out] < 40} { fail "$name holds [llength $out] points" }
    return $out
}

# ---- unity crossings ----
# Unity crossings from above of a loop gain's rows {f dB deg}, interpolated in log frequency, as
# {margin_deg f_hz} pairs
proc crossings {rows} {
    set pm {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] f0 m0 p0
        lassign [lindex $rows $k] f1 m1 p1
        if {!($f0 > 0 && $f1 > $f0)} { fail "the loop gain's frequencies do not rise from $f0 Hz to $f1 Hz" }
        if {$m0 > 0 && $m1 <= 0} {
            set a [expr {$m0 / ($m0 - $m1)}]
            set fu [expr {exp(log($f0) + $a * (log($f1) - log($f0)))}]
            lappend pm [list [expr {180.0 + $p0 + $a * ($p1 - $p0)}] $fu]
        }
    }
    return $pm
}

# The least margin of a loop gain's rows, as {margin_deg f_hz count}; WHAT names it in a failure
proc least_margin {rows what} {
    set pm [crossings $rows]
    if {[llength $pm] == 0} {
        fail "$what: |T| never falls through 1 between [lindex $rows 0 0] Hz and [lindex $rows end 0] Hz"
    }
    return [concat [lindex [lsort -real -index 0 $pm] 0] [llength $pm]]
}

# ---- tail fixture ----
# From the fixture's DC sweep, rows {sink VBSF TRK} from boost off (TRK near VDD) on: the sink where
# VBSF has made half its boost rise, the boost being full where TRK first reaches VSS, as
# {sink_a vbsf_v range_v}
proc half_rise {rows vdd} {
    lassign [lindex $rows 0] x0 v0 t0
    if {$t0 < $vdd - 0.05} {
        fail [format "the boost is on at the sweep's start (TRK %.3f V at %.1f uA)" $t0 [expr {$x0 * 1e6}]]
    }
    set full -1
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k 2] <= 0} { set full $k; break }
    }
    if {$full < 0} { fail "TRK never reaches VSS within the fixture's sweep (boost never full)" }
    lassign [lindex $rows [expr {$full - 1}]] xa va ta
    lassign [lindex $rows $full] xb vb tb
    set vfull [expr {$va + ($vb - $va) * $ta / ($ta - $tb)}]
    set range [expr {$vfull - $v0}]
    if {$range < 0.005} { fail [format "the boost raises VBSF by %.2f mV only" [expr {$range * 1e3}]] }

    # first rise through half
    set target [expr {$v0 + $range / 2}]
    for {set k 1} {$k <= $full} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] xa va
        lassign [lindex $rows $k] xb vb
        if {$va < $target && $vb >= $target} {
            return [list [expr {$xa + ($xb - $xa) * ($target - $va) / ($vb - $va)}] $target $range]
        }
    }
    fail "VBSF never crosses half its boost rise in the sweep"
}
