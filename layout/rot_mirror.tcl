#--------------------------------------------------------------------------------------------------
# rot_mirror.tcl: the bias mirror, the VBN follower and the tail boost
#--------------------------------------------------------------------------------------------------
# Magic runs it in build/layout/rot_mirror. Every coordinate is in um.
# Five rows, bottom to top: the L 2 um NMOS (reference, input and their like-sized copies, interleaved
# fingers), the small NMOS with the tail-boost replica MSr in its isolated well, the follower Mf in its
# isolated well, the PMOS mirror Mpd/Mps (interleaved fingers) and the small PMOS. Each row has its
# own channels: strips jog down on metal2 to metal3 lines below it, gates jog up to lines above it.
# Every line runs left to its net's metal5 trunk; the trunks carry the ports. Metal4 rails over the
# first and fourth rows take the VSS and VDDA sources.

# ---- parameters ----
set top   rot_mirror
set px    3.3      ;# finger pitch of the interleaved rows
set lp    0.7      ;# metal3 line pitch
set lw    0.3      ;# metal3 line width
set jw    0.2      ;# metal2 jog width (0.51 um strip pitch at L 0.13 leaves 0.31)
set rsm4  0.088    ;# metal4 sheet resistance, ohm/sq (kit's Magic extraction, typical)
set wrn   2.6      ;# metal4 VSS rail over the NMOS row
set wrp   9.0      ;# metal4 VDDA rail over the PMOS row
set iref  50.0e-6  ;# reference current
set em    1.4      ;# deep n-well beyond the active inside it (1.24 at least)

