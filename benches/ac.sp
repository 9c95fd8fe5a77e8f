*--------------------------------------------------------------------------------------------------
* ac.sp: bandwidth from the DAC nodes to the mixer gates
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
vddm  vddm  0 {vdd}
* the reference current's source, a PMOS mirror on its own pin at vdd
virs  virs  0 {vdd}
xirf  virs  0 iref iref_source

* ---- state and injections ----
* code 0, symbol (1,1)
vstate state 0 3
* no dc current; the ac magnitude moves from NA to NB between the two runs
iinja 0 na dc 0 ac 1
iinjb 0 nb dc 0 ac 0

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
op
echo "code0_na_v = $&v(na)"
echo "code0_nb_v = $&v(nb)"

* ---- into NA: vI ----
ac dec 40 1e6 40e9
let vi = v(bbip) - v(bbim)
let vload_i = v(xdut.oip) - v(xdut.oim)
write ac_a.raw vi vload_i

* ---- into NB: vQ ----
alter iinja acmag = 0
alter iinjb acmag = 1
ac dec 40 1e6 40e9
let vq = v(bbqp) - v(bbqm)
let vload_q = v(xdut.oqp) - v(xdut.oqm)
write ac_b.raw vq vload_q
.endc
.end
