*--------------------------------------------------------------------------------------------------
* analog.sp: bandwidth of the drawn macro alone
*--------------------------------------------------------------------------------------------------
* The whole analog half as one flat extraction (every leaf and the joining wires, with the isolated
* wells), loaded by the mixer's baseband pairs. The core's test pins NA and NB take a 1 A ac current
* in turn; the I and Q paths' -3 dB frequencies are read apart, so that a difference in the drawn
* I and Q wiring shows.
.include $ROOT/spice/rot_core.sp
.include $ROOT/spice/rot_analog.sp
.include $ROOT/spice/mixer_bb.sp
.include $ROOT/spice/iref_source.sp
.include $ROOT/benches/stimulus/states.inc

* ---- supplies and reference ----
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
vddm  vddm  0 {vdd}
* the reference current's source, a PMOS mirror on its own pin at vdd
virs  virs  0 {vdd}
xirf  virs  0 iref iref_source

* ---- state and injections ----
* code 0, symbol (1,1): DAC A into OIM, DAC B into OQM, both at 45 LSB
vstate state 0 3
iinja 0 na dc 0 ac 1
iinjb 0 nb dc 0 ac 0

* ---- macro and mixer load ----
xdut vdda vddd 0 iref da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ s0 s1 s2 s3 s4 s5 s6 s7 bbip bbim bbqp bbqm na nb rot_analog
xmixi vddm 0 bbip bbim mixer_bb
xmixq vddm 0 bbqp bbqm mixer_bb

.control
set num_threads=1
op
echo "code0_na_v = $&v(na)"
echo "code0_nb_v = $&v(nb)"
echo "code0_bbim_v = $&v(bbim)"
echo "code0_bbqm_v = $&v(bbqm)"

* ---- into NA: the I path ----
ac dec 40 1e6 40e9
let gi = db(v(bbip) - v(bbim))
meas ac gi_dc find gi at=1e6
let ti = gi_dc - 3
meas ac fi when gi=$&ti fall=1
let bwi = fi / 1e9
echo "bw_i_ghz = $&bwi"
set bwi = $&bwi
set gi = $&gi_dc

* ---- into NB: the Q path ----
alter iinja acmag = 0
alter iinjb acmag = 1
ac dec 40 1e6 40e9
let gq = db(v(bbqp) - v(bbqm))
meas ac gq_dc find gq at=1e6
let tq = gq_dc - 3
meas ac fq when gq=$&tq fall=1
let bwq = fq / 1e9
echo "bw_q_ghz = $&bwq"

* ---- the two paths ----
let bw = min($bwi, bwq)
let iq_db = $gi - gq_dc
let iq_bw_pct = 100 * ($bwi - bwq) / bw
echo "iq_gain_db = $&iq_db"
echo "iq_bw_pct = $&iq_bw_pct"
echo "macro_bw_ghz = $&bw"
.endc
.end
