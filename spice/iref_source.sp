*--------------------------------------------------------------------------------------------------
* iref_source.sp: bench fixture, PMOS mirror feeding the reference current
*--------------------------------------------------------------------------------------------------
* The ideal 50 uA sink stands for the chip's reference generator and sits on the fixture's input
* side only, so the current reaches the IP from a PMOS mirror on VDDA, as it would on the chip.
.subckt iref_source VDDA VSS IOUT
iset    PD   VSS  50u
* 1:1, W/L 40/1 um: V_DSAT 0.18 V at 50 uA (tt), the output resistance of a 1 um device
xmpd    PD   PD   VDDA VDDA  sg13_lv_pmos w=40u l=1u ng=4 m=1
xmpo    IOUT PD   VDDA VDDA  sg13_lv_pmos w=40u l=1u ng=4 m=1
.ends iref_source
