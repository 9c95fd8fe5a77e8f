*--------------------------------------------------------------------------------------------------
* rot_analog.sp: mirror, core, loads and followers
*--------------------------------------------------------------------------------------------------
* Keep the names of the inner nets OIP..OQM, VBN and VBSF: the benches probe them.
.subckt rot_analog VDDA VDDD VSS IREF DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5
+ S0 S1 S2 S3 S4 S5 S6 S7 BBIP BBIM BBQP BBQM NA NB
xmir  VDDA VSS IREF VBN VBSF rot_mirror
xcore VDDD VSS VBN DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5
+ S0 S1 S2 S3 S4 S5 S6 S7 OIP OIM OQP OQM NA NB rot_core
xload VDDA VSS OIP OIM OQP OQM rot_load
xbip  VDDA VSS VBSF OIP BBIP rot_buffer
xbim  VDDA VSS VBSF OIM BBIM rot_buffer
xbqp  VDDA VSS VBSF OQP BBQP rot_buffer
xbqm  VDDA VSS VBSF OQM BBQM rot_buffer

* ---- the joining wires ----
* Each block is simulated from its extraction, with its own wiring; the nets that join the blocks
* take their capacitance to ground and between neighbours from the drawn macro (make layout: Magic's
* extraction of layout/rot_analog.tcl's wires, written by layout/wires.tcl).
.include ../build/layout/rot_analog/rot_analog.wires.sp
.ends rot_analog