# ---- drawing helpers (g, R, VW, HW, pin and subring are shared) ----
source [file join [file dirname [info script]] draw.tcl]
# via n (metal n to n+1) with a 0.2 cut and 0.05 of each metal around it
proc V {n x y} {
    foreach m [list metal$n metal[expr {$n+1}]] {R $m [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]}
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc upto {n} {set r {}; for {set i 0} {$i < $n} {incr i} {lappend r $i}; return $r}

# ---- one kit device, its diffusion centre at (x, y), upright ----
# Returns a dict: strips (x of each source/drain strip, the left one a drain), gates (x), gy (gate
# contact y), y and w.
set ndev 0
proc dev {type x y pars} {
    global ndev
    incr ndev
    set name d$ndev
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$pars botc 0
    # the generator centres the cell; its diffusion sits 0.095 below the centre (gate contact on top)
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    move to [g [expr {$x - ($bx2-$bx1)/2.0}]]um [g [expr {$y + 0.095 - ($by2-$by1)/2.0}]]um
    select clear
    dict with pars {}
    set p [expr {$l + 0.38}]
    set sx [lmap i [upto [expr {$nf+1}]] {expr {$x + ($i - $nf/2.0)*$p}}]
    set gx [lmap i [upto $nf] {expr {$x + ($i - ($nf-1)/2.0)*$p}}]
    return [dict create strips $sx gates $gx gy [expr {$y + $w/2.0 + 0.22}] y $y w $w]
}

# A device in an isolated well is flattened into the top cell: Magic gives a subcell's device its own
# body node, not the p-well painted round it. Its generator's labels go with it.
proc inwell {} {
    global ndev
    select clear
    select cell d$ndev
    lassign [box values] x1 y1 x2 y2
    flatten -doinplace d$ndev
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase labels
    select clear
}

# ---- lines and trunks ----
# A line is a metal3 wire at y for NET; the script records the x it must reach, and draws it from
# the net's trunk to there at the end. A jog is metal2 from a terminal to a line, with via2 there.
proc line {key net y} {global lines; dict set lines $key [list $net $y -1e9]}
proc reach {key x} {
    global lines
    lassign [dict get $lines $key] net y xm
    dict set lines $key [list $net $y [expr {max($xm, $x)}]]
}
proc jog {x y0 key} {
    global lines jw
    set y1 [lindex [dict get $lines $key] 1]
    VW 2 $x $y0 $y1 $jw
    V 2 $x $y1
    reach $key $x
}
# strips of device D jog down: NETS gives each strip's line key ("-" leaves it)
proc strips {d keys} {
    foreach x [dict get $d strips] k $keys {if {$k ne "-"} {jog $x [dict get $d y] $k}}
}
proc gate {d key {i 0}} {jog [lindex [dict get $d gates] $i] [dict get $d gy] $key}
# a dummy: its strips and gate shorted on metal2 across the cell's top
proc short {d} {
    set sx [dict get $d strips]
    R metal2 [expr {[lindex $sx 0]-0.1}] [expr {[dict get $d y]+[dict get $d w]/2.0-0.3}] \
        [expr {[lindex $sx end]+0.1}] [expr {[dict get $d gy]+0.1}]
}
# a source strip's via2/via3 stack up to a metal4 rail over the row
proc railvia {d i} {
    set x [lindex [dict get $d strips] $i]
    set y [dict get $d y]; set h [expr {[dict get $d w]/2.0 - 0.35}]
    R metal2 [expr {$x-0.1}] [expr {$y-$h}] [expr {$x+0.1}] [expr {$y+$h}]
    R metal3 [expr {$x-0.1}] [expr {$y-$h}] [expr {$x+0.1}] [expr {$y+$h}]
    R via2 [expr {$x-0.1}] [expr {$y-$h+0.05}] [expr {$x+0.1}] [expr {$y-0.1}]
    R via3 [expr {$x-0.1}] [expr {$y+0.1}] [expr {$x+0.1}] [expr {$y+$h-0.05}]
}
# a tap strip (psub or nsub) from x1 to x2 at y, metal1 on it, tied up to line KEY at both ends
# a tap bar: diffusion 0.5 wide, contacts 0.16 wide stopping 0.2 short of its ends, metal1 0.3
proc bar {kind x1 y1 x2 y2} {
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    set along [expr {$x2-$x1 > $y2-$y1}]
    foreach {layer across end} [list ${kind}diff 0.25 0 ${kind}diffcont 0.08 0.2 metal1 0.15 0.1] {
        if {$along} {
            R $layer [expr {$x1+$end}] [expr {$cy-$across}] [expr {$x2-$end}] [expr {$cy+$across}]
        } else {
            R $layer [expr {$cx-$across}] [expr {$y1+$end}] [expr {$cx+$across}] [expr {$y2-$end}]
        }
    }
}
proc tap {kind x1 x2 y key} {
    bar $kind $x1 $y $x2 $y
    # via1 at each end, via2 0.6 further out (no stacked vias)
    foreach x [list [expr {$x1+0.35}] [expr {$x2-0.35}]] s {-1 1} {
        V 1 $x $y
        HW 2 $y [expr {$x-0.15}] [expr {$x+$s*0.75}] 0.3
        V 2 [expr {$x+$s*0.6}] $y
        reach $key [expr {$x+$s*0.6}]
    }
}

# ---- isolated p-well: deep n-well in the box, the kit's n-well ring with its n-taps on metal1,
# p-well inside the ring; the rectangle and two tap points go to CELL.wells (the n-tap point near
# the ring's corner, where its metal1 carries no contact) ----
# The kit's ring reaches 0.365 into the deep n-well; the ring of n-well over deep n-well must be 0.62
# wide, so n-well is painted 0.8 in from the edge all round, and the p-well inside that.
proc isowell {x1 y1 x2 y2 xp yp} {
    global wells
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    sg13g2::deep_nwell_draw
    R nwell $x1 $y1 $x2 [expr {$y1+0.8}]
    R nwell $x1 [expr {$y2-0.8}] $x2 $y2
    R nwell $x1 $y1 [expr {$x1+0.8}] $y2
    R nwell [expr {$x2-0.8}] $y1 $x2 $y2
    R pwell [expr {$x1+0.8}] [expr {$y1+0.8}] [expr {$x2-0.8}] [expr {$y2-0.8}]
    lappend wells [list $x1 $y1 $x2 $y2 [expr {$x1-0.03}] [expr {$y1+0.05}] $xp $yp]
}
# the ring's n-tap metal1 at its bottom edge, tied down by a jog to line KEY
proc ringtie {x y1 key} {
    set y [expr {$y1 - 0.03}]
    R metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    V 1 $x $y
    jog $x $y $key
}

# ---- the rows' vertical plan ----
# A row: the lines BELOW (its strips' nets), its tap strip under a line of TAPNET, the devices (height
# H), then the lines ABOVE (its gates' nets). Returns the devices' diffusion centre and the tap's y;
# lines are keyed ROW:NET (below) and ROW:gNET (above).
set ycur 0.0
proc row {name below tapnet h above {gap 1.2}} {
    global ycur lp
    foreach n $below {line $name:$n $n $ycur; set ycur [expr {$ycur + $lp}]}
    set ytap ""
    if {$tapnet ne ""} {
        set ytap [expr {$ycur + 0.1}]
        line $name:tap $tapnet $ytap
        set ycur [expr {$ycur + 0.8}]
    } else {set ycur [expr {$ycur + 0.2}]}
    set yd [expr {$ycur + $h/2.0}]
    set ycur [expr {$ycur + $h + 0.8}]
    foreach n $above {line $name:g$n $n $ycur; set ycur [expr {$ycur + $lp}]}
    set ycur [expr {$ycur + $gap}]
    return [list $yd $ytap]
}

load $top
select top cell
set wells {}

# ---- row N: the L 2 um NMOS, interleaved ----
# Min (input diode), Mn1 (its 1:1 copy) and Mref (reference) as three fingers each in the order of a
# 3 x 3 magic square: every one's centroid on site 5 of 9. Then Mfs (4), Mb1 (2), MSn (1) on a
# centre of their own. A dummy at each end of both groups.
set nrow {D Mn1 Min Mref Min Mref Mn1 Mref Mn1 Min D D Mfs Mb1 Mfs MSn Mfs Mb1 Mfs D}
array set nnet {Min {IREF IREF} Mn1 {PR IREF} Mref {XREF VBN} Mfs {VBN VBN} Mb1 {P1 VBN} MSn {TRK VBN}}
lassign [row N {IREF PR XREF VBN P1 TRK} VSS 3.6 {IREF VBN}] yN ytN
set x0 1.65
set fing {}
set i 0
foreach n $nrow {
    set x [expr {$x0 + $i*$px}]
    set w [expr {$i < 11 ? 3.125 : 3.0}]
    set d [dev sg13_lv_nmos $x $yN [list w $w l 2 nf 1]]
    railvia $d 1
    if {$n eq "D"} {
        short $d
    } else {
        lassign $nnet($n) dn gn
        strips $d [list N:$dn -]
        gate $d N:g$gn
        lappend fing [list $n [lindex [dict get $d strips] 1]]
    }
    incr i
}
set xNr [expr {$x0 + ($i-1)*$px + 1.4}]
tap psub -0.4 [expr {$xNr+0.4}] $ytN N:tap

# ---- row M: small NMOS, and MSr in its isolated well ----
# Mcas: replica of the on-switch (source XREF); Mbd: tail diode; MSt: tail replica; Mct: MOS cap
lassign [row M {SNS XREF VBSF SFR VSS VDDA} VSS 4.6 {VDDA VBSF SNS}] yM ytM
# x, parameters, the strips' lines, the gate's line
foreach {x pars keys gkey} {
    1.0  {w 3.06 l 0.13 nf 1} {M:SNS M:XREF} M:gVDDA
    4.0  {w 4 l 1 nf 1}       {M:VBSF M:VSS} M:gVBSF
    7.5  {w 4 l 1 nf 1}       {M:SFR M:VSS}  M:gVBSF
    15.5 {w 4 l 10 nf 1}      {M:VSS M:VSS}  M:gSNS
} {
    set d [dev sg13_lv_nmos $x $yM $pars]
    strips $d $keys
    gate $d $gkey
}
tap psub -0.4 22.0 $ytM M:tap
# MSr: drain and gate on VDDA, source and body on SFR; p-tap strip on its left inside the well
set xr 28.0
set d [dev sg13_lv_nmos $xr $yM {w 2.5 l 0.35 nf 1}]
inwell
strips $d {M:VDDA M:SFR}; gate $d M:gVDDA
set xpt [expr {$xr - 2.0}]
bar psub $xpt [expr {$yM-1.4}] $xpt [expr {$yM+1.4}]
V 1 $xpt [expr {$yM-1.1}]
jog $xpt [expr {$yM-1.1}] M:SFR
set wM [list [expr {$xpt-0.25-$em}] [expr {$yM-1.4-$em}] [expr {$xr+0.515+$em}] [expr {$yM+1.4+$em}]]
isowell {*}$wM $xpt $yM
ringtie [expr {$xr+1.2}] [lindex $wM 1] M:SFR

# ---- row F: the follower Mf in its isolated well ----
# 200/5 as two devices of ten 10 um fingers, the upper one turned over, gates facing each other
# across the SNS line, each gate jogged to it (the generator's joined gates break the metal2
# spacing at L 5 um); p-tap strips down both sides inside the well and one across it
set hF 10.55
lassign [row F {VDDA VBN} "" [expr {2*$hF + 2.8}] {} 1.6] yF
set yFa [expr {$yF - 1.4 - $hF/2.0}]
set yFb [expr {$yF + 1.4 + $hF/2.0}]
line F:SNS SNS $yF
set xF 30.0
set xFl [expr {$xF - 27.05}]; set xFr [expr {$xF + 27.05}]
set keys {}
for {set k 0} {$k <= 10} {incr k} {lappend keys [expr {$k % 2 ? "F:VBN" : "F:VDDA"}]}
set da [dev sg13_lv_nmos $xF $yFa {w 10 l 5 nf 10}]
inwell
strips $da $keys
for {set k 0} {$k < 10} {incr k} {gate $da F:SNS $k}
# the upper device: drawn upright, then turned about its diffusion centre; its strips reach the
# lines above, which run left like the others
set db [dev sg13_lv_nmos $xF $yFb {w 10 l 5 nf 10}]
select cell d$ndev
upsidedown
set b [box values]
move to [lindex $b 0]um [g [expr {[lindex $b 1] + 2*$yFb - ([lindex $b 1]+[lindex $b 3])}]]um
inwell
set ytopF [expr {$yFb + 5.0 + $em}]
line F:VDDAt VDDA [expr {$ytopF + 0.5}]
line F:VBNt VBN [expr {$ytopF + 0.5 + $lp}]
set ycur [expr {$ytopF + 0.5 + 2*$lp + 1.2}]
foreach x [dict get $db strips] k $keys {jog $x $yFb ${k}t}
foreach x [dict get $db gates] {jog $x [expr {2*$yFb - [dict get $db gy]}] F:SNS}
foreach xpt [list [expr {$xFl - 1.0}] [expr {$xFr + 1.0}]] {
    bar psub $xpt [expr {$yFa-4.5}] $xpt [expr {$yFb+4.5}]
    V 1 $xpt [expr {$yFa-4.2}]
    jog $xpt [expr {$yFa-4.2}] F:VBN
}
# a p-tap bar across the well between the two devices, under the SNS line, its metal1 joined to the
# side strips': with it no part of either device lies more than 12 um from a tie (the kit allows 20)
bar psub [expr {$xFl - 0.4}] $yF [expr {$xFr + 0.4}] $yF
HW 1 $yF [expr {$xFl - 1.0}] [expr {$xFr + 1.0}] 0.3
set wF [list [expr {$xFl - 1.25 - $em}] [expr {$yFa - 5.0 - $em}] [expr {$xFr + 1.25 + $em}] $ytopF]
isowell {*}$wF [expr {$xFl - 1.0}] $yF
ringtie [lindex [dict get $da gates] 0] [lindex $wF 1] F:VBN

# ---- row P: the PMOS mirror Mpd/Mps, interleaved ABBA ----
set prow {D Mpd Mps Mps Mpd Mpd Mps Mps Mpd Mpd Mps Mps Mpd Mpd Mps Mps Mpd D}
array set pnet {Mpd PR Mps SNS}
lassign [row P {PR SNS} VDDA 10.7 {PR}] yP ytP
set i 0
foreach n $prow {
    set d [dev sg13_lv_pmos [expr {$x0 + $i*$px}] $yP {w 10 l 2 nf 1}]
    railvia $d 1
    if {$n eq "D"} {short $d} else {strips $d [list P:$pnet($n) -]; gate $d P:gPR}
    incr i
}
set xPr [expr {$x0 + ($i-1)*$px + 1.4}]

# ---- row Q: the small PMOS ----
# Mp1/Mp2 side by side (the 0.9 ratio), MSc, MSb, and MSx (the mixer device's copy)
lassign [row Q {P1 VBSF LIM TRK VDDA} VDDA 4.8 {P1 TRK SFR} 1.6] yQ ytQ
foreach {x pars keys gkey} {
    1.0  {w 4 l 0.5 nf 1}   {Q:P1 Q:VDDA}   Q:gP1
    3.5  {w 3.6 l 0.5 nf 1} {Q:VBSF Q:VDDA} Q:gP1
    6.0  {w 2 l 0.5 nf 1}   {Q:LIM Q:VDDA}  Q:gP1
    8.5  {w 4 l 0.5 nf 1}   {Q:VBSF Q:LIM}  Q:gTRK
    13.5 {w 3 l 0.13 nf 8 conn_gates 1} {Q:TRK Q:VDDA Q:TRK Q:VDDA Q:TRK Q:VDDA Q:TRK Q:VDDA Q:TRK} Q:gSFR
} {
    set d [dev sg13_lv_pmos $x $yQ $pars]
    strips $d $keys
    gate $d $gkey [expr {[dict get $pars nf]/2}]
}
# one n-well over both PMOS rows, n-taps under each row
R nwell -1.2 [expr {$ytP - 0.8}] [expr {$xPr + 1.2}] [expr {$yQ + 3.2}]
tap nsub -0.4 [expr {$xPr + 0.4}] $ytP P:tap
tap nsub -0.4 17.0 $ytQ Q:tap

# ---- trunks (metal5) left of the rows, and the lines drawn to them ----
set nets {VSS VDDA IREF VBN VBSF SNS XREF PR P1 SFR TRK LIM}
set xt [expr {-2.0}]
foreach n $nets {
    set wt [expr {$n in {VSS VDDA} ? 2.0 : 0.6}]
    set xt [expr {$xt - $wt/2.0}]
    set trunk($n) [list $xt $wt]
    set xt [expr {$xt - $wt/2.0 - 1.0}]
}
set yt0 -1.0
set yt1 [expr {$ycur + 0.5}]
foreach n $nets {lassign $trunk($n) x w; VW 5 $x $yt0 $yt1 $w}
dict for {key l} $lines {
    lassign $l net y xm
    if {$xm < -1e8} {error "line $key ($net) has no terminal"}
    set x [lindex $trunk($net) 0]
    HW 3 $y [expr {$x-0.65}] [expr {$xm+0.15}] $lw
    R metal4 [expr {$x-0.65}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R via3 [expr {$x-0.5}] [expr {$y-0.1}] [expr {$x-0.3}] [expr {$y+0.1}]
    R via4 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# the source rails: VSS over row N, VDDA over row P, each from its trunk
set xv [lindex $trunk(VSS) 0]
HW 4 $yN [expr {$xv-1.0}] $xNr $wrn
foreach dy {-0.6 0 0.6} {R via4 [expr {$xv-0.3}] [expr {$yN+$dy-0.1}] [expr {$xv+0.3}] [expr {$yN+$dy+0.1}]}
set xa [lindex $trunk(VDDA) 0]
HW 4 $yP [expr {$xa-1.0}] $xPr $wrp
foreach dy {-3 -1.5 0 1.5 3} {R via4 [expr {$xa-0.3}] [expr {$yP+$dy-0.1}] [expr {$xa+0.3}] [expr {$yP+$dy+0.1}]}

# ---- substrate ring round the block, tied to the VSS tap lines of rows N and M ----
set xr0 [expr {$xt - 1.5}]
set xr1 [expr {max([lindex $wF 2], $xNr, $xPr) + 2.5}]
set yr0 -2.5
set yr1 [expr {$yt1 + 1.5}]
# four bars, the sides' ends overlapping at the corners
foreach {x1 y1 x2 y2} [list $xr0 $yr0 $xr1 $yr0  $xr0 $yr1 $xr1 $yr1] {bar psub [expr {$x1-0.25}] $y1 [expr {$x2+0.25}] $y2}
foreach {x1 y1 x2 y2} [list $xr0 $yr0 $xr0 $yr1  $xr1 $yr0 $xr1 $yr1] {bar psub $x1 [expr {$y1-0.25}] $x2 [expr {$y2+0.25}]}
foreach key {N:tap M:tap} {
    set y [lindex [dict get $lines $key] 1]
    HW 3 $y [expr {$xr0+0.6}] [expr {$xv-0.5}] $lw
    V 1 $xr0 $y
    HW 2 $y [expr {$xr0-0.15}] [expr {$xr0+0.75}] 0.3
    V 2 [expr {$xr0+0.6}] $y
}

# ---- labels: ports in the schematic's order, then the inner nets, named for the extraction ----
set ylab [expr {($yt0 + $yt1)/2.0}]
set ports {VDDA VSS IREF VBN VBSF}
set inner {}
foreach n $nets {if {$n ni $ports} {lappend inner $n}}
# VSS at the rail's feed of row N, so that the reference's and the input's sources sit at the port
foreach n [concat $ports $inner] {
    set x [lindex $trunk($n) 0]
    set y [expr {$n eq "VSS" ? $yN : $ylab}]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $n FreeSans 0 0 0 0 c metal5
    if {$n in $ports} {port make}
}

# ---- source rail drop of row N ----
# Each finger's source current enters the metal4 rail at its strip; the rail is fed at the trunk.
# A finger's source sits above the trunk by the sum, over the segments between, of each segment's
# resistance times the current of all fingers beyond it. Printed: the largest, the difference of
# the mean source levels of the input diode against its copy and the reference, and the reference's
# level above the port (against the DAC units' ground); each moves a current by gm/I times it
# (about 25 /V in weak inversion).
# a finger's current: a third of IREF in the input, its copy and the reference; one unit's 16 uA in
# each finger of the follower's bias, the tail reference and the floor
set ifin(Min) [expr {$iref/3}]
foreach n {Mn1 Mref} {set ifin($n) $ifin(Min)}
foreach n {Mfs Mb1 MSn} {set ifin($n) 16e-6}
set fing [lsort -real -index 1 $fing]
set v 0.0
set xl $xv
set k 0
foreach f $fing {
    set ibeyond 0.0
    foreach h [lrange $fing $k end] {set ibeyond [expr {$ibeyond + $ifin([lindex $h 0])}]}
    set v [expr {$v + $ibeyond * $rsm4 * ([lindex $f 1] - $xl) / $wrn}]
    set xl [lindex $f 1]
    lappend vs([lindex $f 0]) $v
    incr k
}
proc mean {l} {return [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]}
puts "rail_row_ohm = [format %.3f [expr {$rsm4 * ($xNr - $xv) / $wrn}]] (trunk to the row's far end)"
puts "rail_drop_mv = [format %.4f [expr {$v*1e3}]]"
puts "rail_input_copy_uv = [format %.3f [expr {([mean $vs(Mn1)] - [mean $vs(Min)])*1e6}]]"
puts "rail_input_ref_uv = [format %.3f [expr {([mean $vs(Mref)] - [mean $vs(Min)])*1e6}]]"
puts "rail_ref_uv = [format %.3f [expr {[mean $vs(Mref)]*1e6}]] (the reference's sources above the VSS port)"
puts "devices = $ndev"

# ---- wells, for the extraction's isolbox ----
set f [open $top.wells w]
foreach w $wells {
    puts $f [join [lmap v $w {format %.3f $v}] " "]
    lassign $w x1 y1 x2 y2
    puts "well = [format %.3f [expr {$x2-$x1}]] x [format %.3f [expr {$y2-$y1}]] um"
}
close $f

select top cell
puts "bbox = [box values]"
writeall force
gds write $top.gds
quit -noprompt
