#--------------------------------------------------------------------------------------------------
# rot_core.tcl: the two DAC unit arrays and the switch row
#--------------------------------------------------------------------------------------------------
# Magic runs it in build/layout. Every coordinate is in um.
# Metal1 and metal2 stay inside a device and its jogs; metal3 carries horizontal lines; metal4 the
# VSS rails over the unit rows and the side verticals; metal5 the NA/NB trunks and the VSS spines.

# ---- parameters ----
set top   rot_core
set px    3.3      ;# unit column pitch
set ncol  18       ;# 16 active columns, a dummy column each side
set ufin  {w 3 l 2 nf 1 botc 0}   ;# unit W 3 L 2, one instance each
set gch   10.05    ;# row pitch across a gate channel (12 gate tracks)
set dch   5.8      ;# row pitch across a drain channel (NA/NB tracks, substrate tap)
set swh   25.4     ;# gap between the inner dummy rows that holds the switch row
set slw   6.8      ;# switch slice pitch
set m3w   0.28     ;# signal line width: 0.5 pitch leaves 0.21 beside a via pad
set iunit 16.0e-6  ;# unit current at full scale
set rsm4  0.088    ;# metal4 and metal5 sheet resistance, ohm/sq (kit's Magic extraction, typical)
set wrail 2.6      ;# metal4 VSS rail over each unit row
set wsp   1.5      ;# metal5 VSS spine
set wstar 3.8      ;# metal4 star strap across the switch row

