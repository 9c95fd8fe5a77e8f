#--------------------------------------------------------------------------------------------------
# extract.tcl: a drawn block's extracted netlist, with its isolated wells
#--------------------------------------------------------------------------------------------------
# usage: tclsh layout/extract.tcl DIR CELL
#
# Magic's SG13G2 set-up extracts no isolbox: an NMOS in a deep n-well comes out with its p-well as a
# node of its own and nothing for the well's junctions. This script writes DIR/CELL.ext.spice, the
# netlist that the sign-off simulates and matches for such a block:
#   - Magic's flat extraction of the block, DIR/CELL.mag flattened, with capacitance (no resistance) and
#     the sign-off's own settings, its subcircuit header in the port order of the schematic, and
#     pre_layout=0 on every MOS (the extraction holds their fringe and overlap capacitance);
#   - the schematic: a leaf's xschem netlist build/netlist/CELL.spice, or, for a level drawn from its
#     leaves (the macro), spice/CELL.sp with every subcircuit it calls from spice/NAME.sp or
#     build/netlist/NAME.spice, gathered into DIR/ext/CELL.sch.spice;
#   - one isolbox a well of DIR/CELL.wells (written by the block's layout script, a line a well:
#     x1 y1 x2 y2 xn yn xp yp, in um), its w and l the sides of the deep n-well as painted, its pins
#     the nodes that Magic finds at (xp, yp) on the p-well tap, at (xn, yn) on the ring's n-tap, and
#     the substrate port VSS;
#   - without Magic's capacitance between a well's p-well and its ring where they are two nodes: that
#     junction is the isolbox model's (Magic gives the ring none to the substrate).
# The sign-off's match reads no isolbox in a schematic, so the netlist is matched here as well: netgen
# with the kit's set-up, wiring capacitors and shorted dummies left out and the isolbox a black box on
# both sides, must report that the circuits match.
# netgen leaves a black box's sizes alone, so the wells' sizes are compared with the schematic's here.
# Each well is checked before it is used: deep n-well paint over the whole rectangle and no further
# (its bounding box there is the rectangle), and both points (with all paint within 0.1 um of them) on one node of the netlist.
# A leaf's fingers in parallel are joined into one device, as its schematic draws them; a level
# drawn from leaves keeps every drawn device its own (the DAC units each keep their own mismatch),
# and netgen joins parallel devices for the match.
# Anything missing or unread stops the script with an error and exit 1.

proc fail {msg} {puts stderr "extract: $msg"; exit 1}

if {[llength $argv] != 2} {fail "usage: tclsh layout/extract.tcl DIR CELL"}
lassign $argv dir cell
set root [file normalize [file join [file dirname [info script]] ..]]
set dir  [file normalize $dir]
set sch  [file join $root build netlist $cell.spice]
set leaf [file readable $sch]
if {!$leaf} {set sch [file join $root spice $cell.sp]}
foreach f [list $dir/$cell.mag $dir/$cell.wells $sch] {
    if {![file readable $f]} {fail "$f is missing (make netlist, make layout)"}
}
file delete -force $dir/ext
file mkdir $dir/ext

