#--------------------------------------------------------------------------------------------------
# rot_analog.tcl: the analog half as one macro, the drawn leaves joined
#--------------------------------------------------------------------------------------------------
# Magic runs it in build/layout/rot_analog, after the leaves are built. Every coordinate is in um,
# in the core's own frame: the core sits where its script drew it, and its vertical centre line
# (x = 28.05) is the macro's. The leaves are placed as subcells from build/layout and not redrawn;
# the numbers this script needs from them (their ports and rails) are taken from their scripts and
# named where they are set below. Only what joins them is drawn here:
#   - the core in the middle; the load row above its switch outputs; the mirror to its left, its
#     port trunks facing the core's VBN side; two follower pairs beside the load row, I left and Q
#     right, the M follower of each pair the mirror image of its P follower;
#   - a bottom channel: metal3 tracks from the core's control lines (DA on the left side, DB on the
#     right, S from the switch row on metal5 past the lower array) to the pins on the bottom edge,
#     metal4 down from each source, metal2 down to each pin; NA and NB along it to the right edge;
#   - an output channel between the core and the load row: one metal4 track a switch output between
#     VSS shields, so that each has the same neighbours, reached from the switch row on metal5 past
#     the upper array and left by metal3 to its load and its follower; each track is made up to the
#     longest with an open end beyond its follower, so that the four wires have one length;
#   - the followers' outputs up to the top edge, between the two followers of a pair;
#   - VBN straight from the mirror into the core's VBN line, VBSF over the top to both pairs, IREF
#     to the left edge;
#   - three TopMetal1 rings (VSS outside, VDDA, VDDD inside) with straps into each leaf's rails.
# It prints each joining wire's length, the drop from the ring to each leaf, the bbox, and writes
# rot_analog.mag (writeall), rot_analog.gds and rot_analog.wells (the leaves' isolated wells where
# they are placed).

# ---- parameters ----
set top   rot_analog
set C     28.05    ;# the core's vertical centre line (rot_core.tcl: xmid)
set rsm   0.088    ;# metal2 to metal5 sheet resistance, ohm/sq (kit's Magic extraction, typical)
set rtm1  0.018    ;# TopMetal1 sheet resistance, ohm/sq (same)
set rw    4.0      ;# ring width, TopMetal1
set rgap  2.0      ;# space between the rings (TopMetal1 needs 1.64)
set tp    0.8      ;# bottom channel track pitch (metal3 0.3 wide)
set pp    2.0      ;# bottom pin pitch
set ow    0.4      ;# output channel track and shield width (metal4)
set op    1.4      ;# output channel pitch: track, shield, track ...
# leaf currents for the ring drops
set i_core_vss 2.02e-3
set i_load     2.02e-3
set i_buf      0.3e-3
set i_mir      0.3e-3
set i_vddd     0.2e-3  ;# the switch drivers' small current (an upper bound; most of it is switching)

