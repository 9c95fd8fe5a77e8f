*--------------------------------------------------------------------------------------------------
* rot_core.sp: two 6-bit DACs and eight distribution switches
*--------------------------------------------------------------------------------------------------
* The block that is drawn. NA and NB, the DAC nodes, are its test ports: the ac bench injects there.
.subckt rot_core VDDD VSS VBN DA0 DA1 DA2 DA3 DA4 DA5 DB0 DB1 DB2 DB3 DB4 DB5
+ S0 S1 S2 S3 S4 S5 S6 S7 OIP OIM OQP OQM NA NB
xdaca  VDDD VSS VBN DA0 DA1 DA2 DA3 DA4 DA5 NA rot_dac
xdacb  VDDD VSS VBN DB0 DB1 DB2 DB3 DB4 DB5 NB rot_dac
xsw    VDDD VSS NA NB S0 S1 S2 S3 S4 S5 S6 S7 OIP OIM OQP OQM rot_switch
.ends rot_core
