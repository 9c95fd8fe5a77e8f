*--------------------------------------------------------------------------------------------------
* headroom_probe.sp: replicas that read the stack's saturation margins
*--------------------------------------------------------------------------------------------------
* Drawn blocks' devices are renumbered in their extracted netlists, so the core's unit and switch
* and the followers' tails cannot be probed by name. Each replica is the same device at the same
* terminal voltages, copied by unity VCVS outside the IP and off its signal path, so it has the same
* V_DSAT, current and off-state current. tests/test_probe.py holds their sizes to the schematics'.
.subckt headroom_probe VBN NA OIM OIP VDDD VBSF BBFS BBIDLE
* unit: gate on VBN (its pass device carries no DC), drain at the DAC node
eug  ug  0  VBN  0  1
eud  ud  0  NA   0  1
xmu  ud  ug  0  0  sg13_lv_nmos w=3u l=2u ng=1 m=1
* on switch: gate at VDDD, source at NA, drain at its load node; it carries the DAC's current
esg  sg  0  VDDD 0  1
esd  sd  0  OIM  0  1
ess  ss  0  NA   0  1
xms  sd  sg  ss  0  sg13_lv_nmos w=44u l=0.13u ng=7 m=1
* off switch: gate at VSS, drain at another load node
eod  od  0  OIP  0  1
xmo  od  0   ss  0  sg13_lv_nmos w=44u l=0.13u ng=7 m=1
* follower tails: gate on VBSF, drain at the output of the follower on OIM (the DAC's side) and
* on OIP (the idle side)
etg  tg  0  VBSF   0  1
etf  tf  0  BBFS   0  1
eti  ti  0  BBIDLE 0  1
xmt  tf  tg  0  0  sg13_lv_nmos w=40u l=1u ng=10 m=1
xmti ti  tg  0  0  sg13_lv_nmos w=40u l=1u ng=10 m=1
.ends headroom_probe
