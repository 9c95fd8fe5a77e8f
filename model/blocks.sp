*--------------------------------------------------------------------------------------------------
* blocks.sp: block runs that set the model's parameters
*--------------------------------------------------------------------------------------------------
* paths.inc (written by model/model.tcl) holds the corner's header, the netlist as simulated and the
* bench fixtures.
.include paths.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddm vddm 0 {vdd}
virs virs 0 {vdd}
xirf virs 0 iref iref_source
xmir vdda 0 iref vbn vbsf rot_mirror

* ---- DACs through the switches into the loads
vda0 da0 0 0
vda1 da1 0 0
vda2 da2 0 0
vda3 da3 0 0
vda4 da4 0 0
vda5 da5 0 0
* A into OIM and B into OQM
vs0 s0 0 0
vs1 s1 0 {vddd}
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 {vddd}
xdaca vddd 0 vbn da0 da1 da2 da3 da4 da5 na rot_dac
xdacb vddd 0 vbn da0 da1 da2 da3 da4 da5 nb rot_dac
xsw   vddd 0 na nb s0 s1 s2 s3 s4 s5 s6 s7 swip swim swqp swqm rot_switch
* ammeters between switches and loads
vmip swip oip 0
vmim swim oim 0
vmqp swqp oqp 0
vmqm swqm oqm 0
xload vdda 0 oip oim oqp oqm rot_load

* ---- a third DAC on a held node, for group currents and the slope
xdacl vddd 0 vbn da0 da1 da2 da3 da4 da5 nl rot_dac
vnl nl 0 0.4

* ---- follower swept, its partner idle, into the mixer pair
vfin fin 0 {vdd}
xbfs vdda 0 vbsf fin  fout rot_buffer
xbfi vdda 0 vbsf vdda fidle rot_buffer
xmix vddm 0 fout fidle mixer_bb

.control
set num_threads=1
set wr_singlescale
option noacct

* supplies as this corner sets them
op
let supply = v(vdda)
let logic = v(vddd)
let bottom = supply - 0.3
set supply = "$&supply"
set logic = "$&logic"
set bottom = "$&bottom"
echo "supplies $supply $logic"

* node of a full DAC in place sets the held node
foreach bit 0 1 2 3 4 5
  alter vda$bit dc = $logic
end
op
let node_full = v(na)
let node_low = node_full - 0.05
let node_high = node_full + 0.05
set node_full = "$&node_full"
set node_low = "$&node_low"
set node_high = "$&node_high"
alter vnl dc = $node_full
echo "node_full = $node_full"

* codes: each group alone, then steps for the switch's V_GS and a full DAC
foreach code 1 2 4 8 16 32 12 24 40 48 56 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = $logic * (rest - 2 * floor(rest / 2))
    alter vda$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let ia = -i(vmim)
  let ib = -i(vmqm)
  let iheld = -i(vnl)
  let leak = -(i(vmip) + i(vmqp)) / 2
  let vgs = $logic - v(na)
  let drop = $supply - v(oim)
  echo "point $code $&ia $&ib $&iheld $&vgs $&drop $&leak"
end

* slope of a full DAC against its node
dc vnl $node_low $node_high 0.05
let slope = (i(vnl)[0] - i(vnl)[2]) / 0.1
echo "full_slope = $&slope"

* follower transfer over a load node's swing and a little more
dc vfin $bottom $supply 0.01
wrdata follower.txt v(fout)
quit
.endc
.end
