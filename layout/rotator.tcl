#--------------------------------------------------------------------------------------------------
# rotator.tcl: the assembled rotator, the analog macro above the routed decoder
#--------------------------------------------------------------------------------------------------
# Magic runs it in build/layout/rotator, after make layout (the macro, ../rot_analog/rot_analog.mag)
# and make flow (the decoder's routed GDS, read as it is). Every coordinate is in um.
# The decoder keeps its own coordinates; the macro sits above it, its bottom pins DA0..DA5,
# DB0..DB5, S0..S7 over the decoder's top pins of the same names (both left to right), the centre
# of the one row over the centre of the other. Each control wire leaves the decoder's pin on
# metal2, turns on metal3 at a level of its own and rises on metal2 into the macro's pin; a wire
# further out turns lower, so that no metal2 riser crosses another wire's metal3 turn. The supplies
# cross on the top metals: the decoder's VDD ring rises on TopMetal1, turns on TopMetal2 and drops
# through a via stack into the macro's VDDD pin; its VSS ring rises, turns to the left of the macro
# and enters the macro's VSS pin on its left edge. Both turns run out to the assembly's left edge,
# where VDDD and VSS are pins beside VDDA and IREF, drawn out to it from the macro's left pins; the
# decoder's inputs stay on its bottom edge, the baseband outputs on the macro's top edge and NA, NB
# on its right edge. Every pin position is read from the blocks' own labels, so the script follows
# the flow and the macro as they are drawn.

set top     rotator
set ana_dir ../rot_analog
set ctl     {}
foreach bus {DA DB S} width {6 6 8} {
    for {set i 0} {$i < $width} {incr i} {lappend ctl $bus$i}
}
set inputs  {CLK RST_N PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 I_DATA Q_DATA}
set w2      0.3    ;# control wire width, metal2 and metal3 (0.21 spacing; 0.66 left at 0.96 pitch)
set lev     0.8    ;# pitch of the metal3 turns: a via pad of 0.3 leaves 0.5
set clr0    2.0    ;# the first turn above the decoder's edge
set wp      5.0    ;# supply straps: the decoder's ring width
set tsp     3.0    ;# space between the straps and from a strap to a block (TopMetal2 wants 2.0)

proc fail {msg} {puts stderr "rotator: $msg"; exit 1}
# the decoder's routed GDS: make assembly names it in DEC_GDS (make flow's, or the sign-off's flow
# bench's)
if {![info exists env(DEC_GDS)] || $env(DEC_GDS) eq ""} {fail "DEC_GDS names no routed decoder (make assembly)"}
set dec_gds $env(DEC_GDS)