# ---- the schematic: every subcircuit under CELL, in one file ----
# subs: name -> its lines, continuation lines joined
proc readsubs {file} {
    global subs
    set fh [open $file]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set name ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} {set name $n; set subs($name) [list $line]; continue}
        if {$name eq ""} continue
        lappend subs($name) $line
        if {[regexp -nocase {^\.ends} $line]} {set name ""}
    }
}
# the subcircuit a card of subcircuit NAME calls: its last token before the first parameter
proc callee {line} {
    set w {}
    foreach t [lrange [regexp -all -inline {\S+} $line] 1 end] {if {[string first = $t] >= 0} break; lappend w $t}
    return [lindex $w end]
}
readsubs $sch
if {![info exists subs($cell)]} {fail "$sch has no .subckt $cell"}
set todo [list $cell]
set done {}
while {[llength $todo]} {
    set todo [lassign $todo n]
    if {$n in $done} continue
    lappend done $n
    foreach line $subs($n) {
        if {![regexp {^[Xx]} $line]} continue
        set c [callee $line]
        if {$c eq "isolbox" || [string match sg13_* $c] || $c in {rppd rsil rhigh}} continue
        if {![info exists subs($c)]} {
            foreach f [list [file join $root spice $c.sp] [file join $root build netlist $c.spice]] {
                if {[file readable $f]} {readsubs $f; break}
            }
        }
        if {![info exists subs($c)]} {fail "the schematic of $cell calls $c, found in neither spice/ nor build/netlist/"}
        lappend todo $c
    }
}
# a shorted dummy: a MOS with drain, gate and source on one node, or a resistor with both ends on one
proc dummy {line} {
    set w [regexp -all -inline {\S+} $line]
    if {![regexp {^[Xx]} [lindex $w 0]]} {return 0}
    if {[regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $w 5]]} {
        return [expr {[lindex $w 1] eq [lindex $w 2] && [lindex $w 2] eq [lindex $w 3]}]
    }
    if {[lindex $w 4] in {rppd rsil rhigh}} {return [expr {[lindex $w 1] eq [lindex $w 2]}]}
    return 0
}
# the gathered schematic, as matched: without its shorted dummies, as the sign-off's match leaves
# them out (the layout's are left out below), and without the joining wires' capacitors and the
# include that brings them (the drawing's parasitics, no devices of the schematic). The sign-off's
# LVS of the macro reads this file too.
if {!$leaf} {
    set sch $dir/ext/$cell.sch.spice
    set fh [open $sch w]
    puts $fh "* $cell: its schematic and every subcircuit under it, gathered by layout/extract.tcl,"
    puts $fh "* without shorted dummies and wiring capacitors"
    foreach n $done {
        foreach line $subs($n) {
            if {[dummy $line] || [regexp -nocase {^(\.include\s|c)} $line]} continue
            puts $fh $line
        }
    }
    close $fh
}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rc]} {fail "no ihp-sg13g2 Magic set-up under PDK_ROOT"}

# ---- the wells ----
set wells {}
set fh [open $dir/$cell.wells]
set n 0
while {[gets $fh line] >= 0} {
    incr n
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 8} {fail "$cell.wells line $n: want x1 y1 x2 y2 xn yn xp yp, got '$line'"}
    foreach v $line {
        if {![string is double -strict $v]} {fail "$cell.wells line $n: '$v' is not a number"}
    }
    lassign $line x1 y1 x2 y2
    if {$x2 - $x1 < 3.0 || $y2 - $y1 < 3.0} {fail "$cell.wells line $n: a deep n-well under 3 um a side"}
    lappend wells $line
}
close $fh
if {[llength $wells] == 0} {fail "$cell.wells names no well"}

# ---- the schematic's ports ----
set ports {}
set fh [open $sch]
while {[gets $fh line] >= 0} {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {set ports $rest; break}
}
close $fh
if {$ports eq ""} {fail "$sch has no .subckt $cell"}
if {[lsearch -exact $ports VSS] < 0} {fail "the schematic of $cell has no VSS port for the wells' substrate pin"}

# ---- Magic: check the wells, read their nodes, extract ----
# Magic loads the block, flattens it, and extracts it with the sign-off's own settings for a flat
# netlist: a hierarchical extraction adds coupling between a device's subcell and the wires drawn over
# it in the top cell. Work in DIR/ext. A level drawn from leaves finds them beside its folder.
set ms [open $dir/ext/extract_magic.tcl w]
set search [list $dir]
foreach d [glob -nocomplain -type d [file join [file dirname $dir] *]] {lappend search $d}
lappend search [file dirname $dir]
puts $ms "crashbackups stop
drc off
path search [list [join $search :]]
load $cell
select top cell
flatten flat
load flat
select top cell
expand
set out \[open wells_nodes.txt w\]
foreach w [list $wells] {
    lassign \$w x1 y1 x2 y2 xn yn xp yp
    box \[expr {\$x1-2}\]um \[expr {\$y1-2}\]um \[expr {\$x2+2}\]um \[expr {\$y2+2}\]um
    select clear
    select area dnwell
    set bb \[select bbox\]
    set nodes {}
    foreach {x y} \[list \$xp \$yp \$xn \$yn\] {
        box \${x}um \${y}um \${x}um \${y}um
        box grow c 0.1um
        select clear
        select area metal1,ndc,pdc,psc,nsc,ptapc,ntapc,pc,via1
        set nd \[lsort -unique \[getnode\]\]
        if {\[llength \$nd\] == 0} {set nd -} elseif {\[llength \$nd\] > 1} {set nd +}
        lappend nodes \$nd
    }
    puts \$out \"\$bb \$nodes\"
}
close \$out
select clear
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt"
close $ms
cd $dir/ext
if {[catch {exec magic -dnull -noconsole -rcfile $rc extract_magic.tcl < /dev/null >& extract.log} err]
    && ![file exists flat.spice]} {
    fail "Magic stopped ($dir/ext/extract.log): $err"
}
foreach f [list wells_nodes.txt flat.spice] {
    if {![file readable $f] || [file size $f] == 0} {fail "Magic wrote no $f ($dir/ext/extract.log)"}
}