# ---- drawing helpers (g, R, VW, HW, pin and subring are shared) ----
source [file join [file dirname [info script]] draw.tcl]
# via n (metal n to n+1) with a 0.2 cut and 0.05 of each metal round it
proc V {n x y} {
    foreach m [list metal$n metal[expr {$n+1}]] {R $m [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]}
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a via area between metal n and n+1 (Magic cuts it into the kit's array); via5 is TopVia1
proc VA {n x1 y1 x2 y2} {
    set e [expr {$n == 5 ? 0.0 : 0.05}]
    R metal$n [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    set e2 [expr {$n == 5 ? 0.32 : 0.05}]
    R metal[expr {$n+1}] [expr {$x1-$e2}] [expr {$y1-$e2}] [expr {$x2+$e2}] [expr {$y2+$e2}]
    R via$n $x1 $y1 $x2 $y2
}
# a staggered stack of vias from metal n1 up to metal n2 along x (step dx) at height y; returns the
# x of the last via. The pads of each metal join its two vias.
proc stack {n1 n2 x y dx} {
    for {set n $n1} {$n < $n2} {incr n} {
        V $n $x $y
        if {$n < $n2 - 1} {
            R metal[expr {$n+1}] [expr {min($x, $x+$dx)-0.15}] [expr {$y-0.15}] [expr {max($x, $x+$dx)+0.15}] [expr {$y+0.15}]
            set x [expr {$x + $dx}]
        }
    }
    return $x
}
# wire lengths, by net
proc len {net l} {global wl; if {![info exists wl($net)]} {set wl($net) 0.0}; set wl($net) [expr {$wl($net) + abs($l)}]}
proc VWl {n net x y1 y2 {w 0.3}} {VW $n $x $y1 $y2 $w; len $net [expr {$y2-$y1}]}
proc HWl {n net y x1 x2 {w 0.3}} {HW $n $y $x1 $x2 $w; len $net [expr {$x2-$x1}]}

# ---- placing a leaf: local (x, y) goes to (X + sx x, Y + sy y) ----
proc place {cell inst sx sy X Y} {
    global lb
    box 0 0 0 0
    getcell $cell
    identify $inst
    lassign $lb($cell) x1 y1 x2 y2
    if {$sx < 0} {sideways}
    if {$sy < 0} {upsidedown}
    move to [g [expr {$X + min($sx*$x1, $sx*$x2)}]]um [g [expr {$Y + min($sy*$y1, $sy*$y2)}]]um
    select clear
}

units microns
crashbackups stop
drc off
foreach d {.. ../rot_mirror ../rot_load ../rot_buffer} {addpath $d}
# each leaf's bbox in its own frame
foreach c {rot_core rot_mirror rot_load rot_buffer} {
    load $c
    select top cell
    set lb($c) [box values]
}
load $top
select top cell

# ---- the leaves' numbers (local frames) ----
# rot_core.tcl: switch outputs on metal3 lines at yOUT, 0.8 wide; the S lines (metal3, 0.28) at ylc
# across each slice; the DA/DB lines at ya of each group; the VBN line of group A5; the NA/NB
# metal5 trunks from ytr0 up; the bottom VSS strap (metal4) at ybot; the VDDD verticals (metal4)
set yOUT 46.65
set ylc  64.03
set ya   {5.45 21.3 37.15 72.6 88.45 104.3}
set xDAr -15.84    ;# left end of a DA line
set xDBr 71.94     ;# right end of a DB line
set yVBN 97.65     ;# the A5 VBN line, from x = -19.64 right
set xVBN -19.64
set xNA  24.75
set xNB  31.35
set wNN  1.2
set ytr0 11.85
set vssb {-8.34 -5.0 64.44 -4.0}
set xVDDD {-21.34 77.44}
set yVDDD0 -3.0
# the metal5 stubs past the arrays: each avoids the VSS spines (metal5 at 8.25 18.15 28.05 37.95
# 47.85, 1.5 wide), the NA/NB trunks and the via2 of the switch strips on its line
set xO   {OIP 5.0 OIM 21.0 OQP 35.1 OQM 50.6}
set slices {0 4 1 5 2 6 3 7}          ;# S line of each slice, left to right
set xSs  {2.75 11.0 16.4 22.65 33.45 40.1 44.5 53.7}
# where each stub runs below the output stubs (yOUT): S5 and S2, whose slices hold the NA and NB
# trunks, leave their lines midway between the output stub and the trunk (1.35 from each) and jog
# out to the middle between the trunk and the next spine (2.48 from each), so that a control's edge
# couples little into a DAC node
set xSl  {2.75 11.0 16.4 21.525 34.575 40.1 44.5 53.7}
set ySj  [expr {$yOUT - 1.0}]
# rot_mirror.tcl: port trunks (metal5, from y -1.0 to 85.125) at these x, 0.6 wide (VSS, VDDA 2.0)
set mtr  {VSS -3.0 VDDA -6.0 IREF -8.3 VBN -9.9 VBSF -11.5}
set mty0 -1.0
set mty1 85.125
# rot_load.tcl: output pads (metal2, 11.4 wide) at x = 12.6 i, y -7.0 to -4.7; the VDDA strap
# (metal3 over metal2) x 6.9 to 56.1, y 5.1 to 10.7; the substrate ring's top side at y 13.2
set lpad {OIP 12.6 OQP 25.2 OQM 37.8 OIM 50.4}
set lpady -5.85
set lstrap {6.9 5.1 56.1 10.7}
set lring 13.2
# rot_buffer.tcl: IN (metal2) at x 0 up to the top edge; OUT's drain bar (metal2, 0.4) at x 6.235
# from y -5.85 to 5.19; VBSF on metal1 (0.2) at x 8.455; the VDDA bar (metal2, 0.4) at y -4.235
# from the left edge; the substrate ring's bottom side at y -7.98; the right edge at 9.355. VBSF
# is taken at a gate's middle (y -3.78), where no strip's metal1 comes near.
set bIN   0.0
set bINy  7.62
set bOUTx 6.235
set bOUTy -5.4
set bVBx  8.455
set bVBy  -3.78
set bVDy  -4.235
set bRy   -7.98
set bxr   9.355
set bxl   -5.05

# ---- placement ----
place rot_core xcore 1 1 0 0
# the mirror, turned so that its port trunks face the core, its right edge 9 um left of the core
# (the DA channel between), its top level with the core's A5 VBN line
set mX [expr {[lindex $lb(rot_core) 0] - 8.86 + [lindex $lb(rot_mirror) 0]}]
set mY 8.625
place rot_mirror xmir -1 1 $mX $mY
proc mx {x} {global mX; return [expr {$mX - $x}]}
proc my {y} {global mY; return [expr {$mY + $y}]}
# the load row centred on the centre line, 15.8 um above the core (the output channel between)
set yc1 [lindex $lb(rot_core) 3]
set lX [expr {$C - 31.5}]
set lY [expr {$yc1 + 15.8 - [lindex $lb(rot_load) 1]}]
place rot_load xload 1 1 $lX $lY
# the followers, turned over (IN at the bottom), their bottoms level with the load row's
set bY [expr {$lY + [lindex $lb(rot_load) 1] + [lindex $lb(rot_buffer) 3]}]
set gap 6.0
set bw [expr {$bxr - $bxl}]
set PIM [expr {$lX + [lindex $lb(rot_load) 0] - 4.0 + $bxl}]
set PIP [expr {$PIM - 2*$bxr - $gap}]
set xgI [expr {$PIP + $bxr + $gap/2.0}]
set xgQ [expr {2*$C - $xgI}]
set PQP [expr {$xgQ - $gap/2.0 - $bxr}]
set PQM [expr {$xgQ + $gap/2.0 + $bxr}]
# P followers as drawn (tail on the right), M followers mirrored (tail on the left)
place rot_buffer xbip  1 -1 $PIP $bY
place rot_buffer xbim -1 -1 $PIM $bY
place rot_buffer xbqp  1 -1 $PQP $bY
place rot_buffer xbqm -1 -1 $PQM $bY
array set bP [list BBIP [list $PIP 1 OIP] BBIM [list $PIM -1 OIM] BBQP [list $PQP 1 OQP] BBQM [list $PQM -1 OQM]]
proc bx {b x} {global bP; lassign $bP($b) P s; return [expr {$P + $s*$x}]}
proc by {y} {global bY; return [expr {$bY - $y}]}

# ---- rings: VSS outside, VDDA, VDDD inside; the macro's edge is the VSS ring's ----
set yIn1 [expr {$lY + [lindex $lb(rot_load) 3] + 4.5}]   ;# the rings' inner edge at the top
set xIn0 [expr {$mX - [lindex $lb(rot_mirror) 2] - 2.25}] ;# and at the left
set yIn0 -26.5
set xIn1 [expr {2*$C - $xIn0}]
set k 0
foreach net {VDDD VDDA VSS} {
    set a [expr {$k*($rw+$rgap)}]
    set ring($net) [list [expr {$xIn0-$a-$rw}] [expr {$yIn0-$a-$rw}] [expr {$xIn1+$a+$rw}] [expr {$yIn1+$a+$rw}]]
    lassign $ring($net) x0 y0 x1 y1
    R metal6 $x0 $y0 $x1 [expr {$y0+$rw}]
    R metal6 $x0 [expr {$y1-$rw}] $x1 $y1
    R metal6 $x0 $y0 [expr {$x0+$rw}] $y1
    R metal6 [expr {$x1-$rw}] $y0 $x1 $y1
    # the centre lines of its four sides
    set rc($net) [list [expr {$x0+$rw/2}] [expr {$y0+$rw/2}] [expr {$x1-$rw/2}] [expr {$y1-$rw/2}]]
    incr k
}
lassign $ring(VSS) X0 Y0 X1 Y1
# a ring tap: TopVia1 from a metal5 strap of width w at x onto ring NET's side (b bottom, t top)
proc rtap {net side x w} {
    global rc rw
    lassign $rc($net) cx0 cy0 cx1 cy1
    set y [expr {$side eq "b" ? $cy0 : $cy1}]
    VA 5 [expr {$x-$w/2.0}] [expr {$y-$rw/2+0.4}] [expr {$x+$w/2.0}] [expr {$y+$rw/2-0.4}]
    return $y
}

# ---- bottom channel ----
set ycb [expr {[lindex $lb(rot_core) 1] - 1.5}]     ;# where the sources turn down on metal4
# NA first and NB last: the two DAC nodes far apart
set tracks {NA DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5 S0 S1 S2 S3 S4 S5 S6 S7 NB}
set i 0
foreach t $tracks {set yt($t) [expr {$ycb - 1.5 - $i*$tp}]; incr i}
set pins {DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5 S0 S1 S2 S3 S4 S5 S6 S7 VDDD}
set i 0
set xp0 [expr {$C - $pp*([llength $pins]-1)/2.0}]
foreach p $pins {set xpin($p) [expr {$xp0 + $i*$pp}]; incr i}
# a control net: its source's metal4 from (xs, ys) down to its track, the track (metal3) to its
# pin's x, metal2 down to the bottom edge
proc ctrl {net xs ys} {
    global yt xpin Y0
    set y $yt($net)
    VWl 4 $net $xs $ys $y
    V 3 $xs $y
    HWl 3 $net $y [expr {min($xs, $xpin($net))-0.15}] [expr {max($xs, $xpin($net))+0.15}]
    V 2 $xpin($net) $y
    VWl 2 $net $xpin($net) $Y0 $y
    R metal2 [expr {$xpin($net)-0.15}] $Y0 [expr {$xpin($net)+0.15}] [expr {$Y0+1.0}]
}
# DA: each line (0.28, as the core draws it) left on metal3 out of the core's side to its own metal4 column (the highest
# outermost, so that none crosses another), then down
set xcl [lindex $lb(rot_core) 0]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$xcl - 2.36 - 1.0*$k}]
    set y [lindex $ya $k]
    HWl 3 DA$k $y [expr {$x-0.15}] [expr {$xDAr+0.2}] 0.28
    V 3 $x $y
    ctrl DA$k $x $y
}
set xcr [lindex $lb(rot_core) 2]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$xcr + 1.76 + 1.0*$k}]
    set y [lindex $ya $k]
    HWl 3 DB$k $y [expr {$xDBr-0.2}] [expr {$x+0.15}] 0.28
    V 3 $x $y
    ctrl DB$k $x $y
}
# S: metal3 to metal4 at the line, metal4 down 0.6, metal5 down past the lower array, metal4 again
# below the core
foreach p {0 1 2 3 4 5 6 7} {
    set n [lindex $slices $p]
    set xu [lindex $xSs $p]
    set x [lindex $xSl $p]
    V 3 $xu $ylc
    VW 4 $xu [expr {$ylc-0.6}] $ylc
    V 4 $xu [expr {$ylc-0.6}]
    if {$x != $xu} {
        VWl 5 S$n $xu [expr {$ySj-0.15}] [expr {$ylc-0.6}]
        HWl 5 S$n $ySj [expr {min($x,$xu)-0.15}] [expr {max($x,$xu)+0.15}]
        VWl 5 S$n $x $ycb [expr {$ySj+0.15}]
    } else {
        VWl 5 S$n $x $ycb [expr {$ylc-0.6}]
    }
    len S$n 0.6
    V 4 $x $ycb
    ctrl S$n $x $ycb
}
# NA, NB: their trunks carried down on metal5 below the core, then along to the right edge
foreach net {NA NB} x [list $xNA $xNB] {
    VWl 5 $net $x $ycb [expr {$ytr0+0.4}] $wNN
    VA 4 [expr {$x-0.3}] [expr {$ycb-0.2}] [expr {$x+0.3}] [expr {$ycb+0.2}]
    VWl 4 $net $x $ycb $yt($net) 0.6
    V 3 $x $yt($net)
    HWl 3 $net $yt($net) [expr {$x-0.15}] $X1
    R metal3 [expr {$X1-1.0}] [expr {$yt($net)-0.15}] $X1 [expr {$yt($net)+0.15}]
    set pinr($net) [list metal3 [expr {$X1-1.0}] [expr {$yt($net)-0.15}] $X1 [expr {$yt($net)+0.15}]]
}

