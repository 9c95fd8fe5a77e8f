#--------------------------------------------------------------------------------------------------
# iso_cell.tcl: a test cell for layout/extract.tcl, one NMOS in a drawn isolated well
#--------------------------------------------------------------------------------------------------
# Magic runs it in the test's folder; it writes isot.mag, its device subcell, isot.gds and isot.wells.
# Ports D G S (the device), B (the isolated p-well, through the generator's guard ring), VSS (a
# substrate tap outside the well) and NW (the well's ring).
load isot
select top cell
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos d1 w 7 l 0.3 nf 1 guard 1
select clear
proc lab {name x y} {
    box [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    paint metal1
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0 0 0 0 c metal1
    port make
}
box -6um -4um 8um 12um
sg13g2::deep_nwell_draw
box -5.5um -3.5um 7.5um 11.5um
paint pwell
box 11um 0um 12um 1um
paint psubdiff
box 11.3um 0.3um 11.7um 0.7um
paint psubdiffcont
box 11.1um 0.1um 11.9um 0.9um
paint metal1
lab D 0.51 4.09
lab G 0.85 7.81
lab S 1.19 4.09
lab B 0.85 0
lab VSS 11.5 0.5
lab NW -6.03 4
set f [open isot.wells w]
puts $f "-6 -4 8 12 -6.03 4 0.85 0"
close $f
writeall force
gds write isot.gds
quit -noprompt
