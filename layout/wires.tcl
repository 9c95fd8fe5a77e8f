#--------------------------------------------------------------------------------------------------
# wires.tcl: capacitance of the macro's joining wires
#--------------------------------------------------------------------------------------------------
# usage: tclsh layout/wires.tcl [-noextract] DIR CELL
#
# The benches simulate each leaf from its own extraction; what the macro adds is the wiring that
# joins them. Magic extracts the whole macro DIR/CELL.mag flat and each leaf that spice/CELL.sp
# places flat on its own, with extract.tcl's settings (capacitance, no resistance), into DIR/wires.
# For each joining net (the subcircuit's ports and inner nets, supplies aside):
#   wire total  = the flat macro's capacitance on the net (to everything)
#                 less each leaf's own on the port that the net joins, summed over its instances
#   cc_A_B      = between two joining nets: the flat macro's less the leaves' own between the ports
#                 that A and B join (a leaf's netlist already holds that); written at 0.05 fF and more
#   cw_NET      = the wire total less the couplings written for the net: to VSS, the substrate, the
#                 other supplies and the leaves' inner nodes
# A figure below zero by up to 0.5 fF is written as zero with a note; beyond, it is an error: the
# subtraction no longer holds (a wire drawn over a leaf shields it). The script prints
# `wire_cap NET = x fF` (to ground) for each net and writes DIR/CELL.wires.sp. -noextract reads the
# netlists an earlier run left in DIR/wires. Anything missing or unread exits 1.

proc fail {msg} {puts stderr "wires: $msg"; exit 1}

set extract 1
if {[lindex $argv 0] eq "-noextract"} {set extract 0; set argv [lrange $argv 1 end]}
if {[llength $argv] != 2} {fail "usage: tclsh layout/wires.tcl \[-noextract\] DIR CELL"}
lassign $argv dir cell
set root [file normalize [file join [file dirname [info script]] ..]]
set dir  [file normalize $dir]
set thr  0.05    ;# fF: the least coupling written apart
set tol  0.5     ;# fF: the most negative figure taken as zero

# ---- the schematics: the macro's instances and each leaf's port order ----
proc readsub {file name} {
    if {![file readable $file]} {fail "$file is missing (make netlist, make layout)"}
    set fh [open $file]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set in 0
    set body {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> ports]} {set in 1; set body [list $ports]; continue}
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} {return $body}
        if {[regexp {^[Xx]} $line]} {lappend body [regexp -all -inline {\S+} $line]}
    }
    fail "$file has no .subckt $name"
}
set sch [readsub [file join $root spice $cell.sp] $cell]
set ports [lindex $sch 0]
set insts [lrange $sch 1 end]
set nets {}
foreach c $insts {foreach t [lrange $c 1 end-1] {if {$t ni {VDDA VDDD VSS} && $t ni $nets} {lappend nets $t}}}
foreach t $ports {if {$t ni {VDDA VDDD VSS} && $t ni $nets} {lappend nets $t}}
set order {}
foreach n {OIP OIM OQP OQM VBN VBSF BBIP BBIM BBQP BBQM IREF NA NB} {if {$n in $nets} {lappend order $n}}
foreach n $nets {if {$n ni $order} {lappend order $n}}
set leaves {}
foreach c $insts {
    set l [lindex $c end]
    if {$l in $leaves} continue
    lappend leaves $l
    set f [file join $root spice $l.sp]
    if {![file readable $f]} {set f [file join $root build netlist $l.spice]}
    set lports($l) [lindex [readsub $f $l] 0]
    if {[llength $lports($l)] != [llength $c] - 2} {fail "[lindex $c 0] has [expr {[llength $c]-2}] nodes, $l [llength $lports($l)] ports"}
}

# ---- Magic: the macro and each leaf, flat ----
if {$extract} {
    if {![file readable $dir/$cell.mag]} {fail "$dir/$cell.mag is missing (make layout)"}
    if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {fail "no ihp-sg13g2 Magic set-up under PDK_ROOT"}
    file delete -force $dir/wires
    file mkdir $dir/wires
    set search [list $dir]
    foreach d [glob -nocomplain -type d [file join [file dirname $dir] *]] {if {$d ne $dir} {lappend search $d}}
    lappend search [file dirname $dir]
    set ms [open $dir/wires/wires_magic.tcl w]
    puts $ms "crashbackups stop\ndrc off\npath search [list [join $search :]]"
    foreach c [concat [list $cell] $leaves] {
        puts $ms "load $c\nselect top cell\nflatten flat_$c\nload flat_$c\nselect top cell\nexpand
extract do local\next2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0
extract no resistance\nextract do aliases\nextract all\next2spice -o $c.flat.spice"
    }
    puts $ms "quit -noprompt"
    close $ms
    cd $dir/wires
    catch {exec magic -dnull -noconsole -rcfile $rc wires_magic.tcl < /dev/null >& wires.log}
}