# ---- output channel: shields (VSS) and tracks, bottom to top ----
set yo0 [expr {$yc1 + 2.3}]
set orows {VSS OIP VSS OIM VSS OQP VSS OQM VSS}
set i 0
foreach r $orows {
    set y [expr {$yo0 + $i*$op}]
    if {$r ne "VSS"} {set yo($r) $y} else {lappend yshield $y}
    incr i
}
set yo1 [expr {$yo0 + ($i-1)*$op}]
# the channel's ends: a metal4 bar joining the shields, 4 um beyond the farthest follower input
set xoL [expr {$PIP - 16.0}]
set xoR [expr {2*$C - $xoL}]
foreach y $yshield {HW 4 $y $xoL $xoR $ow}
foreach x [list $xoL $xoR] {VW 4 $x [expr {$yo0-$ow/2}] [expr {$yo1+$ow/2}] 0.6}
# each output: the switch row's line up on metal5, its track, metal3 up to the load's pad and to
# its follower's input; the taps' x span and the vertical lengths
set yInF [by $bINy]
foreach {net b} {OIP BBIP OIM BBIM OQP BBQP OQM BBQM} {
    set x [dict get $xO $net]
    set y $yo($net)
    V 3 $x $yOUT
    VW 4 $x $yOUT [expr {$yOUT+0.6}]
    V 4 $x [expr {$yOUT+0.6}]
    VW 5 $x [expr {$yOUT+0.6}] $y
    V 4 $x $y
    set xl [expr {$lX + [dict get $lpad $net]}]
    set yl [expr {$lY + $lpady}]
    V 3 $xl $y
    VW 3 $xl $y $yl 0.4
    V 2 $xl $yl
    set xf [bx $b $bIN]
    V 3 $xf $y
    VW 3 $xf $y $yInF 0.4
    V 2 $xf $yInF
    set xs [lsort -real [list $x $xl $xf]]
    set span($net) [list [lindex $xs 0] [lindex $xs end]]
    set vert($net) [expr {($yl - $yOUT) + ($yInF - $y)}]
    set xfol($net) $xf
}
# equal lengths: each track is carried on beyond its follower (its open end) to the longest
set lmax 0.0
foreach net {OIP OIM OQP OQM} {
    lassign $span($net) a b
    set tot($net) [expr {$b - $a + $vert($net)}]
    set lmax [expr {max($lmax, $tot($net))}]
}
foreach net {OIP OIM OQP OQM} {
    lassign $span($net) a b
    set ext [expr {$lmax - $tot($net)}]
    # the open end points away from the centre line, past the follower
    if {$xfol($net) < $C} {set a [expr {$a - $ext}]} else {set b [expr {$b + $ext}]}
    if {$a < $xoL + 1.0 || $b > $xoR - 1.0} {error "the $net track ($a to $b) runs past the channel's end"}
    HW 4 $yo($net) $a $b $ow
    set wl($net) [expr {$b - $a + $vert($net)}]
    set oext($net) $ext
}
# the shields' ends to the VSS ring (metal5 up the channel's sides)
foreach x [list $xoL $xoR] {
    VA 4 [expr {$x-0.3}] [expr {$yo1-0.2}] [expr {$x+0.3}] [expr {$yo1+0.2}]
    VW 5 $x [expr {$yo1-0.2}] [lindex $rc(VSS) 3] 1.0
    rtap VSS t $x 1.0
}

