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

* ---- wire loads of the nets between the drawn blocks, Metal3 at 0.2 fF/um ----
* Each block is simulated from its extraction, with its own wiring; these nets join the blocks and
* stay estimated until the analog half is drawn as one macro.
* load nodes, core to loads and buffers, about 75 um each
cwoip OIP VSS 15f
cwoim OIM VSS 15f
cwoqp OQP VSS 15f
cwoqm OQM VSS 15f
* buffer outputs to the mixer's baseband pair, about 100 um each
cwbip BBIP VSS 20f
cwbim BBIM VSS 20f
cwbqp BBQP VSS 20f
cwbqm BBQM VSS 20f
.ends rot_analog
