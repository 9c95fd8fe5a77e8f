#--------------------------------------------------------------------------------------------------
# draw.tcl: the drawing helpers that the block scripts share
#--------------------------------------------------------------------------------------------------
# Each block's script sources it in Magic. Every coordinate is in um, put on the 5 nm grid.

proc g {v} {return [format %.3f [expr {round($v/0.005)*0.005}]]}
# one rectangle of LAYER, corners in any order
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# vertical wire on metal n of width w
proc VW {n x y1 y2 {w 0.3}} {R metal$n [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
# horizontal wire on metal n of width w
proc HW {n y x1 x2 {w 0.3}} {R metal$n $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}
# port labels are kept and made at the end, in the schematic's port order
proc pin {name layer x y} {global pins; set pins($name) [list $layer $x $y]}
# substrate ring whose centre lines run from (x0, y0) to (x1, y1): p+ diffusion 0.3 either side,
# metal1 MW either side, contacts along each side clear of the corners
proc subring {x0 y0 x1 y1 mw} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        R psubdiff [expr {$a-0.3}] [expr {$b-0.3}] [expr {$c+0.3}] [expr {$d+0.3}]
        R metal1 [expr {$a-$mw}] [expr {$b-$mw}] [expr {$c+$mw}] [expr {$d+$mw}]
    }
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        R psubdiffcont [expr {$a+0.3}] [expr {$b-0.08}] [expr {$c-0.3}] [expr {$d+0.08}]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        R psubdiffcont [expr {$a-0.08}] [expr {$b+0.3}] [expr {$c+0.08}] [expr {$d-0.3}]
    }
}