# ---- the followers' outputs, VBSF, and their rails ----
set yOUTm [by $bOUTy]
set yVBm [by $bVBy]
foreach {b xo} [list BBIP [expr {$xgI-1.5}] BBIM [expr {$xgI+1.5}] BBQP [expr {$xgQ-1.5}] BBQM [expr {$xgQ+1.5}]] {
    # OUT: via2 on the drain bar, metal3 out of the tail's side to the gap, up to the top edge
    set x [bx $b $bOUTx]
    V 2 $x $yOUTm
    HWl 3 $b $yOUTm $x $xo 0.4
    VWl 3 $b $xo [expr {$yOUTm-0.2}] $Y1 0.4
    set pint($b) [list metal3 [expr {$xo-0.2}] [expr {$Y1-1.0}] [expr {$xo+0.2}] $Y1]
    # VBSF: via1 on the tail's gate line, metal2 to the gap's centre
    set x [bx $b $bVBx]
    set xg [expr {$b in {BBIP BBIM} ? $xgI : $xgQ}]
    V 1 $x $yVBm
    HWl 2 VBSF $yVBm [expr {min($x,$xg)-0.15}] [expr {max($x,$xg)+0.15}] 0.3
    # VDDA: the bar carried out of the outer side, stacked up to metal5 and the VDDA ring
    lassign $bP($b) P s
    set xe [bx $b $bxl]
    set xv [expr {$xe - $s*1.0}]
    HW 2 [by $bVDy] [expr {min($xe,$xv)-0.2}] [expr {max($xe,$xv)+0.2}] 0.4
    set xv5 [stack 2 5 $xv [by $bVDy] [expr {-$s*0.6}]]
    VW 5 $xv5 [expr {[by $bVDy]-0.15}] [lindex $rc(VDDA) 3] 1.0
    rtap VDDA t $xv5 1.0
    set vdda_len($b) [expr {[lindex $rc(VDDA) 3] - [by $bVDy]}]
    # VSS: a stack on the substrate ring's top side (the drawn bottom), up to metal5 and the ring
    set xs [bx $b -3.5]
    set xs5 [stack 1 5 $xs [by $bRy] [expr {$s*0.6}]]
    VW 5 $xs5 [expr {[by $bRy]-0.15}] [lindex $rc(VSS) 3] 1.0
    rtap VSS t $xs5 1.0
    set vss_len($b) [expr {[lindex $rc(VSS) 3] - [by $bRy]}]
}
# VBSF: metal2 pieces meet at each gap's centre, up on metal4 to a line over the top of the rows
set yVBt [expr {$yIn1 - 2.0}]
foreach xg [list $xgI $xgQ] {
    stack 2 4 [expr {$xg-0.6}] $yVBm 0.6
    VWl 4 VBSF $xg $yVBm $yVBt 0.6
}
# from the mirror's trunk up past the IREF and VBN lines, left beyond the output channel, up to the
# top line, and along it to the Q pair
set xm_vbsf [mx [dict get $mtr VBSF]]
set ymt [my $mty1]
set yVBm1 [expr {$yVBN + 3.4}]
set xVBl [expr {$xoL - 4.0}]
VWl 5 VBSF $xm_vbsf [expr {$ymt-0.5}] $yVBm1 0.6
V 4 $xm_vbsf $yVBm1
HWl 4 VBSF $yVBm1 $xVBl $xm_vbsf 0.6
V 4 $xVBl $yVBm1
VWl 5 VBSF $xVBl $yVBm1 $yVBt 0.6
V 4 $xVBl $yVBt
HWl 4 VBSF $yVBt [expr {$xVBl-0.3}] [expr {$xgQ+0.3}] 0.6