# ---- drawing helpers (g, R, VW, HW are shared) ----
source [file join [file dirname [info script]] draw.tcl]
# via n joins metal n and metal n+1 at (x, y): a 0.2 cut area with 0.05 of pad round it
proc V {n x y} {
    R metal$n [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R metal[expr {$n+1}] [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a supply stack from metal LO up to TopMetal2 (metal7) over the square of side s centred at (x, y):
# each metal the whole square, each via's cut area 0.6 inside it (TopVia1 wants 0.42 of TopMetal1
# round it, TopVia2 0.5)
proc stack {lo x y s} {
    set h [expr {$s/2.0}]
    for {set n $lo} {$n <= 7} {incr n} {R metal$n [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}
    set c [expr {$h-0.6}]
    for {set n $lo} {$n < 7} {incr n} {R via$n [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]}
}
# a label's rectangle in CELL (its own coordinates), or an error
proc pinbox {cell name} {
    load $cell
    box -7777 -7777 -7777 -7777
    findlabel $name
    set b [box values]
    if {[lindex $b 0] == -7777} {fail "$cell has no label $name"}
    return $b
}
proc mid {a b} {expr {($a+$b)/2.0}}
# a LEF's macro: its box {x1 y1 x2 y2} and, for each pin, its rectangles {layer x1 y1 x2 y2}, the
# layer as Magic names it (Metal1..Metal5, TopMetal1, TopMetal2 are metal1..metal7)
proc lefread {file} {
    global lbox lpin
    set fh [open $file]
    set pin ""
    set layer ""
    while {[gets $fh line] >= 0} {
        set f [regexp -all -inline {\S+} $line]
        switch -- [lindex $f 0] {
            ORIGIN {lassign $f - ox oy}
            SIZE   {lassign $f - w - h}
            PIN    {set pin [lindex $f 1]; set lpin($pin) {}}
            OBS    {set pin ""}
            LAYER  {
                set l [lindex $f 1]
                if {[regexp {^Metal([1-5])$} $l -> k]} {set layer metal$k
                } elseif {[regexp {^TopMetal([12])$} $l -> k]} {set layer metal[expr {$k+5}]
                } else {set layer ""}
            }
            RECT   {
                if {$pin ne "" && $layer ne ""} {lappend lpin($pin) [list $layer {*}[lrange $f 1 4]]}
            }
        }
    }
    close $fh
    if {![info exists w] || ![info exists ox]} {fail "$file has no ORIGIN or SIZE"}
    set lbox [list [expr {-$ox}] [expr {-$oy}] [expr {$w-$ox}] [expr {$h-$oy}]]
}
# the macro's pin NAME: its first rectangle {layer x1 y1 x2 y2}, or the first on EDGE (left, bottom)
proc mpin {name {edge ""}} {
    global lbox lpin
    if {![info exists lpin($name)] || [llength $lpin($name)] == 0} {fail "the macro's LEF has no pin $name"}
    if {$edge eq ""} {return [lindex $lpin($name) 0]}
    foreach r $lpin($name) {
        lassign $r l x1 y1
        if {$edge eq "left" && abs($x1 - [lindex $lbox 0]) < 0.01} {return $r}
        if {$edge eq "bottom" && abs($y1 - [lindex $lbox 1]) < 0.01} {return $r}
    }
    fail "the macro's pin $name has no rectangle on its $edge edge"
}

# ---- the two blocks ----
foreach f [list $dec_gds $ana_dir/rot_analog.mag $ana_dir/rot_analog.lef] {
    if {![file readable $f]} {fail "$f is missing (make flow, make layout)"}
}
crashbackups stop
drc off
gds readonly true
gds read $dec_gds
if {[lsearch -exact [cellname list allcells] rot_decoder] < 0} {fail "$dec_gds holds no rot_decoder"}
addpath $ana_dir
load rot_analog
# a leaf's cell kept as GDS (the load's resistor: GDS_FILE names a file beside its .mag) is found
# on the search path when the assembly's GDS is written: the folders of the macro's leaves go on it
set fh [open $ana_dir/rot_analog.mag]
foreach line [split [read $fh] \n] {
    if {[regexp {^use\s+\S+\s+\S+\s+(\S+)$} $line -> d]} {addpath [file join $ana_dir $d]}
}
close $fh
lefread $ana_dir/rot_analog.lef
set mb $lbox
load rot_decoder
select top cell
set db [box values]

# ---- pins of both blocks ----
# The decoder's pins are its flow's (DA[0] for DA0); the macro's bear the schematic's names.
proc decname {n} {
    if {[regexp {^([A-Z_]+)([0-9])$} $n -> b i] && $b ne "I_DATA"} {return "$b\[$i\]"}
    return $n
}
foreach n $ctl {
    set dp($n) [pinbox rot_decoder [decname $n]]
    set mp($n) [lrange [mpin $n bottom] 1 end]
}
foreach n $inputs {set dp($n) [pinbox rot_decoder [decname $n]]}
foreach n {VDD VSS} {set dring($n) [pinbox rot_decoder $n]}
set mp(VDDD) [lrange [mpin VDDD bottom] 1 end]

set dtop [lindex $db 3]
set mbot [lindex $mb 1]
set xd {}; set xm {}
foreach n $ctl {
    lassign $dp($n) x1 y1 x2 y2
    if {abs($y2 - $dtop) > 0.01} {fail "the decoder's [decname $n] is not on its top edge ($y2, edge $dtop)"}
    lappend xd [mid $x1 $x2]
    lassign $mp($n) x1 y1 x2 y2
    if {abs($y1 - $mbot) > 0.01} {fail "the macro's $n is not on its bottom edge ($y1, edge $mbot)"}
    lappend xm [mid $x1 $x2]
}
foreach n $inputs {
    if {abs([lindex $dp($n) 1] - [lindex $db 1]) > 0.01} {fail "the decoder's [decname $n] is not on its bottom edge"}
}
for {set i 1} {$i < [llength $ctl]} {incr i} {
    if {[lindex $xd $i] <= [lindex $xd $i-1]} {fail "the decoder's top pins are not in order at [lindex $ctl $i]"}
    if {[lindex $xm $i] <= [lindex $xm $i-1]} {fail "the macro's bottom pins are not in order at [lindex $ctl $i]"}
}
set pd [expr {([lindex $xd end]-[lindex $xd 0])/19.0}]
set pm [expr {([lindex $xm end]-[lindex $xm 0])/19.0}]
puts [format "decoder pins: %s at %.3f to %.3f um, pitch %.3f" [join [lmap x $xd {format %.2f $x}] " "] [lindex $xd 0] [lindex $xd end] $pd]
puts [format "macro pins: %s at %.3f to %.3f um (own), pitch %.3f" [join [lmap x $xm {format %.2f $x}] " "] [lindex $xm 0] [lindex $xm end] $pm]

# ---- placement ----
# Across: the two rows' centres on one line. Up: the turns' levels, then the two supply turns.
set dx [g [expr {([lindex $xd 0]+[lindex $xd end])/2.0 - ([lindex $xm 0]+[lindex $xm end])/2.0}]]
set shift {}
foreach a $xd b $xm {lappend shift [expr {$b + $dx - $a}]}
for {set i 1} {$i < [llength $ctl]} {incr i} {
    if {[lindex $shift $i] < [lindex $shift $i-1] - 0.001} {
        fail "the macro's pin pitch is under the decoder's: the turns would cross"
    }
}
# levels: a wire going left turns lower the further left it is; a wire going right likewise
set nl 0
set level {}
for {set i 0} {$i < 20} {incr i} {lappend level -1}
for {set i 0} {$i < 20 && [lindex $shift $i] < -0.001} {incr i} {lset level $i $i; set nl [expr {max($nl, $i+1)}]}
for {set i 19; set k 0} {$i >= 0 && [lindex $shift $i] > 0.001} {incr i -1; incr k} {lset level $i $k; set nl [expr {max($nl, $k+1)}]}
set ylev0 [expr {$dtop + $clr0}]
# the VDD turn above the control turns, the VSS turn above it, then the macro
set yvdd [expr {$ylev0 + $nl*$lev + $tsp + $wp/2.0}]
set yvss [expr {$yvdd + $wp + $tsp}]
set dy [g [expr {$yvss + $wp/2.0 + $tsp - $mbot}]]
puts [format "macro placed at (%.3f, %.3f); gap %.3f um" $dx $dy [expr {$mbot + $dy - $dtop}]]

load $top
box 0 0 0 0
getcell rot_decoder child 0 0 parent 0 0
box 0 0 0 0
getcell rot_analog child 0 0 parent ${dx}um ${dy}um
select clear

# ---- the twenty control wires ----
set ymb [expr {$mbot + $dy}]
for {set i 0} {$i < 20} {incr i} {
    set n [lindex $ctl $i]
    set a [lindex $xd $i]
    set b [expr {[lindex $xm $i] + $dx}]
    # the decoder's pin is 0.2 wide: the wire starts at its edge with the pin's width
    lassign $dp($n) x1 y1 x2 y2
    R metal2 $x1 $y1 $x2 $y2
    if {[lindex $level $i] < 0} {
        VW 2 $a $dtop $ymb $w2
        set len [expr {$ymb - $dtop}]
    } else {
        set y [expr {$ylev0 + [lindex $level $i]*$lev}]
        VW 2 $a $dtop $y $w2
        V 2 $a $y
        HW 3 $y $a $b $w2
        V 2 $b $y
        VW 2 $b $y $ymb $w2
        set len [expr {$ymb - $dtop + abs($b - $a)}]
    }
    # into the macro's pin, over its whole width
    lassign $mp($n) x1 y1 x2 y2
    R metal2 [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y1+$dy+0.3}]
    puts [format "wire %s = %.2f um" $n $len]
}

# The column of the VSS strap lies left of the macro and of the decoder's VDD ring; its left side is
# the assembly's left edge, xl.
set xmb [expr {[lindex $mb 0] + $dx}]
set xc [expr {min($xmb, [lindex $dring(VDD) 0]) - $tsp - $wp/2.0}]
set xl [expr {$xc - $wp/2.0}]

# ---- VDDD: the decoder's VDD ring to the macro's VDDD pin ----
# TopMetal1 up from the ring's left side, TopMetal2 across above the control turns (from the left
# edge, the assembly's VDDD pin), then a stack down to metal2 below the macro's VDDD pin, clear of
# the last control riser.
lassign $dring(VDD) x1 y1 x2 y2
set xv [mid $x1 $x2]
R metal6 $x1 $y1 $x2 [expr {$yvdd + $wp/2.0}]
# The stack sits under the pin, or as far right as keeps it 0.5 clear of S7's riser; a metal2 jog
# below the macro's edge then joins the two.
lassign $mp(VDDD) x1 y1 x2 y2
set x1 [expr {$x1 + $dx}]
set x2 [expr {$x2 + $dx}]
set xlast [expr {[lindex $xm end] + $dx + $w2/2.0}]
if {$x1 - $xlast < 0.21} {fail "the macro's VDDD pin is within 0.21 of S7"}
set xs [expr {max([mid $x1 $x2], $xlast + 0.5 + $wp/2.0)}]
R metal7 $xl [expr {$yvdd - $wp/2.0}] [expr {$xs + $wp/2.0}] [expr {$yvdd + $wp/2.0}]
R via6 [expr {$xv - $wp/2.0 + 0.5}] [expr {$yvdd - $wp/2.0 + 0.5}] [expr {$xv + $wp/2.0 - 0.5}] [expr {$yvdd + $wp/2.0 - 0.5}]
stack 2 $xs $yvdd $wp
set yj [expr {$ymb - $tsp/2.0}]
R metal2 [expr {$xs - $wp/2.0}] $yvdd [expr {$xs + $wp/2.0}] [expr {$yj + 0.5}]
R metal2 $x1 [expr {$yj - 0.5}] [expr {$xs + $wp/2.0}] [expr {$yj + 0.5}]
R metal2 $x1 [expr {$yj - 0.5}] $x2 [expr {$ymb + 0.3}]

# ---- VSS: the decoder's VSS ring to the macro's VSS pin on its left edge ----
# TopMetal1 up from the ring's left side (under the VDD ring's TopMetal2 side), TopMetal2 across to
# the column at the left edge (the assembly's VSS pin), TopMetal1 up to the pin's level, and a stack
# on the pin's own layer drawn out from the macro's edge.
lassign $dring(VSS) x1 y1 x2 y2
set xg [mid $x1 $x2]
if {$x1 - ([lindex $dring(VDD) 2]) < 1.64} {fail "the decoder's VSS and VDD ring sides are too close for a TopMetal1 strap"}
R metal6 $x1 $y1 $x2 [expr {$yvss + $wp/2.0}]
lassign [mpin VSS left] vl x1 y1 x2 y2
set yp [expr {[mid $y1 $y2] + $dy}]
set hp [expr {min($y2 - $y1, $wp)/2.0}]
R metal7 [expr {$xc - $wp/2.0}] [expr {$yvss - $wp/2.0}] [expr {$xg + $wp/2.0}] [expr {$yvss + $wp/2.0}]
foreach x [list $xg $xc] {
    R via6 [expr {$x - $wp/2.0 + 0.5}] [expr {$yvss - $wp/2.0 + 0.5}] [expr {$x + $wp/2.0 - 0.5}] [expr {$yvss + $wp/2.0 - 0.5}]
}
R metal6 [expr {$xc - $wp/2.0}] [expr {$yvss - $wp/2.0}] [expr {$xc + $wp/2.0}] [expr {$yp + $wp/2.0}]
stack [string index $vl end] $xc $yp $wp
R $vl $xc [expr {$yp - $hp}] [expr {$xmb + 0.3}] [expr {$yp + $hp}]

# ---- ports, in the order of spice/rotator.sp's subcircuit ----
# Each on its block's own pin, painted again in this cell on the pin's layer. VDDD and VSS on their
# TopMetal2 turns at the left edge; VDDA and IREF drawn out on their own layers from the macro's left
# edge to the assembly's (under the VSS column's TopMetal1, which carries no via there).
# VSS's label covers the column's square, over the via into TopMetal1 too: a label at one point
# makes a pin of only the piece of metal between it and the via
set pins(VSS)  [list metal7 $xl [expr {$yvss - $wp/2.0}] [expr {$xl + $wp}] [expr {$yvss + $wp/2.0}]]
set pins(VDDD) [list metal7 [expr {$xl + 0.25}] $yvdd]
foreach n $inputs {
    lassign $dp($n) x1 y1 x2 y2
    R metal2 $x1 $y1 $x2 $y2
    set pins($n) [list metal2 [mid $x1 $x2] [mid $y1 $y2]]
}
foreach n {VDDA IREF} {
    lassign [mpin $n left] l x1 y1 x2 y2
    R $l $xl [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]
    set pins($n) [list $l [expr {$xl + 0.1}] [expr {[mid $y1 $y2]+$dy}]]
}
foreach n {BBIP BBIM BBQP BBQM NA NB} {
    lassign [mpin $n] l x1 y1 x2 y2
    R $l [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]
    set pins($n) [list $l [expr {[mid $x1 $x2]+$dx}] [expr {[mid $y1 $y2]+$dy}]]
}
# directions for the LEF: the decoder's inputs and IREF (the reference mirror's current) come from
# outside, the baseband pair goes to the mixer, NA and NB are test pins both ways, the supplies inout
foreach n {VDDA VDDD VSS IREF CLK RST_N PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 I_DATA Q_DATA
           BBIP BBIM BBQP BBQM NA NB} {
    # a point {layer x y} or a rectangle {layer x1 y1 x2 y2}
    lassign $pins($n) layer x y x2 y2
    if {$x2 eq ""} {lassign [list $x $y] x2 y2}
    box [g $x]um [g $y]um [g $x2]um [g $y2]um
    label $n FreeSans 0 0 0 0 c $layer
    port make
    if {[string match BB* $n]} {
        port class output
    } elseif {$n in {VDDA VDDD VSS NA NB}} {
        port class inout
    } else {
        port class input
    }
}

# ---- write ----
select top cell
set b [box values]
puts "bbox = $b"
puts [format "size_um = %.3f x %.3f" [expr {[lindex $b 2]-[lindex $b 0]}] [expr {[lindex $b 3]-[lindex $b 1]}]]
# the assembly and the decoder's cells (as read) here; the macro and its leaves stay where make
# layout wrote them
writeall force $top rot_decoder {*}[cellname list children rot_decoder]
load $top
gds write $top.gds
quit -noprompt
