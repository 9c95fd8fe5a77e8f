#--------------------------------------------------------------------------------------------------
# wires.tcl: the joining wires' capacitance of a macro, for the benches of the level above
#--------------------------------------------------------------------------------------------------
# usage: tclsh layout/wires.tcl DIR CELL
#
# Magic extracts DIR/CELL.mag hierarchically, each leaf a subcell of its own, with capacitance and
# no resistance, and writes the netlist with the hierarchy kept: the top cell's subcircuit then
# holds only the top cell's own wiring, its nets named by the top cell's labels. This script writes
# DIR/CELL.wires.sp, plain capacitors on the nets that spice/CELL.sp's subcircuit joins:
#   cw_NET NET VSS C    the net's capacitance to ground (to VSS and to the substrate)
#   cc_A_B A B C        between two of these nets
# each of at least 0.05 fF. The top cell's capacitance to a leaf's inner node (a stub that reaches
# a port over its leaf) is counted to ground and reported. Anything missing or unread (a net of the
# list, Magic's netlist) stops the script with an error and exit 1.

proc fail {msg} {puts stderr "wires: $msg"; exit 1}

if {[llength $argv] != 2} {fail "usage: tclsh layout/wires.tcl DIR CELL"}
lassign $argv dir cell
set root [file normalize [file join [file dirname [info script]] ..]]
set dir  [file normalize $dir]
set sch  [file join $root spice $cell.sp]
foreach f [list $dir/$cell.mag $sch] {
    if {![file readable $f]} {fail "$f is missing (make layout)"}
}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rc]} {fail "no ihp-sg13g2 Magic set-up under PDK_ROOT"}
set thr 0.05e-15

# ---- the nets: the subcircuit's ports (supplies aside) and the inner nets between its leaves ----
set fh [open $sch]
set text [string map {"\n+" " "} [read $fh]]
close $fh
set ports {}
set inner {}
set in 0
foreach line [split $text "\n"] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {set ports $rest; set in 1; continue}
    if {!$in} continue
    if {[regexp -nocase {^\.ends} $line]} break
    if {[regexp {^[Xx]} $line]} {
        foreach t [lrange [regexp -all -inline {\S+} $line] 1 end-1] {if {$t ni $ports && $t ni $inner} {lappend inner $t}}
    }
}
if {$ports eq ""} {fail "$sch has no .subckt $cell"}
set nets {}
foreach n [concat $inner $ports] {if {$n ni {VDDA VDDD VSS} && $n ni $nets} {lappend nets $n}}
# the order of the file: the switch outputs, the biases, the outputs, then the rest as listed
set first {OIP OIM OQP OQM VBN VBSF BBIP BBIM BBQP BBQM IREF NA NB}
set order {}
foreach n $first {if {$n in $nets} {lappend order $n}}
foreach n $nets {if {$n ni $order} {lappend order $n}}

# ---- Magic: hierarchical extraction, leaves as subcells ----
file delete -force $dir/wires
file mkdir $dir/wires
set search [list $dir]
foreach d [glob -nocomplain -type d [file join [file dirname $dir] *]] {if {$d ne $dir} {lappend search $d}}
lappend search [file dirname $dir]
set ms [open $dir/wires/wires_magic.tcl w]
puts $ms "crashbackups stop
drc off
path search [list [join $search :]]
load $cell
select top cell
expand
cd [list $dir/wires]
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy on
ext2spice subcircuit top on
ext2spice -o [list $dir/wires/$cell.hier.spice]
quit -noprompt"
close $ms
cd $dir/wires
if {[catch {exec magic -dnull -noconsole -rcfile $rc wires_magic.tcl < /dev/null >& wires.log} err]
    && ![file exists $cell.hier.spice]} {
    fail "Magic stopped ($dir/wires/wires.log): $err"
}
if {![file readable $cell.hier.spice] || [file size $cell.hier.spice] == 0} {
    fail "Magic wrote no $cell.hier.spice ($dir/wires/wires.log)"
}