# ---- VBN and IREF from the mirror ----
set xm_vbn [mx [dict get $mtr VBN]]
VWl 5 VBN $xm_vbn [expr {$ymt-0.5}] $yVBN 0.6
V 4 $xm_vbn $yVBN
R metal4 [expr {$xm_vbn-0.15}] [expr {$yVBN-0.15}] [expr {$xm_vbn+0.75}] [expr {$yVBN+0.15}]
V 3 [expr {$xm_vbn+0.6}] $yVBN
HWl 3 VBN $yVBN [expr {$xm_vbn+0.45}] [expr {$xVBN+0.2}]
set xm_iref [mx [dict get $mtr IREF]]
set yIR [expr {$yVBN + 1.85}]
VWl 5 IREF $xm_iref [expr {$ymt-0.5}] $yIR 0.6
V 4 $xm_iref $yIR
R metal4 [expr {$xm_iref-0.75}] [expr {$yIR-0.15}] [expr {$xm_iref+0.15}] [expr {$yIR+0.15}]
V 3 [expr {$xm_iref-0.6}] $yIR
HWl 3 IREF $yIR $X0 [expr {$xm_iref-0.45}]
set pinl(IREF) [list metal3 $X0 [expr {$yIR-0.15}] [expr {$X0+1.0}] [expr {$yIR+0.15}]]

