*--------------------------------------------------------------------------------------------------
* power.sp: supply power of the whole rotator at 1 GS/s
*--------------------------------------------------------------------------------------------------
.include $ROOT/spice/rot_core.sp
.include $ROOT/spice/rot_analog.sp
.include $ROOT/spice/rotator.sp
.include $ROOT/spice/rot_decoder_cells.sp
.include $ROOT/spice/mixer_bb.sp
.include $ROOT/spice/iref_source.sp
.include $ROOT/benches/stimulus/prbs.inc
.include $ROOT/benches/headroom_probe.sp

* ---- supplies and reference ----
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddm vddm 0 {vdd}
* the reference current's source, a PMOS mirror on its own pin at vdd
virs virs 0 {vdd}
xirf virs 0 iref iref_source

* ---- drivers ----
* The kit's buffer cells drive the decoder's inputs from their own supply, which is printed and not
* counted, like the mixer fixture's VDDM. PRBS data are launched on the falling clock edge.
vdrv vdrv 0 {vddd}
* The operating point is taken in reset, which already holds the setting, so a 5 ns pre-roll with
* the clock held low is a settled start; its drift is printed. Release on a falling edge at 5 ns.
vclk clk_src 0 pulse(0 {vddd} 5.5n 30p 30p 0.47n 1n)
vrst rst_src 0 pwl(0 0 5n 0 5.03n {vddd})
* phase code 0: both DACs at 45 LSB, the largest DAC current
vph phase_src 0 0
xdclk clk clk_src vdrv 0 sg13g2_buf_4
xdrst rst_n rst_src vdrv 0 sg13g2_buf_1
xdi i_data i_data_src vdrv 0 sg13g2_buf_1
xdq q_data q_data_src vdrv 0 sg13g2_buf_1
xdph0 phase0 phase_src vdrv 0 sg13g2_buf_1
xdph1 phase1 phase_src vdrv 0 sg13g2_buf_1
xdph2 phase2 phase_src vdrv 0 sg13g2_buf_1
xdph3 phase3 phase_src vdrv 0 sg13g2_buf_1
xdph4 phase4 phase_src vdrv 0 sg13g2_buf_1
xdph5 phase5 phase_src vdrv 0 sg13g2_buf_1
xdph6 phase6 phase_src vdrv 0 sg13g2_buf_1

* ---- rotator and mixer load ----
xdut vdda vddd 0 iref clk rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 i_data q_data
+ bbip bbim bbqp bbqm na nb rotator
xmixi vddm 0 bbip bbim mixer_bb
xmixq vddm 0 bbqp bbqm mixer_bb

* ---- margin probes ----
xprba xdut.xana.vbn na xdut.xana.oim xdut.xana.oip vddd xdut.xana.vbsf bbim bbip headroom_probe

.control
set num_threads=1
* only what is measured
save vdda vddd virs vddm vdrv vdda#branch vddd#branch virs#branch vddm#branch vdrv#branch
+ na xdut.xana.oim xdut.xana.xmir.xref xdut.xana.vbn bbip bbim bbqp bbqm
+ @n.xprba.xmu.nsg13_lv_nmos[vdss] @n.xprba.xms.nsg13_lv_nmos[vdss] @n.xprba.xmt.nsg13_lv_nmos[vdss]
+ @n.xmixi.xmp.nsg13_lv_pmos[ids] @n.xmixi.xmm.nsg13_lv_pmos[ids]
* A 50 ps limit on the time step reads the average power within 0.1 % of 10 ps, in four fifths of
* the time.
tran 1p 78n 0 50p

* ---- margins at the operating point ----
* in reset, code 0: A into OIM and B into OQM
let m_unit = v(na)[0] - @n.xprba.xmu.nsg13_lv_nmos[vdss][0] - 0.1
let m_switch = v(xdut.xana.oim)[0] - v(na)[0] - @n.xprba.xms.nsg13_lv_nmos[vdss][0] - 0.1
let m_tail = v(bbim)[0] - @n.xprba.xmt.nsg13_lv_nmos[vdss][0] - 0.1
let imix = 1e6 * min(abs(@n.xmixi.xmp.nsg13_lv_pmos[ids][0]), abs(@n.xmixi.xmm.nsg13_lv_pmos[ids][0]))
let xref_na = v(xdut.xana.xmir.xref)[0] - v(na)[0]
echo "margin_unit_code0_v = $&m_unit"
echo "margin_switch_code0_v = $&m_switch"
echo "margin_sf_tail_code0_v = $&m_tail"
echo "mixer_pair_min_current_code0_ua = $&imix"
echo "xref_minus_na_v = $&xref_na"

* ---- the start ----
* largest move of vI, vQ and VBN over the pre-roll's last 3 ns
let vi = v(bbip) - v(bbim)
let vq = v(bbqp) - v(bbqm)
let vbn = v(xdut.xana.vbn)
meas tran vi_hi max vi from=2n to=5n
meas tran vi_lo min vi from=2n to=5n
meas tran vq_hi max vq from=2n to=5n
meas tran vq_lo min vq from=2n to=5n
meas tran vbn_hi max vbn from=2n to=5n
meas tran vbn_lo min vbn from=2n to=5n
let drift = 1e3 * max(max(vi_hi - vi_lo, vq_hi - vq_lo), vbn_hi - vbn_lo)
echo "start_drift_mv = $&drift"

* ---- power over 64 symbols ----
* release at 5 ns; the rising edges after it are at 5.5 ns + k ns; symbols 8..71 span 13.5 ns to 77.5 ns
let pw_vdda = -1e3 * v(vdda) * i(vdda)
let pw_vddd = -1e3 * v(vddd) * i(vddd)
let pw_iref = -1e3 * v(virs) * i(virs)
let pw_vddm = -1e3 * v(vddm) * i(vddm)
let pw_vdrv = -1e3 * v(vdrv) * i(vdrv)
meas tran p_vdda avg pw_vdda from=13.5n to=77.5n
meas tran p_vddd avg pw_vddd from=13.5n to=77.5n
meas tran p_iref avg pw_iref from=13.5n to=77.5n
meas tran p_vddm avg pw_vddm from=13.5n to=77.5n
meas tran p_vdrv avg pw_vdrv from=13.5n to=77.5n
let p_tot = p_vdda + p_vddd + p_iref
echo "power_vdda_mw = $&p_vdda"
echo "power_vddd_mw = $&p_vddd"
echo "power_iref_mw = $&p_iref"
echo "power_vddm_excluded_mw = $&p_vddm"
echo "power_drivers_excluded_mw = $&p_vdrv"
echo "power_mw = $&p_tot"
echo "symbols_averaged = 64"
.endc
.end