# ---- Magic's netlists: ports and capacitors ----
proc value {text where} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?$} $text -> num suf]} {fail "$where: unread value '$text'"}
    return [expr {$num * [dict get {"" 1e15 a 1e-3 f 1 p 1e3 n 1e6 u 1e9 m 1e12 k 1e18 meg 1e21 g 1e24 t 1e27} [string tolower $suf]]}]
}
# a netlist's capacitors {a b fF} and the nets it names
proc readnet {c} {
    global dir
    set f $dir/wires/$c.flat.spice
    if {![file readable $f] || [file size $f] == 0} {fail "$f is missing (Magic: $dir/wires/wires.log)"}
    set fh [open $f]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set caps {}
    set known {}
    set sub 0
    set n 0
    foreach line [split $text "\n"] {
        incr n
        regsub {\s+\$.*$} [string trim $line] "" line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $w 0]]} {incr sub; foreach t [lrange $w 2 end] {dict set known $t 1}; continue}
        if {[regexp -nocase {^\.ends$} $line]} continue
        if {[regexp -nocase {^C} $line] && [llength $w] == 4} {
            lassign $w - a b v
            lappend caps [list $a $b [value $v "$f line $n"]]
            dict set known $a 1; dict set known $b 1
        } elseif {[regexp -nocase {^[XRMD]\S*$} [lindex $w 0]] && [llength $w] >= 4} {
            foreach t [lrange $w 1 end] {if {[string first = $t] < 0} {dict set known $t 1}}
        } else {
            fail "$f line $n: unparsed line '$line'"
        }
    }
    if {$sub != 1} {fail "$f: $sub subcircuits, one expected"}
    return [list $caps $known]
}

# ---- the sums, in fF ----
foreach n $order {set tot($n) 0.0}
proc addcap {a b v sign} {
    global tot cc order
    if {$a eq $b} return
    set ia [expr {$a in $order}]
    set ib [expr {$b in $order}]
    if {$ia} {set tot($a) [expr {$tot($a) + $sign*$v}]}
    if {$ib} {set tot($b) [expr {$tot($b) + $sign*$v}]}
    if {$ia && $ib} {
        set k [lsort [list $a $b]]
        if {![info exists cc($k)]} {set cc($k) 0.0}
        set cc($k) [expr {$cc($k) + $sign*$v}]
    }
}
lassign [readnet $cell] caps known
foreach n $order {if {![dict exists $known $n]} {fail "net $n is not in the macro's flat netlist ($dir/wires/$cell.flat.spice)"}}
foreach c $caps {addcap {*}$c 1}
foreach l $leaves {set leafnet($l) [readnet $l]}
# each instance: its leaf's capacitors, the ports renamed to the nets they join (an inner node
# keeps a name of its own)
foreach c $insts {
    set l [lindex $c end]
    lassign $leafnet($l) lcaps lknown
    set map [dict create]
    foreach p $lports($l) t [lrange $c 1 end-1] {
        if {$t ni $order} continue
        if {![dict exists $lknown $p]} {fail "port $p is not in $l's flat netlist ($dir/wires/$l.flat.spice)"}
        dict set map $p $t
    }
    foreach lc $lcaps {
        lassign $lc a b v
        set a [expr {[dict exists $map $a] ? [dict get $map $a] : "[lindex $c 0]/$a"}]
        set b [expr {[dict exists $map $b] ? [dict get $map $b] : "[lindex $c 0]/$b"}]
        addcap $a $b $v -1
    }
}

# ---- to ground and between nets ----
set notes {}
set bad {}
proc zero {what v} {
    global tol notes bad
    if {$v >= 0} {return $v}
    if {$v < -$tol} {lappend bad [format "%s %.2f fF" $what $v]; return $v}
    lappend notes [format "%s %.2f fF taken as zero" $what $v]
    return 0.0
}
set ccw {}
foreach k [lsort [array names cc]] {
    if {$cc($k) < -$thr} {zero "coupling [join $k -]" $cc($k)}
    if {$cc($k) < $thr} continue
    lappend ccw [list {*}$k $cc($k)]
}
foreach n $order {set gnd($n) $tot($n)}
foreach c $ccw {
    lassign $c a b v
    set gnd($a) [expr {$gnd($a) - $v}]
    set gnd($b) [expr {$gnd($b) - $v}]
}
foreach n $order {set gnd($n) [zero "$n to ground" $gnd($n)]}
foreach s $notes {puts "wires: note: $s"}
if {[llength $bad]} {fail "below zero beyond -$tol fF (the flat macro holds less than its leaves): [join $bad {, }]"}

# ---- write ----
set out [open $dir/$cell.wires.sp w]
puts $out "* $cell.wires.sp: generated by layout/wires.tcl from $cell.mag, do not edit"
puts $out "* The joining nets' capacitance: Magic's flat extraction of the macro (capacitance only, no"
puts $out "* resistance, the settings of layout/extract.tcl) less each leaf's own flat extraction on the"
puts $out "* ports that the net joins. cc_A_B: between two joining nets, the flat macro's less the"
puts $out "* leaves' own, [format %.2f $thr] fF and more; cw_NET: the rest, to ground."
foreach n $order {puts $out [format "cw_%s %s VSS %.3ff" $n $n $gnd($n)]}
foreach c $ccw {puts $out [format "cc_%s_%s %s %s %.3ff" [lindex $c 0] [lindex $c 1] {*}$c]}
close $out
foreach n $order {
    set all $gnd($n)
    foreach c $ccw {if {$n in [lrange $c 0 1]} {set all [expr {$all + [lindex $c 2]}]}}
    puts [format "wire_cap %s = %.2f fF (%.2f fF with its couplings)" $n $gnd($n) $all]
}
puts "wires: $cell.wires.sp: [llength $order] capacitors to ground, [llength $ccw] between nets"