# ---- straps into the leaves' rails ----
# mirror: its VSS and VDDA trunks carried down on metal5 from their lower ends to the rings
set ymb [my $mty0]
foreach net {VSS VDDA} {
    set x [mx [dict get $mtr $net]]
    set yr [lindex $rc($net) 1]
    VW 5 $x [expr {$yr-0.5}] [expr {$ymb+0.5}] 2.0
    rtap $net b $x 2.0
    set mstrap($net) [expr {$ymb - $yr}]
}
# core VSS: six metal5 straps from the VSS ring onto the bottom strap, clear of the S and NA/NB
# stubs; VDDD: its two verticals carried down on metal4 to the VDDD ring
set xcs {-6.0 6.9 19.85 36.25 49.2 62.1}
lassign $vssb sx0 sy0 sx1 sy1
foreach x $xcs {
    VW 5 $x [expr {[lindex $rc(VSS) 1]-0.5}] [expr {$sy1-0.1}] 1.5
    VA 4 [expr {$x-0.6}] [expr {$sy0+0.15}] [expr {$x+0.6}] [expr {$sy1-0.15}]
    rtap VSS b $x 1.5
}
set yvr [lindex $rc(VDDD) 1]
foreach x $xVDDD {
    VW 4 $x [expr {$yvr+1.7}] [expr {$yVDDD0+0.5}] 2.0
    VW 5 $x [expr {$yvr-0.5}] [expr {$yvr+2.6}] 2.0
    VA 4 [expr {$x-0.7}] [expr {$yvr+1.7}] [expr {$x+0.7}] [expr {$yvr+2.3}]
    rtap VDDD b $x 2.0
}
# load VDDA: metal4 over the strap's middle with via3 at both sides, metal5 up from its middle
lassign $lstrap a b c d
set lsx0 [expr {$lX + $a}]; set lsx1 [expr {$lX + $c}]
set lsy0 [expr {$lY + $b}]; set lsy1 [expr {$lY + $d}]
R metal4 [expr {$C-9.0}] [expr {$lsy0+0.5}] [expr {$C+9.0}] [expr {$lsy1-0.5}]
foreach s {-1 1} {
    VA 3 [expr {$C+$s*5.0-2.5}] [expr {$lsy0+0.8}] [expr {$C+$s*5.0+2.5}] [expr {$lsy1-0.8}]
}
VA 4 [expr {$C-1.5}] [expr {$lsy0+0.8}] [expr {$C+1.5}] [expr {$lsy1-0.8}]
VW 5 $C [expr {$lsy0+0.5}] [lindex $rc(VDDA) 3] 3.6
rtap VDDA t $C 3.6
set lvdda_len [expr {[lindex $rc(VDDA) 3] - ($lsy0+$lsy1)/2.0}]
# load VSS: a stack on its substrate ring's top side, up to metal5 and the VSS ring
set ylr [expr {$lY + $lring}]
foreach x [list [expr {$C-20.0}] [expr {$C+20.0}]] s {1 -1} {
    set x5 [stack 1 5 $x $ylr [expr {$s*0.6}]]
    VW 5 $x5 [expr {$ylr-0.15}] [lindex $rc(VSS) 3] 1.0
    rtap VSS t $x5 1.0
}

