*--------------------------------------------------------------------------------------------------
* mixer_bb.sp: bench fixture, the mixer's baseband PMOS input pair
*--------------------------------------------------------------------------------------------------
* A pseudo-differential PMOS pair, one channel of a folded mixer's input and the buffers' load. Its
* own supply VDDM is held at the corner's vdd and left out of the power figure. It is never made
* smaller than this.
.subckt mixer_bb VDDM VSS INP INM
* source degeneration, rppd 100 ohm a side
xrsp  VDDM SP   VSS  rppd  w=10e-6 l=3.58e-6 b=0 m=1
xrsm  VDDM SM   VSS  rppd  w=10e-6 l=3.58e-6 b=0 m=1
* input pair, W 24 um in 8 fingers, about 40 fF a gate
xmp   DP   INP  SP   VDDM  sg13_lv_pmos w=24u l=0.13u ng=8 m=1
xmm   DM   INM  SM   VDDM  sg13_lv_pmos w=24u l=0.13u ng=8 m=1
* the folded LO quad's input, rppd 300 ohm a side
xrdp  DP   VSS  VSS  rppd  w=4e-6 l=4.35e-6 b=0 m=1
xrdm  DM   VSS  VSS  rppd  w=4e-6 l=4.35e-6 b=0 m=1
.ends mixer_bb
