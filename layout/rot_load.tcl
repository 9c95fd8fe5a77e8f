#--------------------------------------------------------------------------------------------------
# rot_load.tcl: the four load resistors in one row with a dummy at each end
#--------------------------------------------------------------------------------------------------
# Magic runs it in build/layout/rot_load. Every coordinate is in um.
# Order across the row: D RIP RQP RQM RIM D. The I pair (sites 1 and 4) and the Q pair (sites 2
# and 3) both have their centroid on the row's centre, so a linear gradient along the row moves
# R_IP + R_IM and R_QP + R_QM alike (the I/Q gain match); the P side (RIP, RQP) is the mirror of
# the M side (RQM, RIM) about the same centre. The dummies give the outer loads the same
# neighbours as the inner ones.
# Each resistor stands upright: VDDA at its top contact, its output at the bottom one. A wide
# metal2 and metal3 strap joins the top contacts with the VDDA port at its centre; each output
# leaves its bottom contact on a metal2 pad of its own, all four alike.

# ---- parameters ----
set top   rot_load
set rw    11.6     ;# rppd width: the schematic's w (its area sets the I/Q match)
set rl    9.15     ;# rppd length: the schematic's l (211 ohm with the two contacts)
set px    [expr {$rw + 1.0}]   ;# site pitch: 1 um of space between the bodies
set sites {D RIP RQP RQM RIM D}
set outs  {RIP OIP RQP OQP RQM OQM RIM OIM}
set ifs   1.01e-3  ;# DAC full scale at tt: the most that one load carries
set rsm   0.088    ;# metal2 and metal3 sheet resistance, ohm/sq (kit's Magic extraction, typical)
set wstr  6.0      ;# VDDA strap width, metal2 and metal3 in parallel
set yc    [expr {$rl/2.0 + 0.24}]  ;# contact centre above and below the body's centre
                                  ;# (generator: the contact from l/2 + 0.055 to l/2 + 0.425)
set hp    [expr {$rw/2.0 - 0.1}]   ;# half width of the output pads and of the strap's ends

# ---- drawing helpers (g, R, VW, HW, pin and subring are shared) ----
source [file join [file dirname [info script]] draw.tcl]

# ---- the resistor cell: one kit rppd with its EXTBlock ----
# 'bar 0': single contacts, as the kit's deck wants them; no guard ring of its own (the row has
# one). Magic writes rppd without EXTBlock (111/0), the tip and halo implant block that the kit's
# deck and LVS want over it, and drops a mask hint when it saves a .mag. So the generated device is
# flattened into rppd_load, written to GDS with the block (0.18 um out from the poly, as the
# kit's rule grows it) as a mask hint, and read back with 'gds readonly true': Magic then keeps the
# cell's GDS as written, the block with it, and extracts the device from its paint.
load rppd_gen
box 0 0 0 0
magic::gencell sg13g2::rppd rg w $rw l $rl m 1 nx 1 bar 0 guard 0
set gen [cellname list children rppd_gen]
select top cell
flatten rppd_load
load rppd_load
select top cell
lassign [box values] bx0 by0 bx1 by1
set cu [units]
units microns
property MASKHINTS_EXTBLOCK "[g [expr {$bx0-0.18}]] [g [expr {$by0-0.18}]] [g [expr {$bx1+0.18}]] [g [expr {$by1+0.18}]]"
units {*}$cu
gds write rppd_load
cellname rename rppd_load rppd_built
gds readonly true
gds read rppd_load.gds
foreach c [concat rppd_built rppd_gen $gen] {cellname delete $c}

# one resistor of the row, its body centred on (x, y)
set ndev 0
proc res {x y} {
    global ndev
    incr ndev
    box 0 0 0 0
    getcell rppd_load
    set b [box values]
    set cx [expr {([lindex $b 0]+[lindex $b 2])/2.0}]
    set cy [expr {([lindex $b 1]+[lindex $b 3])/2.0}]
    move to [g [expr {[lindex $b 0]+$x-$cx}]]um [g [expr {[lindex $b 1]+$y-$cy}]]um
    select clear
}