# ---- supply pins ----
# VDDA and VSS on the left edge: VDDA on metal5 from its ring under the VSS ring, VSS on the ring
set yP [expr {($Y0 + $Y1)/2.0}]
lassign $rc(VDDA) cx0
VW 5 $cx0 [expr {$yP-3.0}] [expr {$yP+3.0}] 2.0
R metal5 $X0 [expr {$yP+1.0}] $cx0 [expr {$yP+3.0}]
VA 5 [expr {$cx0-1.2}] [expr {$yP-2.0}] [expr {$cx0+1.2}] [expr {$yP+2.0}]
set pinl(VDDA) [list metal5 $X0 [expr {$yP+1.0}] [expr {$X0+1.0}] [expr {$yP+3.0}]]
set pinl(VSS) [list metal6 $X0 [expr {$yP-8.0}] [expr {$X0+1.0}] [expr {$yP-4.0}]]
# VDDD on the bottom edge (metal2, the last pin), stacked up to its ring
set x $xpin(VDDD)
set yv [lindex $rc(VDDD) 1]
VW 2 $x $Y0 $yv 1.0
set x5 [stack 2 5 $x $yv -0.6]
VW 5 $x5 [expr {$yv-0.5}] [expr {$yv+0.5}] 1.0
rtap VDDD b $x5 1.0

# ---- labels ----
# ports in the schematic's order; then the inner nets (no port), named for the extraction
set order {VDDA VDDD VSS IREF DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5 S0 S1 S2 S3 S4 S5 S6 S7 BBIP BBIM BBQP BBQM NA NB}
foreach p {DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5 S0 S1 S2 S3 S4 S5 S6 S7} {
    set pinb($p) [list metal2 [expr {$xpin($p)-0.15}] $Y0 [expr {$xpin($p)+0.15}] [expr {$Y0+1.0}]]
}
set pinb(VDDD) [list metal2 [expr {$xpin(VDDD)-0.5}] $Y0 [expr {$xpin(VDDD)+0.5}] [expr {$Y0+1.0}]]
foreach p $order {
    foreach a {pinl pinb pint pinr} {if {[info exists ${a}($p)]} {set r [set ${a}($p)]}}
    lassign $r layer x1 y1 x2 y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $p FreeSans 0 0 0 0 c $layer
    port make
}
foreach net {OIP OIM OQP OQM} {
    set x [expr {[lindex $span($net) 0] + 0.5}]
    box [g [dict get $xO $net]]um [g $yo($net)]um [g [dict get $xO $net]]um [g $yo($net)]um
    label $net FreeSans 0 0 0 0 c metal4
}
box [g [expr {$xVBN-1.0}]]um [g $yVBN]um [g [expr {$xVBN-1.0}]]um [g $yVBN]um
label VBN FreeSans 0 0 0 0 c metal3
box [g $C]um [g $yVBt]um [g $C]um [g $yVBt]um
label VBSF FreeSans 0 0 0 0 c metal4

# ---- joining wires' lengths ----
foreach net {OIP OIM OQP OQM} {
    puts "wire_len $net = [format %.2f $wl($net)] um (track [format %.2f [expr {$wl($net)-$vert($net)}]], open end [format %.2f $oext($net)])"
}
foreach net {BBIP BBIM BBQP BBQM VBN VBSF IREF NA NB DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5 S0 S1 S2 S3 S4 S5 S6 S7} {
    puts "wire_len $net = [format %.2f $wl($net)] um"
}