# ---- Magic's netlist: header, devices, capacitors ----
set fh [open flat.spice]
set text [read $fh]
close $fh
set text [string map {"\n+" " "} $text]
set body {}
set mports {}
set nets {}
foreach line [split $text "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
        if {$name ne "flat"} {fail "Magic's netlist holds a subcircuit $name: the flat extraction is expected"}
        set mports $rest
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} continue
    # Magic's end-of-line notes ("$ **FLOATING" on a net with no device) are comments
    regsub {\s+\$.*$} $line "" line
    if {[regexp -nocase {^\.} $line]} {fail "Magic's netlist has an unread line: $line"}
    lappend body $line
}
if {$mports eq ""} {fail "Magic's netlist has no .subckt flat"}
foreach p $ports {
    if {[lsearch -exact $mports $p] < 0} {fail "port $p of the schematic is not a labelled port of the layout"}
}
foreach p $mports {
    if {[lsearch -exact $ports $p] < 0} {fail "the layout's port $p is not a port of the schematic"}
}

# ---- each well ----
foreach line $body {foreach t [lrange $line 1 end] {set known($t) 1}}
foreach p $mports {set known($p) 1}
set fh [open wells_nodes.txt]
set lines [split [string trim [read $fh]] "\n"]
close $fh
if {[llength $lines] != [llength $wells]} {fail "Magic read [llength $lines] wells of [llength $wells]"}
set iso {}
set drop {}
set k 0
foreach w $wells l $lines {
    lassign $w x1 y1 x2 y2
    if {[llength $l] != 6} {fail "well [expr {$k+1}]: no deep n-well found around ($x1, $y1) to ($x2, $y2)"}
    lassign $l b1 b2 b3 b4 pnode nnode
    foreach a [list $x1 $y1 $x2 $y2] b [list $b1 $b2 $b3 $b4] {
        if {abs($a - $b) > 0.006} {
            fail "well [expr {$k+1}]: the deep n-well painted there spans ($b1, $b2) to ($b3, $b4), not ($x1, $y1) to ($x2, $y2)"
        }
    }
    foreach nd [list $pnode $nnode] what {"p-well tap" "ring n-tap"} {
        if {$nd eq "-"} {fail "well [expr {$k+1}]: no metal1 at its $what point"}
        if {$nd eq "+"} {fail "well [expr {$k+1}]: metal1 of more than one node at its $what point"}
        if {![info exists known($nd)]} {
            fail "well [expr {$k+1}]: the $what's node $nd is not in Magic's netlist"
        }
    }
    set wum [format %.3f [expr {$x2 - $x1}]]
    set lum [format %.3f [expr {$y2 - $y1}]]
    lappend iso "Xiso$k $pnode $nnode VSS isolbox l=${lum}u w=${wum}u"
    if {$pnode ne $nnode} {lappend drop [list $pnode $nnode]}
    puts "well $k: isolbox $pnode $nnode VSS, deep n-well $wum x $lum um"
    incr k
}