load $top
select top cell

# ---- the row ----
set n [llength $sites]
set xl [expr {-$rw/2.0}]
set xr [expr {($n-1)*$px + $rw/2.0}]
set xmid [expr {($n-1)*$px/2.0}]
set ytop [expr {$yc + 0.185}]      ;# top edge of the top contact's metal
set ybot [expr {-$yc - 0.185}]     ;# bottom edge of the bottom contact's metal
# substrate ring, its centre line
set gx0 [expr {$xl - 2.0}]
set gx1 [expr {$xr + 2.0}]
set gy0 [expr {$ybot - 4.6}]
set gy1 [expr {$ytop + $wstr + 2.2}]
for {set i 0} {$i < $n} {incr i} {
    set x [expr {$i*$px}]
    res $x 0.0
    set s [lindex $sites $i]
    if {$s eq "D"} {
        # dummy: both ends on metal1 to the substrate ring (VSS)
        VW 1 $x [expr {$yc-0.15}] $gy1 1.0
        VW 1 $x $gy0 [expr {-$yc+0.15}] 1.0
        continue
    }
    # output pad: metal2 below the bottom contact, the same for all four
    set o [dict get $outs $s]
    R metal2 [expr {$x-$hp}] [expr {$ybot-2.0}] [expr {$x+$hp}] [expr {$ybot+0.3}]
    pin $o metal2 $x [expr {$ybot-1.0}]
}

# ---- VDDA strap over the four top contacts: metal2, and metal3 over it through via2 ----
set sx0 [expr {1*$px - $hp}]
set sx1 [expr {4*$px + $hp}]
set sy0 [expr {$ytop - 0.3}]
set sy1 [expr {$ytop + $wstr - 0.3}]
R metal2 $sx0 $sy0 $sx1 $sy1
R metal3 $sx0 [expr {$sy0+0.4}] $sx1 $sy1
# one via2 area over the overlap: Magic cuts it into the kit's via array
R via2 [expr {$sx0+0.3}] [expr {$sy0+0.7}] [expr {$sx1-0.3}] [expr {$sy1-0.3}]
pin VDDA metal3 $xmid [expr {($sy0+$sy1)/2.0}]

# ---- substrate ring (VSS) ----
subring $gx0 $gy0 $gx1 $gy1 0.5
pin VSS metal1 $xmid $gy0

# ---- ports, in the schematic's order ----
foreach name {VDDA VSS OIP OIM OQP OQM} {
    lassign $pins($name) layer x y
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0 0 0 0 c $layer
    port make
}

# ---- VDDA rail drop at full scale ----
# The port sits at the strap's centre; each load draws its current at its site's centre. The most
# that one side carries is both DACs at full scale into its two loads (A and B never share an
# output), which bounds every code: 2 I_FS from the centre to the inner site, I_FS on to the outer.
# The two metals are taken in parallel (metal3 0.4 um narrower) and the via arrays are left out.
set rum  [expr {$rsm/(2*$wstr - 0.4)}]
set din  [expr {$xmid - 2*$px}]
set dout $px
set r_in  [expr {$rum*$din}]
set r_out [expr {$rum*$dout}]
set drop  [expr {2*$ifs*$r_in + $ifs*$r_out}]
# The outer (I) loads see r_out more of strap in series than the inner (Q) loads: a systematic
# I/Q gain error of about r_out over the load's 211 ohm.
puts "rail_strap_ohm = [format %.4f [expr {$r_in+$r_out}]] (port to the outer site)"
puts "rail_drop_mv = [format %.4f [expr {$drop*1e3}]]"
puts "rail_iq_pct = [format %.4f [expr {100*$r_out/211.0}]]"
puts "devices = $ndev"

select top cell
set b [box values]
puts "bbox = $b"
puts "area_um2 = [format %.1f [expr {([lindex $b 2]-[lindex $b 0])*([lindex $b 3]-[lindex $b 1])}]]"
writeall force
gds write $top.gds
quit -noprompt