# ---- the top cell's capacitors ----
proc spice_value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkgt])?$} $text -> num suf]} {fail "unread value '$text'"}
    return [expr {$num * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suf]]}]
}
set fh [open $cell.hier.spice]
set text [string map {"\n+" " "} [read $fh]]
close $fh
set in 0
set seen 0
set mports {}
foreach line [split $text "\n"] {
    set line [string trim $line]
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s*(.*)\$" $line -> rest]} {set in 1; set seen 1; set mports $rest; continue}
    if {!$in} continue
    if {[regexp -nocase {^\.ends} $line]} break
    regsub {\s+\$.*$} $line "" line
    if {[regexp -nocase {^X} $line]} {foreach t [lrange $line 1 end-1] {set known($t) 1}; continue}
    if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
    set known($a) 1; set known($b) 1
    lappend caps [list $a $b [spice_value $v]]
}
if {!$seen} {fail "Magic's netlist has no .subckt $cell"}
foreach p $mports {set known($p) 1}
foreach n $order {if {![info exists known($n)]} {fail "net $n is not in the top cell's netlist ($dir/wires/$cell.hier.spice)"}}

# ground: VSS, the substrate, the other supplies (quiet at these frequencies) and the leaves' inner
# nodes; coupling: between two nets of the list
proc isnet {n} {global order; return [expr {$n in $order}]}
foreach n $order {set cg($n) 0.0; set cl($n) 0.0}
foreach c $caps {
    lassign $c a b v
    if {[isnet $a] && [isnet $b]} {
        set k [lsort [list $a $b]]
        if {![info exists cc($k)]} {set cc($k) 0.0}
        set cc($k) [expr {$cc($k) + $v}]
    } elseif {[isnet $a] || [isnet $b]} {
        set n [expr {[isnet $a] ? $a : $b}]
        set o [expr {[isnet $a] ? $b : $a}]
        set cg($n) [expr {$cg($n) + $v}]
        # a leaf's inner node: its name carries the instance (xcore/...)
        if {[string first / $o] >= 0} {set cl($n) [expr {$cl($n) + $v}]}
    }
}

# ---- write ----
set out [open $dir/$cell.wires.sp w]
puts $out "* generated by layout/wires.tcl from $cell.mag (Magic, leaves as subcells): the joining wires' capacitance, do not edit"
puts $out "* to ground: cw_NET; between nets: cc_A_B; each at least [format %.2f [expr {$thr*1e15}]] fF"
set ncw 0
set neg {}
foreach n $order {if {$cg($n) <= -$thr} {lappend neg $n}}
if {[llength $neg]} {
    puts $out "* left out, negative: [join [lmap n $neg {format {%s %.2f fF} $n [expr {$cg($n)*1e15}]}] {, }] (where the"
    puts $out "* macro's wires beside a leaf's own take over part of its coupling to ground, the leaf's own"
    puts $out "* extraction counts it; its coupling to those wires is below)"
}
foreach n $order {
    if {$cg($n) < $thr} continue
    puts $out [format "cw_%s %s VSS %.2ff" $n $n [expr {$cg($n)*1e15}]]
    incr ncw
}
set ncc 0
foreach k [lsort [array names cc]] {
    if {$cc($k) < $thr} continue
    lassign $k a b
    puts $out [format "cc_%s_%s %s %s %.2ff" $a $b $a $b [expr {$cc($k)*1e15}]]
    incr ncc
}
close $out
foreach n $neg {puts [format "wires: %s: its capacitance to ground comes out negative (%.2f fF), left out" $n [expr {$cg($n)*1e15}]]}
foreach n $order {
    if {$cl($n) >= $thr} {puts [format "wires: %s: %.2f fF of its %.2f fF to ground is to a leaf's inner nodes" $n [expr {$cl($n)*1e15}] [expr {$cg($n)*1e15}]]}
}
puts "wires: $dir/$cell.wires.sp: $ncw capacitors to ground, $ncc between nets"
