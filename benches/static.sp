*--------------------------------------------------------------------------------------------------
* static.sp: DC transfer over all 512 states
*--------------------------------------------------------------------------------------------------
.include $ROOT/spice/rot_core.sp
.include $ROOT/spice/rot_analog.sp
.include $ROOT/spice/mixer_bb.sp
.include $ROOT/spice/iref_source.sp
.include $ROOT/benches/stimulus/states.inc
.include $ROOT/benches/headroom_probe.sp
.include $ROOT/benches/headroom.inc

* ---- supplies and reference ----
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
* the mixer fixture's own supply, held at the corner's vdd
vddm  vddm  0 {vdd}
* the reference current's source, a PMOS mirror on its own pin at vdd
virs  virs  0 {vdd}
xirf  virs  0 iref iref_source
vstate state 0 0

* ---- rotator and mixer load ----
xdut vdda vddd 0 iref da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ s0 s1 s2 s3 s4 s5 s6 s7 bbip bbim bbqp bbqm na nb rot_analog
xmixi vddm 0 bbip bbim mixer_bb
xmixq vddm 0 bbqp bbqm mixer_bb

* ---- margin probes ----
xprba xdut.vbn na xdut.oim xdut.oip vddd xdut.vbsf bbim bbip headroom_probe
xprbb xdut.vbn nb xdut.oqm xdut.oqp vddd xdut.vbsf bbqm bbqp headroom_probe

.control
set num_threads=1

* ---- the sweep ----
alter vstate dc = 0
dc vstate 0 511 1
let oip = v(xdut.oip)
let oim = v(xdut.oim)
let oqp = v(xdut.oqp)
let oqm = v(xdut.oqm)
let vdda = v(vdda)
write static.raw tag_code tag_i tag_q bbip bbim bbqp bbqm oip oim oqp oqm vdda
.endc
.end