# ---- the schematic's wells: the same sizes, within 1 % ----
# every isolbox under the cell, once for each instance of the subcircuit that holds it
proc isowells {n} {
    global subs
    set r {}
    foreach line $subs($n) {
        if {[regexp -nocase {^\s*X\S*\s+\S+\s+\S+\s+\S+\s+isolbox\s+(.*)$} $line -> pars]} {
            if {![regexp -nocase {(?:^|\s)l=([0-9.eE+-]+)u} $pars -> sl] || ![regexp -nocase {(?:^|\s)w=([0-9.eE+-]+)u} $pars -> sw]} {
                fail "the schematic's isolbox line has no l and w in um: $line"
            }
            lappend r [list $sl $sw]
        } elseif {[regexp {^[Xx]} $line] && [info exists subs([callee $line])]} {
            set r [concat $r [isowells [callee $line]]]
        }
    }
    return $r
}
set swells [isowells $cell]
set dwells {}
foreach line $iso {regexp {l=([0-9.]+)u w=([0-9.]+)u} $line -> dl dw; lappend dwells [list $dl $dw]}
if {[llength $swells] != [llength $dwells]} {
    fail "the schematic has [llength $swells] isolbox, the layout [llength $dwells] wells"
}
foreach s [lsort -real -index 0 [lsort -real -index 1 $swells]] d [lsort -real -index 0 [lsort -real -index 1 $dwells]] {
    foreach a $s b $d {
        if {abs($a - $b) > 0.01*$a} {fail "isolbox sizes differ: schematic l w $s, drawn $d (um)"}
    }
}

# ---- fingers ----
# Magic writes each finger as a device of its own. Fingers in parallel (one model, gate, bulk and
# length, and the same two diffusion nodes) become one device with ng fingers, their widths and
# junctions summed, as the schematic draws it, so the simulator evaluates one model a device. A
# device with all four terminals on one node (a dummy on a rail) does nothing and is left out.
proc spice_value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkgt])?$} $text -> num suf]} {
        fail "unread value '$text' in Magic's netlist"
    }
    set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} \
        [string tolower $suf]]
    return [expr {$num * $mult}]
}
set kept {}
set groups [dict create]
set ndummy 0
foreach line $body {
    set w [regexp -all -inline {\S+} $line]
    if {![regexp {^X} [lindex $w 0]] || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $w 5]]} {
        lappend kept $line
        continue
    }
    lassign [lrange $w 1 4] d g s b
    if {$d eq $g && $g eq $s && $s eq $b} {incr ndummy; continue}
    if {!$leaf} {lappend kept $line; continue}
    set p [dict create as 0 ad 0 ps 0 pd 0]
    foreach kv [lrange $w 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $kv -> k v]} {fail "unread device parameter '$kv': $line"}
        dict set p $k $v
    }
    foreach k [dict keys $p] {
        if {$k ni {w l as ad ps pd}} {fail "device parameter $k not expected from Magic: $line"}
    }
    if {![dict exists $p w] || ![dict exists $p l]} {fail "a device without w or l: $line"}
    set key [list [lindex $w 5] $g $b [spice_value [dict get $p l]] [lsort [list $d $s]]]
    set f [dict create]
    foreach k {w as ad ps pd} {dict set f $k [spice_value [dict get $p $k]]}
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name [lindex $w 0] d $d s $s l [dict get $p l] n 0 \
            w 0 as 0 ad 0 ps 0 pd 0]
        lappend kept [list DEVICE $key]
    }
    set gr [dict get $groups $key]
    # a finger turned the other way has its drain junction on the group's source
    if {$d ne [dict get $gr d]} {
        lassign [list [dict get $f as] [dict get $f ad] [dict get $f ps] [dict get $f pd]] fas fad fps fpd
        dict set f as $fad; dict set f ad $fas; dict set f ps $fpd; dict set f pd $fps
    }
    foreach k {w as ad ps pd} {dict set gr $k [expr {[dict get $gr $k] + [dict get $f $k]}]}
    dict incr gr n
    dict set groups $key $gr
}
set body {}
set nfingers 0
foreach line $kept {
    if {[lindex $line 0] ne "DEVICE"} {lappend body $line; continue}
    set key [lindex $line 1]
    set gr [dict get $groups $key]
    incr nfingers [dict get $gr n]
    lappend body [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu" \
        [dict get $gr name] [dict get $gr d] [lindex $key 1] [dict get $gr s] [lindex $key 2] \
        [lindex $key 0] [expr {[dict get $gr w]*1e6}] [dict get $gr l] [dict get $gr n] \
        [expr {[dict get $gr ad]*1e12}] [expr {[dict get $gr pd]*1e6}] \
        [expr {[dict get $gr as]*1e12}] [expr {[dict get $gr ps]*1e6}]]
}
if {$leaf} {
    puts "extract: $nfingers fingers as [dict size $groups] devices, $ndummy dummies on a rail left out"
} else {
    puts "extract: every drawn device kept as its own, $ndummy dummies on a rail left out"
}

# ---- write ----
set out [open $dir/$cell.ext.spice w]
puts $out "* $cell: extracted by layout/extract.tcl (Magic's flat extraction with capacitance, plus one"
puts $out "* isolbox a drawn isolated well); generated, do not edit"
puts $out ".subckt $cell $ports"
# Magic writes the coupling capacitors in the order of a hash table keyed by memory addresses, so
# their order and names change from one extraction to the next. ngspice sums a node's capacitances
# in netlist order, and the transient benches' step control carries that last bit into their printed
# figures: the capacitors follow the devices sorted by their two nodes, named C0, C1, ... in that order.
set nd 0
set caps {}
foreach line $body {
    if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]} {
        set skip 0
        foreach pair $drop {
            lassign $pair p q
            if {($a eq $p && $b eq $q) || ($a eq $q && $b eq $p)} {set skip 1}
        }
        if {$skip} {incr nd; continue}
        lappend caps [list {*}[lsort [list $a $b]] [spice_value $value] $value]
        continue
    } elseif {[regexp -nocase {^C} $line]} {
        fail "unread capacitor in Magic's netlist: $line"
    } elseif {[regexp {^X\S*\s.*\ssg13_(lv|hv)_(nmos|pmos)\s} $line] && ![regexp {pre_layout=} $line]} {
        # the devices' own fringe and overlap capacitance is in the extraction
        append line " pre_layout=0"
    }
    puts $out $line
}
set nc 0
foreach c [lsort -index 0 [lsort -index 1 [lsort -real -index 2 $caps]]] {
    lassign $c a b - value
    puts $out "C$nc $a $b $value"
    incr nc
}
foreach line $iso {puts $out $line}
puts $out ".ends $cell"
close $out
puts "extract: $dir/$cell.ext.spice: [llength $iso] isolbox, $nc capacitors kept, $nd well junctions left to the isolbox model"

