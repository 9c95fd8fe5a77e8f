#--------------------------------------------------------------------------------------------------
# rot_buffer.tcl: the output source follower in its isolated well, and its tail
#--------------------------------------------------------------------------------------------------
# Magic runs it in build/layout/rot_buffer. Every coordinate is in um, the follower's diffusion
# centred on the origin. The follower Msf (4 x 6.25 um, L 0.35) sits in a deep n-well drawn at the kit's
# least enclosure of its diffusion and of its p-well tap below it; the well's n-tap ring, the p-well
# tap and Msf's sources are one metal1 net, OUT. The tail Mt (10 x 4 um, L 1) stands to the right,
# turned, its sources on a substrate tap column beside the well; the substrate ring closes round both.
# Metal1 carries OUT, VSS and the gates; metal2 the drains (VDDA out left, OUT across) and IN.

# ---- parameters ----
set top   rot_buffer
set sf    {w 6.25 l 0.35 nf 4 botc 0 conn_gates 1 viasrc 100 viadrn 0 viagate 0}
set tl    {w 4 l 1 nf 10 botc 0 conn_gates 1 viasrc 100 viadrn 0 viagate 0}
set encl  1.24     ;# deep n-well around any diffusion of the isolated p-well (nmosi.b)
set ring  0.365    ;# the kit's n-well ring reaches this far inside the deep n-well
set nwin  0.62     ;# n-well and deep n-well overlap, an unbroken ring (nmosi.d)
set gtap  0.36     ;# follower channel to the p-well tap's diffusion (pSD.j, 0.30 to 0.33)
set itail 300e-6   ;# tail current at tt
set rsm1  0.110    ;# metal1 sheet resistance, ohm/sq (kit's Magic extraction, typical)
set rcnt  17.0     ;# one diffusion contact, ohm (same)
set wcol  0.8      ;# metal1 of the VSS tap column beside the tail

# ---- drawing helpers (g, R, VW, HW, pin and subring are shared) ----
source [file join [file dirname [info script]] draw.tcl]
# via1 joins metal1 and metal2; sx by sy of cut area, 0.05 of pad around it
proc V {x y {sx 0.2} {sy 0.2}} {
    set hx [expr {$sx/2.0}]; set hy [expr {$sy/2.0}]
    R metal1 [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    R metal2 [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    R via1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
# p-type tap strip: diffusion 0.3 high (or wide), contacts and metal1 along it
proc ptap {x1 y1 x2 y2} {
    R psubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1+$y2)/2.0}]
        R psubdiffcont [expr {$x1+0.1}] [expr {$yc-0.08}] [expr {$x2-0.1}] [expr {$yc+0.08}]
        R metal1 [expr {$x1+0.05}] [expr {$yc-0.15}] [expr {$x2-0.05}] [expr {$yc+0.15}]
    } else {
        set xc [expr {($x1+$x2)/2.0}]
        R psubdiffcont [expr {$xc-0.08}] [expr {$y1+0.1}] [expr {$xc+0.08}] [expr {$y2-0.1}]
        R metal1 [expr {$xc-0.15}] [expr {$y1+0.05}] [expr {$xc+0.15}] [expr {$y2-0.05}]
    }
}

# ---- one kit device, its diffusion centred at (x, y) ----
# Returns {strip x list, gate x list, diffusion x1 x2 y1 y2, gate pad y}. The generator centres its
# cell on the origin; with the gate contacts on top only, the diffusion sits 0.095 below that centre.
set ndev 0
proc dev {type x y pars} {
    global ndev
    incr ndev
    set name d$ndev
    box 0 0 0 0
    eval magic::gencell sg13g2::$type $name $pars
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0]+[lindex $b 2])/2.0}]
    set cy [expr {([lindex $b 1]+[lindex $b 3])/2.0}]
    move to [g [expr {[lindex $b 0]+$x-$cx}]]um [g [expr {[lindex $b 1]+$y+0.095-$cy}]]um
    select clear
    set w [dict get $pars w]; set l [dict get $pars l]; set nf [dict get $pars nf]
    set p [expr {$l + 0.38}]
    set sx {}; set gx {}
    for {set i 0} {$i <= $nf} {incr i} {lappend sx [expr {$x + ($i - $nf/2.0)*$p}]}
    for {set i 0} {$i < $nf} {incr i} {lappend gx [expr {$x + ($i - ($nf-1)/2.0)*$p}]}
    set hx [expr {($nf*$p + 0.3)/2.0}]
    return [list $sx $gx [expr {$x-$hx}] [expr {$x+$hx}] [expr {$y-$w/2.0}] [expr {$y+$w/2.0}] \
                [expr {$y + $w/2.0 + 0.22}]]
}

