*--------------------------------------------------------------------------------------------------
* mirror.sp: the bias mirror alone, fed from the reference's PMOS mirror fixture
*--------------------------------------------------------------------------------------------------
* A full-scale DAC's worth of units (63 x W 3 um, L 2 um) on VBN, under the on-switch (44 um, L 0.13 um,
* gate at VDDD) as their cascode, into one resistor of the load block: the current that the array
* draws from this bias at full scale, and the drop it makes on the load. The units' drain sits at the
* DAC node's level, as in the core. Each supply has its own source, so the mirror's VDDA current is
* read alone. The 63 units share one device (no mismatch here: the row is run at the corners).
.include $ROOT/spice/iref_source.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the reference current's source, a PMOS mirror on its own pin at vdd; vmi reads what it delivers
virs virs 0 {vdd}
xirf virs 0 irf iref_source
vmi irf iref 0

xdut vdda 0 iref vbn vbsf rot_mirror

* full-scale units, switch and load, the load fed from its own pin at vdd
vld vld 0 {vdd}
xload vld 0 oip oim oqp oqm rot_load
xmsw oim vddd na 0 sg13_lv_nmos w=44u l=0.13u ng=7 m=1
xmu  na vbn 0 0 sg13_lv_nmos w=3u l=2u ng=1 m=63

.control
set num_threads=1
op
let ifs = -1e6 * i(vld)
let unit = ifs / 63
let drop = v(vld) - v(oim)
let idd = -1e3 * i(vdda)
let hr = v(vdda) - v(iref)
let iin = 1e6 * i(vmi)
echo "fs_drop_v = $&drop"
echo "unit_ua = $&unit"
echo "vbn_v = $&v(vbn)"
echo "vbsf_v = $&v(vbsf)"
echo "iref_headroom_v = $&hr"
echo "vdda_ma = $&idd"
echo "iref_ua = $&iin"
echo "dac_node_v = $&v(na)"
.endc
.end
