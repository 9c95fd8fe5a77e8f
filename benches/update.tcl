#--------------------------------------------------------------------------------------------------
# update.tcl: phase updates with the symbol held
#--------------------------------------------------------------------------------------------------
set bench update
source [file join [file dirname [info script]] transient.tcl]

# ---- the worst single step, counted from the table ----
# A unit gate that joins VBN takes its charge from it, so of the one-code steps the one that turns
# on the most units at once disturbs VBN most. Every step of one code, up and down, is counted.
set table [file join $root rtl/rot_table.csv]
if {![file readable $table]} { fail "$table is missing: run `make rtl`" }
array set weights {}
foreach line [split [slurp $table] \n] {
    if {[regexp {^(\d+),\d+,(\d+),(\d+),[01],[01]$} $line -> p wa wb]} {
        set weights($p) [list $wa $wb]
    }
}
if {[array size weights] != 128} { fail "$table holds [array size weights] codes, not 128" }

proc units_on {from to} {
    lassign $::weights($from) a0 b0
    lassign $::weights($to) a1 b1
    return [expr {($a1 & ~$a0) + ($b1 & ~$b0)}]
}

set worst -1
set tied 0
for {set p 0} {$p < 128} {incr p} {
    foreach q [list [expr {($p + 1) % 128}] [expr {($p + 127) % 128}]] {
        set n [units_on $p $q]
        if {$n > $worst} {
            lassign [list $n $p $q 1] worst step_from step_to tied
        } elseif {$n == $worst} {
            incr tied
        }
    }
}

# ---- the two runs ----
# Release at 4 ns with the first code, symbol (1,1) held; the code moves on the falling edge at
# 10 ns. The decoder takes a code on every fourth edge from the first after release (4.5, 8.5,
# 12.5 ns) and shows it four edges later, at 16.5 ns; measure.settle finds that edge from the
# weight lines.
set release 4.0
set change  10.0
set stop    146.0
# A 50 ps limit on the time step reads the same settling as 10 ps, in three quarters of the time.
set step    50p
set symbol  {"vidata i_data_src 0 {vddd}" "vqdata q_data_src 0 {vddd}"}
# With the symbol and the code held, no decoder output moves after the edge that shows the new
# weights: the clock stops after the next edge, at 20.5 ns (17 rises from 4.5 ns), and the rest of
# the run has no switching to follow.
set pulses  17
set runs [dict create full {16 112} step [list $step_from $step_to]]
dict for {name codes} $runs {
    lassign $codes from to
    setting $name [stepped $from $to $change] $symbol $release $stop $step $from 0 0 $pulses
}

puts [format "step_from = %d" $step_from]
puts [format "step_to = %d" $step_to]
puts [format "step_units_on = %d" $worst]
puts [format "steps_as_bad = %d" $tied]
puts [format "full_units_on = %d" [units_on 16 112]]

# ---- settling ----
set settle 0.0
dict for {name codes} $runs {
    simulate $name
    set figures [measured settle [file join $dir $name tx.raw]]
    foreach key {change_ns settle_ns vbn_dip_mv min_magnitude_pct cm_rise_mv cm_fall_mv} {
        if {![dict exists $figures $key]} { fail "measure.settle printed no $key for $name" }
        puts "${name}_$key = [dict get $figures $key]"
    }
    set settle [expr {max($settle, [dict get $figures settle_ns])}]
}
puts [format "settle_ns = %.3f" $settle]
