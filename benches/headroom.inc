*--------------------------------------------------------------------------------------------------
* headroom.inc: stack margins at full scale and code 0
*--------------------------------------------------------------------------------------------------
* Include it ahead of the deck's own .control section: it runs first and leaves vstate at code 0.
* Margins and currents of the core's devices and the followers' tails come from the replicas of
* headroom_probe.sp, because drawn blocks' extractions renumber their devices. A margin is
* V_DS - V_DSAT - 0.1 V.
.control
set num_threads=1

* ---- full scale, DAC A ----
* A at 63 LSB into OIM: state 451, code 112, symbol (1,1)
alter vstate dc = 451
op
let m_unit_a = v(na) - @n.xprba.xmu.nsg13_lv_nmos[vdss] - 0.1
let m_switch_a = v(xdut.oim) - v(na) - @n.xprba.xms.nsg13_lv_nmos[vdss] - 0.1
let m_tail_fs = v(bbim) - @n.xprba.xmt.nsg13_lv_nmos[vdss] - 0.1
let ir_drop_fs = v(vdda) - v(xdut.oim)
let imix_min_ua = 1e6 * min(abs(@n.xmixi.xmp.nsg13_lv_pmos[ids]), abs(@n.xmixi.xmm.nsg13_lv_pmos[ids]))
let ioff_sw_ua = 1e6 * abs(@n.xprba.xmo.nsg13_lv_nmos[ids])
echo "margin_unit_fs_v = $&m_unit_a"
echo "margin_switch_fs_v = $&m_switch_a"
echo "margin_sf_tail_fs_v = $&m_tail_fs"
echo "load_drop_fs_v = $&ir_drop_fs"
echo "mixer_pair_min_current_ua = $&imix_min_ua"
echo "off_switch_leak_ua = $&ioff_sw_ua"
let m_iref = v(virs) - v(iref) - abs(@n.xirf.xmpo.nsg13_lv_pmos[vdss]) - 0.1
let ifs_a_ua = 1e6 * @n.xprba.xms.nsg13_lv_nmos[ids]
echo "dac_fs_ua = $&ifs_a_ua"
echo "margin_iref_v = $&m_iref"
let iref_ua = 1e6 * @n.xirf.xmpo.nsg13_lv_pmos[ids]
echo "iref_ua = $&iref_ua"
let itail_fs = 1e6 * @n.xprba.xmt.nsg13_lv_nmos[ids]
let itail_idle = 1e6 * @n.xprba.xmti.nsg13_lv_nmos[ids]
echo "tail_fs_ua = $&itail_fs"
echo "tail_idle_ua = $&itail_idle"

* ---- full scale, DAC B ----
* B at 63 LSB into OQM: state 67
alter vstate dc = 67
op
let m_unit_b = v(nb) - @n.xprbb.xmu.nsg13_lv_nmos[vdss] - 0.1
echo "margin_unit_b_fs_v = $&m_unit_b"

* ---- code 0 ----
* reference drain against NA, both DACs at 45 LSB
alter vstate dc = 3
op
let xref_minus_na = v(xdut.xmir.xref) - v(na)
echo "vbn_v = $&v(xdut.vbn)"
echo "xref_minus_na_v = $&xref_minus_na"
.endc
