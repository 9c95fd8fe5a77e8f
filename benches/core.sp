*--------------------------------------------------------------------------------------------------
* core.sp: full-scale match of the two DACs in the drawn core
*--------------------------------------------------------------------------------------------------
.include $ROOT/spice/rot_core.sp
.include $ROOT/spice/iref_source.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias: 50 uA from a PMOS mirror into an NMOS diode (W 8 um L 2 um): about 1 mA a DAC at tt
xirf vdda 0 vbn iref_source
xmb  vbn vbn 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1

* loads: rppd 6 um x 4.8 um (about 220 ohm) from VDDD, each through a 0 V ammeter
vma vddd la 0
vmb vddd lb 0
xra la oip 0 rppd w=6e-6 l=4.8e-6 m=1 b=0
xrb lb oqp 0 rppd w=6e-6 l=4.8e-6 m=1 b=0
xrc vddd oim 0 rppd w=6e-6 l=4.8e-6 m=1 b=0
xrd vddd oqm 0 rppd w=6e-6 l=4.8e-6 m=1 b=0

* codes: all six bits of both DACs high; S0 (A to OIP) and S6 (B to OQP) on
xdut vddd 0 vbn vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd 0 0 0 0 0 vddd 0 oip oim oqp oqm na nb rot_core

.control
set num_threads=1
op
let ia = i(vma)*1e3
let ib = i(vmb)*1e3
let mis = 100*abs(ia - ib)/((ia + ib)/2)
echo "ia_ma = $&ia"
echo "ib_ma = $&ib"
echo "fs_mismatch_pct = $&mis"
print v(na) v(nb) v(vbn)
.endc
.end