load $top
select top cell

# ---- follower Msf in the isolated p-well ----
# The generator's odd strips carry metal2 (its "source" vias), the even ones metal1 only. Msf is
# flattened into the top cell: as a subcell with no tap of its own its body would be taken for the
# substrate, not for the p-well round it.
set dsf [dev sg13_lv_nmos 0 0 $sf]
select cell d1
flatten -doinplace
select clear
lassign $dsf sx gx ax1 ax2 ay1 ay2 gy
# p-well tap below the fingers, across the whole diffusion
set yt2 [expr {$ay1 - $gtap}]
set yt1 [expr {$yt2 - 0.3}]
ptap $ax1 $yt1 $ax2 $yt2
set ytap [expr {($yt1+$yt2)/2.0}]
# deep n-well: the least enclosure of the follower's and the tap's diffusion
set dx1 [expr {$ax1 - $encl}]
set dx2 [expr {$ax2 + $encl}]
set dy1 [expr {$yt1 - $encl}]
set dy2 [expr {$ay2 + $encl}]
box [g $dx1]um [g $dy1]um [g $dx2]um [g $dy2]um
sg13g2::deep_nwell_draw
# the ring's n-well reaches 0.62 into the deep n-well; the p-well fills the rest
foreach {x1 y1 x2 y2} [list $dx1 $dy1 [expr {$dx1+$nwin}] $dy2  [expr {$dx2-$nwin}] $dy1 $dx2 $dy2 \
                            $dx1 $dy1 $dx2 [expr {$dy1+$nwin}]  $dx1 [expr {$dy2-$nwin}] $dx2 $dy2] {
    R nwell $x1 $y1 $x2 $y2
}
R pwell [expr {$dx1+$nwin}] [expr {$dy1+$nwin}] [expr {$dx2-$nwin}] [expr {$dy2-$nwin}]
# the n-tap ring's metal1 runs 0.03 outside the deep n-well's edge
set xrl [expr {$dx1 - 0.03}]
set xrr [expr {$dx2 + 0.03}]
# OUT: sources (even strips) down to the tap's metal1, which spans the well from ring to ring
set i 0
foreach x $sx {
    if {$i % 2 == 0} {VW 1 $x [expr {$ay1+0.2}] $ytap}
    incr i
}
HW 1 $ytap $xrl $xrr 0.3
# VDDA: drains (odd strips, metal2 from the generator) down to a metal2 bar, out to the left
set yvd [expr {$ytap - 0.6}]
set i 0
foreach x $sx {
    if {$i % 2 == 1} {VW 2 $x $yvd [expr {$ay1+0.3}] 0.2}
    incr i
}
set xvdda [expr {$dx1 - 2.2}]
HW 2 $yvd $xvdda [lindex $sx 3] 0.4
# IN: metal1 across the gate pads, via1 at the centre, metal2 up out of the rings
HW 1 $gy [lindex $gx 0] [lindex $gx end] 0.2
V 0 [expr {$gy + 0.1}]

# ---- tail Mt beside the well, turned so that its fingers run across ----
# Turned clockwise, the generator's gate pads face right and its strips run in x. A substrate tap
# column between the well and the tail takes the tail's sources: its diffusion keeps 0.5 um from
# the deep n-well (NBL.f) and 0.24 um from the ring's n-well, the tail's diffusion 1 um from the deep
# n-well (NBL.e) and 0.33 um from the column's.
set xv [expr {$dx2 + 0.835}]
set xa [expr {$xv + 0.55}]
set yc [expr {($dy1 + $dy2)/2.0}]
incr ndev
box 0 0 0 0
eval magic::gencell sg13g2::sg13_lv_nmos d$ndev $tl
select cell d$ndev
clockwise 90
set b [box values]
move to [g [expr {$xa - 0.18}]]um [g [expr {$yc - ([lindex $b 3]-[lindex $b 1])/2.0}]]um
select clear
set tys {}
for {set i 0} {$i <= 10} {incr i} {lappend tys [expr {$yc + ($i - 5)*1.38}]}
set tgx [expr {$xa + 4.22}]
# VSS: the column, and the sources (even strips) along to it on metal1
set sy1 [expr {$yc - 7.05 - 0.6}]
set sy2 [expr {max($dy2 + 0.425 + 0.85, $yc + 7.05 + 0.6)}]
ptap [expr {$xv-0.15}] [expr {$sy1+0.15}] [expr {$xv+0.15}] [expr {$sy2-0.15}]
R metal1 [expr {$xv-0.45}] $sy1 [expr {$xv+0.35}] $sy2
set i 0
foreach y $tys {
    if {$i % 2 == 0} {HW 1 $y $xv [expr {$xa+0.3}] 0.26}
    incr i
}
# OUT: the drains (odd strips, metal2) joined by a metal2 bar across them, then along the tap's
# height onto the OUT metal1 in the well
set xm [expr {$xa + 2.0}]
VW 2 $xm [lindex $tys 1] [lindex $tys 9] 0.4
HW 2 $ytap [expr {$xrr - 0.4}] $xm 0.4
V [expr {$xrr - 0.4}] $ytap
# VBSF: metal1 along the tail's gate pads
VW 1 $tgx [expr {[lindex $tys 0]+0.69}] [expr {[lindex $tys 10]-0.69}] 0.2