# ---- drawing helpers (g, R, VW, HW, pin and subring are shared) ----
source [file join [file dirname [info script]] draw.tcl]
# via n joins metal n and metal n+1; sx by sy of cut area, 0.05 of pad around it
proc V {n x y {sx 0.2} {sy 0.2}} {
    set hx [expr {$sx/2.0}]; set hy [expr {$sy/2.0}]
    R metal$n [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    R metal[expr {$n+1}] [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    R via$n [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
# metal2 jog from a device terminal at (x, y0) to a metal3 line at y1
proc jog {x y0 y1} {VW 2 $x $y0 $y1 0.3; V 2 $x $y1}

# ---- one kit device, its diffusion centre at (x, y); flip turns it upside down ----
# Returns {strip x list, gate x list, gate pad y, w, y, small}. The generator centres its cell
# on the origin; with the gate contact on top only, the diffusion sits 0.095 below that centre.
# Under w 0.6 its own vias break the via and metal spacing, so small devices get ours instead.
set ndev 0
proc dev {type x y flip pars} {
    global ndev
    incr ndev
    set name d$ndev
    set small [expr {[dict get $pars w] < 0.6}]
    if {$small} {lappend pars viasrc 0 viadrn 0 viagate 0}
    box 0 0 0 0
    eval magic::gencell sg13g2::$type $name $pars
    select cell $name
    if {$flip} {upsidedown}
    set b [box values]
    set cx [expr {([lindex $b 0]+[lindex $b 2])/2.0}]
    set cy [expr {([lindex $b 1]+[lindex $b 3])/2.0}]
    set s [expr {$flip ? -1 : 1}]
    set dx [expr {$x - $cx}]
    set dy [expr {$y + $s*0.095 - $cy}]
    move to [g [expr {[lindex $b 0]+$dx}]]um [g [expr {[lindex $b 1]+$dy}]]um
    select clear
    set w [dict get $pars w]; set l [dict get $pars l]; set nf [dict get $pars nf]
    set p [expr {$l + 0.38}]
    set sx {}; set gx {}
    for {set i 0} {$i <= $nf} {incr i} {lappend sx [expr {$x + ($i - $nf/2.0)*$p}]}
    for {set i 0} {$i < $nf} {incr i} {lappend gx [expr {$x + ($i - ($nf-1)/2.0)*$p}]}
    return [list $sx $gx [expr {$y + $s*($w/2.0 + 0.22)}] $w $y $small]
}
# strip i down, gate i up, to a metal3 line at yl
proc sjog {d i yl} {
    lassign $d sx gx gy w y small
    set x [lindex $sx $i]
    if {$small} {
        R metal1 [expr {$x-0.15}] [expr {$y-0.65}] [expr {$x+0.15}] $y
        V 1 $x [expr {$y-0.5}]
        jog $x [expr {$y-0.5}] $yl
    } else {jog $x $y $yl}
}
proc gjog {d i yl} {
    lassign $d sx gx gy w y small
    set x [lindex $gx $i]
    if {$small} {
        R metal1 [expr {$x-0.15}] $gy [expr {$x+0.15}] [expr {$gy+0.5}]
        V 1 $x [expr {$gy+0.35}]
        jog $x [expr {$gy+0.35}] $yl
    } else {jog $x $gy $yl}
}
# n-well tap under a PMOS, tied to the VDDD line at yl. The generator's own guard ring sits too
# close to the gate ends when the lower gate contact is left out (pSD enclosure of the gate).
proc welltap {d yl} {
    lassign $d sx gx gy w y small
    set x0 [lindex $sx 0]; set x1 [lindex $sx end]
    set yt [expr {$y - $w/2.0 - 0.8}]
    R nwell [expr {$x0-1.1}] [expr {$yt-0.5}] [expr {$x1+0.75}] [expr {$y+$w/2.0+0.5}]
    R nsubdiff [expr {$x0-0.8}] [expr {$yt-0.2}] [expr {$x1+0.3}] [expr {$yt+0.2}]
    R nsubdiffcont [expr {$x0-0.7}] [expr {$yt-0.08}] [expr {$x1+0.2}] [expr {$yt+0.08}]
    R metal1 [expr {$x0-0.75}] [expr {$yt-0.15}] [expr {$x1+0.25}] [expr {$yt+0.15}]
    V 1 [expr {$x0-0.55}] $yt
    jog [expr {$x0-0.55}] $yt $yl
}

# ---- common-centroid assignment of the 16 x 8 active sites ----
# Site (c, r), c 0..15, r 0..7 (0..3 below the switch row). A on (c+r) even, B on odd. Each
# colour's lower-half sites, nearest the centre first, take unit n = 1..31 into group
# 5 - (trailing zeros of n): every group spreads from centre to edge. The point mirror
# (15-c, 7-r) takes the same group, so each group of 2 or more units has its centroid on the
# centre. Unit n = 0, the nearest site, is group 0 and its mirror the dummy: a single unit
# cannot sit on the centre.
proc tz {n} {set t 0; while {($n & 1) == 0} {set n [expr {$n >> 1}]; incr t}; return $t}
foreach col {A B} par {0 1} {
    set sites {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            if {(($c+$r) % 2) != $par} continue
            set d [expr {($c-7.5)*($c-7.5) + 2.0*($r-3.5)*($r-3.5)}]
            lappend sites [list $d $c $r]
        }
    }
    set n 0
    foreach s [lsort -real -index 0 $sites] {
        set c [lindex $s 1]; set r [lindex $s 2]
        if {$n == 0} {
            set site($c,$r) "$col 0"
            set site([expr {15-$c}],[expr {7-$r}]) "$col D"
        } else {
            set k [expr {5 - [tz $n]}]
            set site($c,$r) "$col $k"
            set site([expr {15-$c}],[expr {7-$r}]) "$col $k"
        }
        incr n
    }
}

# ---- rows ----
# 12 rows bottom to top; even rows upright (gate up, drain down), odd rows flipped. Rows 0, 5,
# 6 and 11 are the dummy ring's; 1-4 and 7-10 hold active sites r 0..3 and 4..7.
set yrow {}
set y 0.0
foreach step [list 0 $gch $dch $gch $dch $gch $swh $gch $dch $gch $dch $gch] {
    set y [expr {$y + $step}]
    lappend yrow $y
}
set arow {-1 0 1 2 3 -1 -1 4 5 6 7 -1}
proc xc {c} {global px; return [expr {$c*$px}]}
set xl [expr {[xc 0] - 1.34}]
set xr [expr {[xc [expr {$ncol-1}]] + 1.34}]
set xmid [expr {([xc 0] + [xc [expr {$ncol-1}]])/2.0}]
# gate channel tracks: above upright row a; track k for G<k>A, 6+k for G<k>B
proc gtrack {ya j} {return [expr {$ya + 1.865 + 0.4 + 0.5*$j}]}
# drain channel tracks above flipped row b, 1 um apart to keep NA and NB apart: A B below the
# switch row, B A above it. The upright row above jogs 0.6 um off its drain strip, clear of the
# flipped row's jog in the same column.
proc dtrack {yb j} {return [expr {$yb + 2.2 + 1.4*$j}]}
proc dnet {i col} {
    set pat [expr {$i < 6 ? "A B" : "B A"}]
    return [lsearch $pat $col]
}

# gate bus x (metal2, beside the array): A on the left, B on the right
proc gbus {col k} {
    global xl xr
    if {$col eq "A"} {return [expr {$xl - 1.0 - 0.7*$k}]}
    return [expr {$xr + 1.0 + 0.7*$k}]
}
set xvssl [expr {$xl - 6.0}]
set xvssr [expr {$xr + 6.0}]
set xvbnl [expr {$xl - 18.0}]
set xvbnr [expr {$xr + 18.0}]
set xvddl [expr {$xl - 20.0}]
set xvddr [expr {$xr + 20.0}]

load $top
select top cell

# ---- the unit array ----
set nunit 0
for {set i 0} {$i < 12} {incr i} {
    set yd [lindex $yrow $i]
    set flip [expr {$i % 2}]
    set s [expr {$flip ? -1 : 1}]
    set a [lindex $arow $i]
    for {set c 0} {$c < $ncol} {incr c} {
        set x [xc $c]
        set kind "dummy"
        if {$a >= 0 && $c >= 1 && $c <= 16} {set kind $site([expr {$c-1}],$a)}
        dev sg13_lv_nmos $x $yd $flip $ufin
        # source to the metal4 rail: via2 and via3 side by side on the source strip
        set xs [expr {$x + 1.19}]
        R metal2 [expr {$xs-0.1}] [expr {$yd-1.25}] [expr {$xs+0.1}] [expr {$yd+1.25}]
        R metal3 [expr {$xs-0.1}] [expr {$yd-1.25}] [expr {$xs+0.1}] [expr {$yd+1.25}]
        R via2 [expr {$xs-0.1}] [expr {$yd-1.2}] [expr {$xs+0.1}] [expr {$yd-0.1}]
        R via3 [expr {$xs-0.1}] [expr {$yd+0.1}] [expr {$xs+0.1}] [expr {$yd+1.2}]
        if {$kind eq "dummy" || [lindex $kind 1] eq "D"} {
            # dummy: drain, gate and source shorted on metal2
            R metal2 [expr {$x-1.29}] [expr {$yd+$s*1.3}] [expr {$x+1.29}] [expr {$yd+$s*1.865}]
            continue
        }
        incr nunit
        set col [lindex $kind 0]; set k [lindex $kind 1]
        # gate jog into the gate channel (upright rows up, flipped rows down)
        set j [expr {$col eq "A" ? $k : 6+$k}]
        if {$flip} {
            set yt [gtrack [lindex $yrow [expr {$i-1}]] $j]
            jog [expr {$x+0.45}] [expr {$yd-1.72}] $yt
        } else {
            set yt [gtrack $yd $j]
            jog [expr {$x-0.45}] [expr {$yd+1.72}] $yt
        }
        # drain jog into the drain channel (flipped rows up, upright rows down)
        if {$flip} {
            set yt [dtrack $yd [dnet $i $col]]
            jog [expr {$x-1.19}] [expr {$yd+1.3}] $yt
        } else {
            set yt [dtrack [lindex $yrow [expr {$i-1}]] [dnet $i $col]]
            HW 2 [expr {$yd-1.45}] [expr {$x-1.34}] [expr {$x-0.44}] 0.3
            jog [expr {$x-0.59}] [expr {$yd-1.45}] $yt
        }
    }
    # VSS rail over the row, out to both side verticals
    HW 4 $yd [expr {$xvssl-1.0}] [expr {$xvssr+1.0}] $wrail
}
puts "units drawn: $nunit (126 expected), devices so far: $ndev"

# gate channels (between rows 0-1, 2-3, 4-5, 6-7, 8-9, 10-11) and drain channels
foreach i {0 2 4 6 8 10} {
    set ya [lindex $yrow $i]
    for {set j 0} {$j < 12} {incr j} {
        set k [expr {$j % 6}]
        if {$j < 6} {
            HW 3 [gtrack $ya $j] [expr {[gbus A $k]-0.2}] $xr $m3w
            V 2 [gbus A $k] [gtrack $ya $j]
        } else {
            HW 3 [gtrack $ya $j] $xl [expr {[gbus B $k]+0.2}] $m3w
            V 2 [gbus B $k] [gtrack $ya $j]
        }
    }
}
set ych0 [expr {[lindex $yrow 0] - 0.3}]
set ych1 [gtrack [lindex $yrow 10] 11]
for {set k 0} {$k < 6} {incr k} {
    VW 2 [gbus A $k] [expr {$ych0-0.2}] [expr {$ych1+0.2}]
    VW 2 [gbus B $k] [expr {$ych0-0.2}] [expr {$ych1+0.2}]
}

# NA/NB trunks (metal5) between columns 7|8 and 9|10; VSS spines on the other boundaries
set xna [expr {[xc 7] + $px/2.0}]
set xnb [expr {[xc 9] + $px/2.0}]
set spines {}
foreach c {2 5 8 11 14} {lappend spines [expr {[xc $c] + $px/2.0}]}
set xtl [expr {[xc 1] - 1.6}]
set xtr [expr {[xc 16] + 1.6}]
foreach i {1 3 7 9} {
    set yb [lindex $yrow $i]
    for {set j 0} {$j < 2} {incr j} {
        set yt [dtrack $yb $j]
        HW 3 $yt $xtl $xtr 0.4
        set xt [expr {[dnet $i A] == $j ? $xna : $xnb}]
        V 3 [expr {$xt-0.4}] $yt 0.3 0.3
        V 4 [expr {$xt+0.4}] $yt 0.3 0.3
        R metal4 [expr {$xt-0.6}] [expr {$yt-0.3}] [expr {$xt+0.6}] [expr {$yt+0.3}]
    }
    # substrate tap strip under the tracks, tied at the dummy columns up to the rail below
    set yp [expr {$yb + 2.9}]
    R psubdiff [expr {[xc 0]-1.2}] [expr {$yp-0.25}] [expr {[xc 17]+1.2}] [expr {$yp+0.25}]
    R psubdiffcont [expr {[xc 0]-1.0}] [expr {$yp-0.08}] [expr {[xc 17]+1.0}] [expr {$yp+0.08}]
    R metal1 [expr {[xc 0]-1.05}] [expr {$yp-0.15}] [expr {[xc 17]+1.05}] [expr {$yp+0.15}]
    foreach c {0 17} {
        set x [xc $c]
        V 1 [expr {$x-0.6}] $yp
        HW 2 $yp [expr {$x-0.75}] [expr {$x+0.15}] 0.3
        V 2 $x $yp
        HW 3 $yp [expr {$x-0.15}] [expr {$x+0.75}] 0.3
        V 3 [expr {$x+0.6}] $yp
        VW 4 [expr {$x+0.6}] $yb $yp 0.6
    }
}

# ---- the switch row ----
# three device rows per slice: the switch (with NA, NB and output straps across its strips),
# MN2/MP2 (second inverter), MN1/MP1 (first inverter); lines below each row take the strips,
# lines above take the gates.
set y5 [lindex $yrow 5]
set ym [expr {$y5 + 6.4}]
set yla [expr {$ym + 4.01}]           ;# channel A: G, VSS, VDDD
set y2 [expr {$yla + 1.4 + 2.3}]
set ylb [expr {$y2 + 2.1}]            ;# channel B: SB, VSS, VDDD
set y3 [expr {$ylb + 1.4 + 2.3}]
set ylc [expr {$y3 + 2.37}]           ;# channel C: S
set yNA [expr {$ym + 2.3}]           ;# NA and NB straps 1.2 apart: less NA-NB coupling
set yNB [expr {$ym + 0.5}]
set yOUT [expr {$ym - 1.5}]
set order {0 4 1 5 2 6 3 7}
set outs {OIP OIM OQP OQM}
set x0s [expr {$xmid - 4*$slw}]
HW 3 $yNA [expr {$x0s+0.2}] [expr {$x0s+8*$slw-0.2}] 0.6
HW 3 $yNB [expr {$x0s+0.2}] [expr {$x0s+8*$slw-0.2}] 0.6
foreach yl [list [expr {$yla+0.7}] [expr {$ylb+0.7}]] {HW 3 $yl [expr {$xvssl-0.5}] [expr {$xvssr+0.5}] 0.4; V 3 $xvssl $yl; V 3 $xvssr $yl}
foreach yl [list [expr {$yla+1.4}] [expr {$ylb+1.4}]] {HW 3 $yl [expr {$xvddl-0.5}] [expr {$xvddr+0.5}] 0.4; V 3 $xvddl $yl; V 3 $xvddr $yl}
for {set p 0} {$p < 8} {incr p} {
    set n [lindex $order $p]
    set xs [expr {$x0s + $p*$slw}]
    # switch: 7 x 6.29 um (44 um on the 10 nm finger grid), L 0.13
    # strips keep metal1 only (less source-drain coupling); each reaches its strap by a short
    # metal2 piece with via1 below and via2 above
    set d [dev sg13_lv_nmos [expr {$xs+3.4}] $ym 0 {w 6.29 l 0.13 nf 7 botc 0 conn_gates 1 viasrc 0 viadrn 0}]
    set ysrc [expr {$n < 4 ? $yNA : $yNB}]
    set i 0
    foreach x [lindex $d 0] {
        set yl [expr {$i % 2 ? $ysrc : $yOUT}]
        R metal2 [expr {$x-0.1}] [expr {$yl-0.55}] [expr {$x+0.1}] [expr {$yl+0.3}]
        R via1 [expr {$x-0.1}] [expr {$yl-0.5}] [expr {$x+0.1}] [expr {$yl-0.2}]
        R via2 [expr {$x-0.1}] [expr {$yl-0.05}] [expr {$x+0.1}] [expr {$yl+0.25}]
        incr i
    }
    if {$p % 2 == 0} {
        HW 3 $yOUT [expr {$xs+1.2}] [expr {$xs+$slw+5.6}] 0.8
        pin [lindex $outs [expr {$p/2}]] metal3 [expr {$xs+$slw}] $yOUT
    }
    gjog $d 3 $yla
    # second inverter: MN2 (2 x 2 um) and MP2 (4 x 2.5 um), output G on the lowest line
    set dn [dev sg13_lv_nmos [expr {$xs+1.2}] $y2 0 {w 2 l 0.13 nf 2 botc 0 conn_gates 1}]
    set dp [dev sg13_lv_pmos [expr {$xs+4.6}] $y2 0 {w 2.5 l 0.13 nf 4 botc 0 conn_gates 1}]
    for {set i 0} {$i < 3} {incr i} {sjog $dn $i [expr {$i % 2 ? $yla+0.7 : $yla}]}
    for {set i 0} {$i < 5} {incr i} {sjog $dp $i [expr {$i % 2 ? $yla+1.4 : $yla}]}
    welltap $dp [expr {$yla+1.4}]
    HW 3 $yla [expr {$xs+0.5}] [expr {$xs+5.8}] $m3w
    gjog $dn 0 $ylb
    gjog $dp 0 $ylb
    # first inverter: MN1 (3 um) and MP1 (1.5 um), output SB
    set dn [dev sg13_lv_nmos [expr {$xs+1.2}] $y3 0 {w 3 l 0.13 nf 1 botc 0}]
    set dp [dev sg13_lv_pmos [expr {$xs+4.6}] $y3 0 {w 1.5 l 0.13 nf 1 botc 0}]
    sjog $dn 0 $ylb
    sjog $dn 1 [expr {$ylb+0.7}]
    sjog $dp 0 $ylb
    sjog $dp 1 [expr {$ylb+1.4}]
    welltap $dp [expr {$ylb+1.4}]
    HW 3 $ylb [expr {$xs+0.5}] [expr {$xs+5.8}] $m3w
    gjog $dn 0 $ylc
    gjog $dp 0 $ylc
    HW 3 $ylc [expr {$xs+0.5}] [expr {$xs+5.8}] $m3w
    pin S$n metal3 [expr {$xs+3.0}] $ylc
}
# switch row substrate taps: below the switches and between the inverters
proc tapstrip {x1 x2 yp} {
    R psubdiff $x1 [expr {$yp-0.25}] $x2 [expr {$yp+0.25}]
    R psubdiffcont [expr {$x1+0.2}] [expr {$yp-0.08}] [expr {$x2-0.2}] [expr {$yp+0.08}]
    R metal1 [expr {$x1+0.15}] [expr {$yp-0.15}] [expr {$x2-0.15}] [expr {$yp+0.15}]
}
set x1s [expr {$x0s+8*$slw}]
# below the switches: tied up to the rail of row 5 at three places
set yp [expr {$ym - 4.0}]
tapstrip $x0s $x1s $yp
foreach x [list [expr {$x0s+0.4}] [expr {$xmid-0.6}] [expr {$x1s-1.6}]] {
    V 1 $x $yp
    HW 2 $yp [expr {$x-0.15}] [expr {$x+0.75}] 0.3
    V 2 [expr {$x+0.6}] $yp
    HW 3 $yp [expr {$x+0.45}] [expr {$x+1.35}] 0.3
    V 3 [expr {$x+1.2}] $yp
    VW 4 [expr {$x+1.2}] $y5 $yp 0.6
}
# between the inverter rows: tied to the VSS line of channel B in each slice gap
set yp [expr {$ylb + 0.35}]
tapstrip $x0s $x1s $yp
for {set p 0} {$p < 8} {incr p} {
    set x [expr {$x0s + $p*$slw + 6.15}]
    V 1 $x $yp
    HW 2 $yp [expr {$x-0.15}] [expr {$x+0.65}] 0.3
    VW 2 [expr {$x+0.5}] [expr {$ylb+0.7}] $yp 0.3
    V 2 [expr {$x+0.5}] [expr {$ylb+0.7}]
}

# ---- gate-switching devices beside the array: one slice per group, A left, B right ----
# Per group k: Mip/Mi (D<k> -> DN<k>), Md (G<k> to VSS, gate DN<k>), Mn (VBN to G<k>, gate D<k>).
# Lines below the devices: G, DN, VBN, VSS, VDDD; above: D, DN.
set wmn {0.3 0.5 1 2 4 4}        ;# Mn: 0.25 um a unit, 0.3 least; group 5 as 2 x 4 um
set wmd {0.3 0.3 0.5 1 2 4}      ;# Md: half of Mn
set wmi {0.5 0.5 0.5 0.5 0.5 1}  ;# Mi
set wmp {1 1 1 1 1 2}            ;# Mip
# each slice's G line runs at a row's height, clear of the gate channels' tracks
set yslice {}
foreach i {0 2 4 6 8 10} {lappend yslice [expr {[lindex $yrow $i] + 2.6}]}
foreach col {A B} {
    if {$col eq "A"} {set xsl [expr {$xl - 15.5}]} else {set xsl [expr {$xr + 7.5}]}
    for {set k 0} {$k < 6} {incr k} {
        set ys [lindex $yslice $k]
        set yb [expr {$ys - 2.6}]    ;# G, then DN VBN VSS VDDD at 0.6 below each other
        set ya [expr {$ys + 2.85}]   ;# D, then DN
        set dp [dev sg13_lv_pmos [expr {$xsl+1.5}] $ys 0 [list w [lindex $wmp $k] l 0.13 nf 1 botc 0]]
        set di [dev sg13_lv_nmos [expr {$xsl+3.8}] $ys 0 [list w [lindex $wmi $k] l 0.13 nf 1 botc 0]]
        set dd [dev sg13_lv_nmos [expr {$xsl+5.0}] $ys 0 [list w [lindex $wmd $k] l 0.13 nf 1 botc 0]]
        if {$k == 5} {
            set dn [dev sg13_lv_nmos [expr {$xsl+6.4}] $ys 0 {w 4 l 0.13 nf 2 botc 0 conn_gates 1}]
        } else {
            set dn [dev sg13_lv_nmos [expr {$xsl+6.4}] $ys 0 [list w [lindex $wmn $k] l 0.13 nf 1 botc 0]]
        }
        sjog $dp 0 [expr {$yb-0.6}]
        sjog $dp 1 [expr {$yb-2.4}]
        welltap $dp [expr {$yb-2.4}]
        sjog $di 0 [expr {$yb-0.6}]
        sjog $di 1 [expr {$yb-1.8}]
        sjog $dd 0 $yb
        sjog $dd 1 [expr {$yb-1.8}]
        for {set i 0} {$i < [llength [lindex $dn 0]]} {incr i} {sjog $dn $i [expr {$i % 2 ? $yb : $yb-1.2}]}
        foreach d [list $dp $di $dn] {gjog $d 0 $ya}
        gjog $dd 0 [expr {$ya+0.6}]
        # DN below to DN above, past the last device
        VW 2 [expr {$xsl+7.6}] [expr {$yb-0.6}] [expr {$ya+0.6}]
        V 2 [expr {$xsl+7.6}] [expr {$yb-0.6}]
        V 2 [expr {$xsl+7.6}] [expr {$ya+0.6}]
        HW 3 [expr {$yb-0.6}] [expr {$xsl+0.8}] [expr {$xsl+7.8}] $m3w
        HW 3 [expr {$ya+0.6}] [expr {$xsl+4.5}] [expr {$xsl+7.8}] $m3w
        HW 3 $ya [expr {$xsl+1.0}] [expr {$xsl+7.0}] $m3w
        pin D$col$k metal3 [expr {$xsl+2.5}] $ya
        if {$col eq "A"} {
            HW 3 $yb [expr {$xsl+4.5}] [expr {[gbus A $k]+0.2}] $m3w
            V 2 [gbus A $k] $yb
            HW 3 [expr {$yb-1.2}] [expr {$xvbnl-0.3}] [expr {$xsl+7.0}] $m3w
            V 3 $xvbnl [expr {$yb-1.2}]
            HW 3 [expr {$yb-1.8}] [expr {$xsl+3.5}] [expr {$xvssl+0.3}] $m3w
            V 3 $xvssl [expr {$yb-1.8}]
            HW 3 [expr {$yb-2.4}] [expr {$xvddl-0.3}] [expr {$xsl+2.5}] $m3w
            V 3 $xvddl [expr {$yb-2.4}]
        } else {
            HW 3 $yb [expr {[gbus B $k]-0.2}] [expr {$xsl+7.0}] $m3w
            V 2 [gbus B $k] $yb
            HW 3 [expr {$yb-1.2}] [expr {$xsl+5.5}] [expr {$xvbnr+0.3}] $m3w
            V 3 $xvbnr [expr {$yb-1.2}]
            HW 3 [expr {$yb-1.8}] [expr {$xvssr-0.3}] [expr {$xsl+7.0}] $m3w
            V 3 $xvssr [expr {$yb-1.8}]
            HW 3 [expr {$yb-2.4}] [expr {$xsl+0.4}] [expr {$xvddr+0.3}] $m3w
            V 3 $xvddr [expr {$yb-2.4}]
        }
    }
}

# ---- supplies, trunks and ring ----
set ybot [expr {[lindex $yrow 0] - 4.5}]
set ytop [expr {[lindex $yrow 11] + 5.0}]
set y11 [lindex $yrow 11]
# side verticals (metal4)
foreach x [list $xvssl $xvssr] {VW 4 $x [expr {$ybot-0.5}] [expr {$y11+1.3}] 2.0}
foreach x [list $xvbnl $xvbnr] {VW 4 $x -3.0 [expr {$y11+2.9}] 1.0}
foreach x [list $xvddl $xvddr] {VW 4 $x -3.0 [expr {$y11+4.2}] 2.0}
HW 4 [expr {$y11+2.5}] [expr {$xvbnl-0.5}] [expr {$xvbnr+0.5}] 0.8
HW 4 [expr {$y11+3.7}] [expr {$xvddl-1.0}] [expr {$xvddr+1.0}] 1.0
# star strap over channel A of the switch row: every spine and both side verticals meet here
set ystar [expr {$yla + 1.6}]
HW 4 $ystar [expr {$xvssl-1.0}] [expr {$xvssr+1.0}] $wstar
# VSS spines and NA/NB trunks (metal5), from row 1 to row 10
set ysp0 [expr {[lindex $yrow 1] - 1.3}]
set ysp1 [expr {[lindex $yrow 10] + 1.3}]
foreach x $spines {
    VW 5 $x $ysp0 $ysp1 $wsp
    foreach i {1 2 3 4 7 8 9 10} {R via4 [expr {$x-0.5}] [expr {[lindex $yrow $i]-0.9}] [expr {$x+0.5}] [expr {[lindex $yrow $i]+0.9}]}
    R via4 [expr {$x-0.5}] [expr {$ystar-1.2}] [expr {$x+0.5}] [expr {$ystar+1.2}]
}
set ytr0 [expr {[dtrack [lindex $yrow 1] 0] - 0.4}]
set ytr1 [expr {[dtrack [lindex $yrow 9] 1] + 0.4}]
VW 5 $xna $ytr0 $ytr1 1.2
VW 5 $xnb $ytr0 $ytr1 1.2
foreach xt [list $xna $xnb] yt [list $yNA $yNB] {
    V 3 [expr {$xt-0.4}] $yt 0.3 0.3
    V 4 [expr {$xt+0.4}] $yt 0.3 0.3
    R metal4 [expr {$xt-0.6}] [expr {$yt-0.3}] [expr {$xt+0.6}] [expr {$yt+0.3}]
}
# bottom VSS strap on the ring, tied to it by via stacks
HW 4 $ybot [expr {$xvssl-1.0}] [expr {$xvssr+1.0}] 1.0
for {set x [expr {$xvssl-0.5}]} {$x < $xvssr} {set x [expr {$x + 10.0}]} {
    V 1 $x $ybot
    HW 2 $ybot [expr {$x-0.15}] [expr {$x+0.75}] 0.3
    V 2 [expr {$x+0.6}] $ybot
    HW 3 $ybot [expr {$x+0.45}] [expr {$x+1.35}] 0.3
    V 3 [expr {$x+1.2}] $ybot
}
# substrate ring
set xr0 [expr {$xvddl - 2.5}]
set xr1 [expr {$xvddr + 2.5}]
subring $xr0 $ybot $xr1 $ytop 0.15

# ---- ports, in the schematic's order ----
pin VDDD metal4 $xvddl [expr {($ybot+$ytop)/2.0}]
pin VSS metal4 $xmid $ystar
pin VBN metal4 $xvbnl [expr {($ybot+$ytop)/2.0}]
pin NA metal3 [expr {$x0s+1.0}] $yNA
pin NB metal3 [expr {$x0s+1.0}] $yNB
set order {VDDD VSS VBN}
foreach col {A B} {for {set k 0} {$k < 6} {incr k} {lappend order D$col$k}}
for {set n 0} {$n < 8} {incr n} {lappend order S$n}
lappend order OIP OIM OQP OQM NA NB
foreach name $order {
    lassign $pins($name) layer x y
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0 0 0 0 c $layer
    port make
}

# ---- source rail drop at full scale ----
# Each active row sinks 16 units into its metal4 rail, fed from the spines and side verticals:
# a uniform load between feeds L apart drops i*r*L^2/8 at mid-gap. The spines carry the rows'
# current to the star strap, the outer row's current over the whole spine; the strap carries
# the spines' current to the VSS port at its centre. Each feed takes an equal share, and the
# rails in parallel with the strap are left out, so the sum bounds the drop between any two unit
# sources; the via arrays (ten cuts or more) are left out too.
set ir [expr {16*$iunit / (16*$px)}]
set rr [expr {$rsm4 / $wrail}]
set xf [lsort -real [concat $xvssl $spines $xvssr]]
set lmax 0.0
for {set i 1} {$i < [llength $xf]} {incr i} {
    set lmax [expr {max($lmax, [lindex $xf $i] - [lindex $xf [expr {$i-1}]])}]
}
set drow [expr {$ir * $rr * $lmax * $lmax / 8.0}]
set nfeed [expr {[llength $spines] + 2}]
set dsp 0.0
set ilast $ystar
foreach i {4 3 2 1} n {4 3 2 1} {
    set yr [lindex $yrow $i]
    set dsp [expr {$dsp + $n*16*$iunit/$nfeed * $rsm4*abs($ilast-$yr)/$wsp}]
    set ilast $yr
}
set dstrap 0.0
set xlast $xmid
set ispine [expr {2*63*$iunit/$nfeed}]
set right {}
foreach x $xf {if {$x > $xmid + 0.01} {lappend right $x}}
set nout [llength $right]
for {set i 0} {$i < [llength $right]} {incr i} {
    set x [lindex $right $i]
    set dstrap [expr {$dstrap + ($nout-$i)*$ispine * $rsm4*($x-$xlast)/$wstar}]
    set xlast $x
}
puts "rail_row_ohm = [format %.3f [expr {$rr*$lmax}]] (between feeds [format %.2f $lmax] um apart)"
puts "rail_spine_ohm = [format %.3f [expr {$rsm4*($ystar-[lindex $yrow 1])/$wsp}]] (star to outer row)"
puts "rail_strap_ohm = [format %.3f [expr {$rsm4*([lindex $xf end]-$xmid)/$wstar}]] (port to outer feed)"
puts "rail_row_mv = [format %.4f [expr {$drow*1e3}]]"
puts "rail_spine_mv = [format %.4f [expr {$dsp*1e3}]]"
puts "rail_strap_mv = [format %.4f [expr {$dstrap*1e3}]]"
puts "rail_drop_mv = [format %.3f [expr {($drow+$dsp+$dstrap)*1e3}]]"
puts "devices = $ndev"

select top cell
puts "bbox = [box values]"
writeall force
gds write $top.gds
quit -noprompt