# ---- match against the schematic ----
set setup [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
if {![file readable $setup]} {fail "no netgen set-up for ihp-sg13g2 under PDK_ROOT"}
# the netlist as matched: without the shorted dummies (drain, gate and source on one node, or a
# resistor's two ends), as the sign-off's own match leaves them out
set fh [open $dir/$cell.ext.spice]
set lvs {}
foreach line [split [read $fh] "\n"] {
    if {[dummy $line]} continue
    lappend lvs $line
}
close $fh
set fh [open $cell.lvs.spice w]
puts $fh [join $lvs "\n"]
close $fh
# the kit's set-up, and the wiring capacitors left out of the match
set fh [open netgen_setup.tcl w]
puts $fh "source [list $setup]\nignore class c"
close $fh
catch {exec netgen -batch lvs "$cell.lvs.spice $cell" "$sch $cell" netgen_setup.tcl $cell.lvs.txt < /dev/null >& netgen.log}
if {![file readable $cell.lvs.txt]} {fail "netgen wrote no $cell.lvs.txt ($dir/ext/netgen.log)"}
set fh [open $cell.lvs.txt]
set rep [read $fh]
close $fh
if {![regexp {Final result: Circuits match uniquely\.} $rep]} {
    fail "$cell.ext.spice does not match the schematic ($dir/ext/$cell.lvs.txt)"
}
puts "extract: $cell.ext.spice matches the schematic (netgen, $dir/ext/$cell.lvs.txt)"