# ---- ring drops ----
# From the ring's pin to the leaf: the ring's path (TopMetal1, both ways round in parallel), then
# the strap (metal5, or metal4 for VDDD) at the leaf's current; via arrays left out.
proc ringpath {net x y} {
    # the length along the ring from the pin's point (left side, yP) to (x, y) both ways round
    global rc yP
    lassign $rc($net) x0 y0 x1 y1
    set per [expr {2*(($x1-$x0)+($y1-$y0))}]
    # unrolled position: from (x0, yP) up the left side, along the top, down the right, along the bottom
    if {abs($x - $x0) < 0.01} {set s [expr {$y - $yP}]
    } elseif {abs($y - $y1) < 0.01} {set s [expr {($y1-$yP) + ($x-$x0)}]
    } elseif {abs($x - $x1) < 0.01} {set s [expr {($y1-$yP) + ($x1-$x0) + ($y1-$y)}]
    } else {set s [expr {($y1-$yP) + ($x1-$x0) + ($y1-$y0) + ($x1-$x)}]}
    set s [expr {fmod($s + $per, $per)}]
    return [expr {$s*($per-$s)/$per}]
}
proc rdrop {net x y i rstrap} {
    global rtm1 rw
    set r [expr {$rtm1 * [ringpath $net $x $y] / $rw + $rstrap}]
    return [expr {$i * $r * 1e3}]
}
set yb_ [lindex $rc(VSS) 1]; set yt_ [lindex $rc(VSS) 3]
# core: six straps share the VSS current
set d [rdrop VSS $C $yb_ $i_core_vss [expr {$rsm * (($sy1 - $yb_)/1.5)/[llength $xcs]}]]
puts "ring_drop_mv rot_core = [format %.3f $d] (VSS, [format %.2f [expr {$i_core_vss*1e3}]] mA)"
set d [rdrop VDDD [lindex $xVDDD 0] [lindex $rc(VDDD) 1] $i_vddd [expr {$rsm * (($yVDDD0 - $yvr)/2.0)/2.0}]]
puts "ring_drop_mv rot_core_vddd = [format %.3f $d] (VDDD, [format %.2f [expr {$i_vddd*1e3}]] mA)"
set d [rdrop VDDA $C [lindex $rc(VDDA) 3] $i_load [expr {$rsm * $lvdda_len / 3.6}]]
puts "ring_drop_mv rot_load = [format %.3f $d] (VDDA, [format %.2f [expr {$i_load*1e3}]] mA)"
foreach b {BBIP BBIM BBQP BBQM} {
    set inst [string map {BB xb} [string tolower $b]]
    set dv [rdrop VDDA [bx $b $bxl] [lindex $rc(VDDA) 3] $i_buf [expr {$rsm * $vdda_len($b) / 1.0}]]
    set ds [rdrop VSS [bx $b -3.5] [lindex $rc(VSS) 3] $i_buf [expr {$rsm * $vss_len($b) / 1.0}]]
    puts "ring_drop_mv rot_buffer $inst = [format %.3f $dv] (VDDA), [format %.3f $ds] (VSS), [format %.2f [expr {$i_buf*1e3}]] mA"
}
set dv [rdrop VDDA [mx [dict get $mtr VDDA]] [lindex $rc(VDDA) 1] $i_mir [expr {$rsm * $mstrap(VDDA) / 2.0}]]
set ds [rdrop VSS [mx [dict get $mtr VSS]] [lindex $rc(VSS) 1] $i_mir [expr {$rsm * $mstrap(VSS) / 2.0}]]
puts "ring_drop_mv rot_mirror = [format %.3f $dv] (VDDA), [format %.3f $ds] (VSS), [format %.2f [expr {$i_mir*1e3}]] mA"

# ---- wells: the leaves' isolated wells where they are placed ----
# each line x1 y1 x2 y2 xn yn xp yp (extract.tcl), turned with its leaf
proc wmap {line sx sy X Y} {
    lassign $line x1 y1 x2 y2 xn yn xp yp
    set a [expr {$X + $sx*$x1}]; set b [expr {$X + $sx*$x2}]
    set c [expr {$Y + $sy*$y1}]; set d [expr {$Y + $sy*$y2}]
    return [list [expr {min($a,$b)}] [expr {min($c,$d)}] [expr {max($a,$b)}] [expr {max($c,$d)}] \
        [expr {$X + $sx*$xn}] [expr {$Y + $sy*$yn}] [expr {$X + $sx*$xp}] [expr {$Y + $sy*$yp}]]
}
set wout {}
foreach {cell sx sy X Y} [list rot_mirror -1 1 $mX $mY  rot_buffer 1 -1 $PIP $bY  rot_buffer -1 -1 $PIM $bY \
                               rot_buffer 1 -1 $PQP $bY  rot_buffer -1 -1 $PQM $bY] {
    set f [open ../$cell/$cell.wells]
    foreach line [split [string trim [read $f]] "\n"] {
        if {[string trim $line] eq ""} continue
        lappend wout [wmap $line $sx $sy $X $Y]
    }
    close $f
}
set f [open $top.wells w]
foreach w $wout {puts $f [join [lmap v $w {format %.3f $v}] " "]}
close $f
puts "wells = [llength $wout]"

# ---- bottom pins, for the decoder ----
puts "pins_bottom = [join [lmap p $pins {format {%s %.2f} $p $xpin($p)}] {, }]"

select top cell
set b [box values]
puts "bbox = $b"
puts "area_um2 = [format %.0f [expr {([lindex $b 2]-[lindex $b 0])*([lindex $b 3]-[lindex $b 1])}]]"
writeall force $top
gds write $top.gds
quit -noprompt