# ---- substrate ring on VSS round both ----
set sx1 [expr {$dx1 - 0.425 - 0.85}]
set sx2 [expr {$xa + 4.0 + 0.37 + 0.6}]
ptap [expr {$sx1-0.15}] [expr {$sy1-0.15}] [expr {$sx2+0.15}] [expr {$sy1+0.15}]
ptap [expr {$sx1-0.15}] [expr {$sy2-0.15}] [expr {$sx2+0.15}] [expr {$sy2+0.15}]
ptap [expr {$sx1-0.15}] [expr {$sy1+0.15}] [expr {$sx1+0.15}] [expr {$sy2-0.15}]
ptap [expr {$sx2-0.15}] [expr {$sy1+0.15}] [expr {$sx2+0.15}] [expr {$sy2-0.15}]
foreach {x1 y1 x2 y2} [list $sx1 $sy1 $sx2 $sy1  $sx1 $sy2 $sx2 $sy2  $sx1 $sy1 $sx1 $sy2  $sx2 $sy1 $sx2 $sy2] {
    R metal1 [expr {$x1-0.15}] [expr {$y1-0.15}] [expr {$x2+0.15}] [expr {$y2+0.15}]
}
# IN leaves over the rings on metal2
VW 2 0 $gy [expr {$sy2 + 0.8}] 0.3

# ---- ports, in the schematic's order ----
pin VDDA metal2 [expr {$xvdda + 0.3}] $yvd
pin VSS metal1 [expr {$xv - 0.05}] $yc
pin VBSF metal1 $tgx $yc
pin IN metal2 0 [expr {$sy2 + 0.6}]
pin OUT metal1 [expr {($xrl + [lindex $sx 0])/2.0}] $ytap
foreach name {VDDA VSS VBSF IN OUT} {
    lassign $pins($name) layer x y
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0 0 0 0 c $layer
    port make
}

# ---- the well for the extraction: deep n-well, a point on the n-tap ring, one on the p-well tap ----
# Both points on bare metal1 (Magic's contact tiles are not metal1): the ring's corner, past the end
# of its contacts, and the OUT strap between the ring and the tap.
set f [open $top.wells w]
puts $f [format "%.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f" $dx1 $dy1 $dx2 $dy2 \
    $xrl [expr {$dy1 - 0.03}] [expr {($xrl + [lindex $sx 0])/2.0}] $ytap]
close $f
puts "well_w_um = [format %.3f [expr {$dx2-$dx1}]]"
puts "well_l_um = [format %.3f [expr {$dy2-$dy1}]]"

# ---- source-rail drop of the tail at 300 uA ----
# Each source strip takes its fingers' current evenly along its contacts, so its far end sits i*R/2
# above its foot at the column; the column gathers the six strips over their span L to the VSS port
# at its centre, a uniform load that drops i*r*L/8 at each end (i the whole current, r the column's
# ohm per um). The column's ends on the ring carry current too and are left out, so this bounds it.
set ifin [expr {$itail/10.0}]
set rstrip [expr {$rsm1 * 4.0/0.26 + $rsm1 * ($xa + 0.07 - $xv - 0.35)/0.26}]
set dstrip [expr {2*$ifin * $rstrip/2.0}]
set lcol [expr {[lindex $tys 10] - [lindex $tys 0]}]
set dcol [expr {$itail * ($rsm1/$wcol) * $lcol / 8.0}]
puts "rail_strip_ohm = [format %.3f $rstrip] (one source strip to the column)"
puts "rail_column_ohm = [format %.3f [expr {$rsm1*$lcol/2.0/$wcol}]] (port to the outer source)"
puts "rail_strip_mv = [format %.4f [expr {$dstrip*1e3}]]"
puts "rail_column_mv = [format %.4f [expr {$dcol*1e3}]]"
puts "rail_drop_mv = [format %.3f [expr {($dstrip+$dcol)*1e3}]]"
puts "devices = $ndev"

select top cell
puts "bbox = [box values]"
writeall force
gds write $top.gds
quit -noprompt
