*--------------------------------------------------------------------------------------------------
* buffer.sp: the output follower's level and gain, idle and at full scale
*--------------------------------------------------------------------------------------------------
* Two followers as a channel has them: one input idle, one at a DAC's full scale, each fed from the
* supply through a load resistor of rot_load's size, both outputs on one mixer pair. A DAC's 63 units
* (all on, or all off) sink the current; rot_mirror biases them and the tails from the reference,
* which arrives through the PMOS mirror fixture. An ac source in series with the load resistors'
* supply moves both inputs a little: the ratio out/in at 1 kHz is each follower's small-signal gain
* at its level.
.include $ROOT/spice/mixer_bb.sp
.include $ROOT/spice/iref_source.sp

* ---- supplies and reference ----
* each follower's drain from its own source at vdd: its current is the tail's
vdd0  vdd0  0 {vdd}
vddf  vddf  0 {vdd}
vddm  vddm  0 {vdd}
* the load resistors' supply, carrying the small signal
vld   vld   0 dc {vdd} ac 1
* the reference through its PMOS mirror into rot_mirror, which biases the units (VBN) and the tails
vdda  vdda  0 {vdd}
virs  virs  0 {vdd}
xirf  virs  0 iref iref_source
xmir  vdda  0 iref vbn vbsf rot_mirror

* ---- inputs: load resistor from the supply, DAC sink ----
xr0   vld   in0  0 rppd w=6e-6 l=4.6e-6 m=1 b=0
xrf   vld   inf  0 rppd w=6e-6 l=4.6e-6 m=1 b=0
* a DAC's 63 units of 3 um, L 2 um: all on at full scale, all off (gates at VSS) idle
xmuf  inf   vbn  0 0 sg13_lv_nmos w=189u l=2u ng=63 m=1
xmu0  in0   0    0 0 sg13_lv_nmos w=189u l=2u ng=63 m=1

* ---- followers and their load ----
xb0   vdd0  0 vbsf in0 out0 rot_buffer
xbf   vddf  0 vbsf inf outf rot_buffer
xmix  vddm  0 outf out0 mixer_bb

* ---- tail replica: V_DSAT at the full-scale tail's terminal voltages, off the signal path ----
etg   trg   0 vbsf 0 1
etd   trd   0 outf 0 1
xmtr  trd   trg 0 0 sg13_lv_nmos w=40u l=1u ng=10 m=1

.control
set num_threads=1
op
let in_idle = v(in0)
let in_fs = v(inf)
let out_idle = v(out0)
let out_fs = v(outf)
let tail_idle = -1e6 * i(vdd0)
let tail_fs = -1e6 * i(vddf)
let tail_rep = 1e6 * @n.xmtr.nsg13_lv_nmos[ids]
let margin = out_fs - @n.xmtr.nsg13_lv_nmos[vdss] - 0.1
let gain_ls = (out_idle - out_fs) / (in_idle - in_fs)
let imix_idle = 1e6 * abs(@n.xmix.xmm.nsg13_lv_pmos[ids])
echo "in_idle_v = $&in_idle"
echo "in_fs_v = $&in_fs"
echo "out_idle_v = $&out_idle"
echo "out_fs_v = $&out_fs"
echo "sf_gain_large_signal = $&gain_ls"
echo "tail_idle_ua = $&tail_idle"
echo "tail_fs_ua = $&tail_fs"
echo "tail_replica_ua = $&tail_rep"
echo "margin_sf_tail_fs_v = $&margin"
echo "mixer_idle_current_ua = $&imix_idle"
ac lin 1 1k 1k
let g_idle = real(v(out0) / v(in0))
let g_fs = real(v(outf) / v(inf))
let droop = 100 * (1 - g_fs / g_idle)
echo "sf_gain_idle = $&g_idle"
echo "sf_gain_fs = $&g_fs"
echo "sf_gain_droop_pct = $&droop"
.endc
.end
