#--------------------------------------------------------------------------------------------------
# rot_buffer.tcl: the output source follower in its isolated well, and its tail
#--------------------------------------------------------------------------------------------------
# Magic runs it in build/layout/rot_buffer. Every coordinate is in um, the follower's diffusion
# centred on the origin. The follower Msf (4 x 7 um, L 0.3) sits in a deep n-well drawn at the kit's
# least enclosure of its diffusion and of its p-well tap below it; the well's n-tap ring, the p-well
# tap and Msf's sources are one metal1 net, OUT. The tail Mt (10 x 4 um, L 1) stands to the right,
# its sources straight down on the VSS strap of the substrate ring that closes round both.
# Metal1 carries OUT, VSS and the gates; metal2 the drains (VDDA up, OUT across) and IN.

# ---- parameters ----
set top   rot_buffer
set sf    {w 7 l 0.3 nf 4 botc 0 conn_gates 1 viasrc 100 viadrn 0 viagate 0}
set tl    {w 4 l 1 nf 10 botc 0 conn_gates 1 viasrc 100 viadrn 0 viagate 0}
set encl  1.24     ;# deep n-well around any diffusion of the isolated p-well (nmosi.b)
set ring  0.365    ;# the kit's n-well ring reaches this far inside the deep n-well
set nwin  0.62     ;# n-well and deep n-well overlap, an unbroken ring (nmosi.d)
set gtap  0.36     ;# follower channel to the p-well tap's diffusion (pSD.j, 0.30 to 0.33)
set itail 300e-6   ;# tail current at tt
set rsm1  0.110    ;# metal1 sheet resistance, ohm/sq (kit's Magic extraction, typical)
set rcnt  17.0     ;# one diffusion contact, ohm (same)
set wvss  1.0      ;# metal1 VSS strap under the tail

# ---- drawing helpers ----
proc g {v} {return [format %.3f [expr {round($v/0.005)*0.005}]]}
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# via1 joins metal1 and metal2; sx by sy of cut area, 0.05 of pad around it
proc V {x y {sx 0.2} {sy 0.2}} {
    set hx [expr {$sx/2.0}]; set hy [expr {$sy/2.0}]
    R metal1 [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    R metal2 [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    R via1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
proc VW {n x y1 y2 {w 0.3}} {R metal$n [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
proc HW {n y x1 x2 {w 0.3}} {R metal$n $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}
proc pin {name layer x y} {global pins; set pins($name) [list $layer $x $y]}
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

# ---- tail Mt beside the well ----
# Its diffusion keeps 1 um from the deep n-well and its n-well ring (NBL.e), the substrate
# strap under it 0.4 um from its channel.
set tw [expr {10*1.38 + 0.3}]
set xt [expr {$dx2 + 0.425 + 1.2 + $tw/2.0}]
set ysub [expr {$dy1 - 0.425 - 0.75}]
set ytc [expr {$ysub + 0.15 + 0.45 + 2.0}]
set dt [dev sg13_lv_nmos $xt $ytc $tl]
lassign $dt tsx tgx tx1 tx2 ty1 ty2 tgy
# VSS: sources (even strips) straight down onto the substrate strap
set i 0
foreach x $tsx {
    if {$i % 2 == 0} {VW 1 $x $ysub [expr {$ty1+0.2}] 0.3}
    incr i
}
# OUT: drains (odd strips, metal2) joined by a metal2 bar at the tap's height, onto the OUT metal1
HW 2 $ytap [expr {$xrr - 0.4}] [lindex $tsx 9] 0.4
V [expr {$xrr - 0.4}] $ytap
# VBSF: metal1 across the tail's gate pads
HW 1 $tgy [lindex $tgx 0] [lindex $tgx end] 0.2

# ---- substrate ring on VSS round both ----
set sx1 [expr {$dx1 - 0.425 - 0.85}]
set sx2 [expr {$tx2 + 0.6}]
set sy1 $ysub
set sy2 [expr {$dy2 + 0.425 + 0.85}]
ptap [expr {$sx1-0.15}] [expr {$sy1-0.15}] [expr {$sx2+0.15}] [expr {$sy1+0.15}]
ptap [expr {$sx1-0.15}] [expr {$sy2-0.15}] [expr {$sx2+0.15}] [expr {$sy2+0.15}]
ptap [expr {$sx1-0.15}] [expr {$sy1+0.15}] [expr {$sx1+0.15}] [expr {$sy2-0.15}]
ptap [expr {$sx2-0.15}] [expr {$sy1+0.15}] [expr {$sx2+0.15}] [expr {$sy2-0.15}]
foreach {x1 y1 x2 y2} [list $sx1 $sy1 $sx2 $sy1  $sx1 $sy2 $sx2 $sy2  $sx1 $sy1 $sx1 $sy2  $sx2 $sy1 $sx2 $sy2] {
    R metal1 [expr {$x1-0.15}] [expr {$y1-0.15}] [expr {$x2+0.15}] [expr {$y2+0.15}]
}
# the wide strap under the tail
HW 1 [expr {$sy1 - $wvss/2.0 + 0.15}] [lindex $tsx 0] [lindex $tsx end] $wvss
# IN and VDDA leave over the ring on metal2
VW 2 0 $gy [expr {$sy2 + 0.8}] 0.3

# ---- ports, in the schematic's order ----
pin VDDA metal2 [expr {$xvdda + 0.3}] $yvd
pin VSS metal1 $xt [expr {$sy1 - $wvss/2.0 + 0.15}]
pin VBSF metal1 $xt $tgy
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
# Each source strip takes its fingers' current evenly along the contacts, so the far contact sits
# i*R/2 above the strip's foot; the foot reaches the strap through its metal1 stub; the strap
# gathers six strips between its ends and the VSS port at its centre: a uniform load over the
# half length L/2 drops i*r*L/8 at the end (i the whole current, r the strap's ohm per um).
set ifin [expr {$itail/10.0}]
set rstrip [expr {$rsm1 * 4.0/0.26}]
set rstub [expr {$rsm1 * ($ty1 + 0.2 - $sy1)/0.3}]
set dstrip [expr {2*$ifin * ($rstrip/2.0 + $rstub)}]
set lstrap [expr {[lindex $tsx end] - [lindex $tsx 0]}]
set dstrap [expr {$itail * ($rsm1/$wvss) * $lstrap / 8.0}]
puts "rail_strip_ohm = [format %.3f [expr {$rstrip + $rstub}]] (one source strip and its stub)"
puts "rail_strap_ohm = [format %.3f [expr {$rsm1*$lstrap/2.0/$wvss}]] (port to strap end)"
puts "rail_strip_mv = [format %.4f [expr {$dstrip*1e3}]]"
puts "rail_strap_mv = [format %.4f [expr {$dstrap*1e3}]]"
puts "rail_drop_mv = [format %.3f [expr {($dstrip+$dstrap)*1e3}]]"
puts "devices = $ndev"

select top cell
puts "bbox = [box values]"
writeall force
gds write $top.gds
quit -noprompt
