#--------------------------------------------------------------------------------------------------
# io.tcl: the decoder's pins, read at floorplan
#--------------------------------------------------------------------------------------------------
# The decoder sits below the analog macro, whose bottom edge carries DA0..DA5, DB0..DB5 and S0..S7
# left to right on metal2: the same outputs leave the decoder's top edge in that order, so that
# the twenty wires between the two run straight up without crossing. The clock, reset, code and
# data enter from the bottom edge.
set to_macro {}
foreach bus {DA DB S} width {6 6 8} {
  for {set i 0} {$i < $width} {incr i} { lappend to_macro "$bus\[$i\]" }
}
set_io_pin_constraint -pin_names $to_macro -region top:* -group -order

set from_below {CLK RST_N I_DATA Q_DATA}
for {set i 0} {$i < 7} {incr i} { lappend from_below "PHASE\[$i\]" }
set_io_pin_constraint -pin_names $from_below -region bottom:*
