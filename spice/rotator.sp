*--------------------------------------------------------------------------------------------------
* rotator.sp: the whole IP, analog half and decoder cells
*--------------------------------------------------------------------------------------------------
* The decoder as the kit's standard cells from synthesis; the tx bench co-simulates its RTL instead.
.subckt rotator VDDA VDDD VSS IREF CLK RST_N PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6
+ I_DATA Q_DATA BBIP BBIM BBQP BBQM NA NB
xdec VDDD VSS CLK RST_N PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 I_DATA Q_DATA
+ DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5 S0 S1 S2 S3 S4 S5 S6 S7 rot_decoder_cells
xana VDDA VDDD VSS IREF DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5
+ S0 S1 S2 S3 S4 S5 S6 S7 BBIP BBIM BBQP BBQM NA NB rot_analog
.ends rotator
