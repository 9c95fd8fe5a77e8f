*--------------------------------------------------------------------------------------------------
* tx.sp: the whole rotator sending QPSK at one phase setting
*--------------------------------------------------------------------------------------------------
* Run by benches/tx.tcl and benches/update.tcl in each run's own folder. ngspice looks for a
* relative include in the working folder first, then beside this deck: setting.inc is the run's,
* the others are the project's.
.include setting.inc
.include ../spice/rot_analog.sp
.include ../spice/mixer_bb.sp
.include ../spice/iref_source.sp
.include ../spice/rot_decoder_cosim.inc
.include headroom_probe.sp

* ---- supplies ----
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddm vddm 0 {vdd}
* the reference current's source, a PMOS mirror on its own pin at vdd
virs virs 0 {vdd}
xirf virs 0 iref iref_source

* ---- drivers ----
* the kit's buffer cells on their own supply; the phase and data sources are the run's
vdrv vdrv 0 {vddd}
* the clock held low in reset, its first rise 0.5 ns after release; clkn pulses, or without end
* where clkn is 0
vclk  clk_src 0 pulse(0 {vddd} {release + 0.5n} 30p 30p 0.47n 1n {clkn})
vrst  rst_src 0 pwl(0 0 {release} 0 {release + 30p} {vddd})
xdclk clk     clk_src    vdrv 0 sg13g2_buf_4
xdrst rst_n   rst_src    vdrv 0 sg13g2_buf_1
xdi   i_data  i_data_src vdrv 0 sg13g2_buf_1
xdq   q_data  q_data_src vdrv 0 sg13g2_buf_1
xdph0 phase0  phase0_src vdrv 0 sg13g2_buf_1
xdph1 phase1  phase1_src vdrv 0 sg13g2_buf_1
xdph2 phase2  phase2_src vdrv 0 sg13g2_buf_1
xdph3 phase3  phase3_src vdrv 0 sg13g2_buf_1
xdph4 phase4  phase4_src vdrv 0 sg13g2_buf_1
xdph5 phase5  phase5_src vdrv 0 sg13g2_buf_1
xdph6 phase6  phase6_src vdrv 0 sg13g2_buf_1

* ---- decoder and rotator ----
xdec vddd 0 clk rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 i_data q_data
+ da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5 s0 s1 s2 s3 s4 s5 s6 s7 rot_decoder_cosim
xdut vdda vddd 0 iref da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
+ s0 s1 s2 s3 s4 s5 s6 s7 bbip bbim bbqp bbqm na nb rot_analog
xmixi vddm 0 bbip bbim mixer_bb
xmixq vddm 0 bbqp bbqm mixer_bb
xprba xdut.vbn na xdut.oim xdut.oip vddd xdut.vbsf bbim bbip headroom_probe

.control
set num_threads=1
if $fullscale = 1
  save all @n.xprba.xmu.nsg13_lv_nmos[vdss] @n.xprba.xms.nsg13_lv_nmos[vdss]
  + @n.xprba.xmt.nsg13_lv_nmos[vdss] @n.xmixi.xmp.nsg13_lv_pmos[ids] @n.xmixi.xmm.nsg13_lv_pmos[ids]
end
tran 1p $stop 0 $step

* ---- margins at the operating point in reset ----
* code 112 puts DAC A at full scale into OIM (the reset route S1 + S7)
if $fullscale = 1
  let m_unit = v(na)[0] - @n.xprba.xmu.nsg13_lv_nmos[vdss][0] - 0.1
  let m_switch = v(xdut.oim)[0] - v(na)[0] - @n.xprba.xms.nsg13_lv_nmos[vdss][0] - 0.1
  let m_tail = v(bbim)[0] - @n.xprba.xmt.nsg13_lv_nmos[vdss][0] - 0.1
  let drop = v(vdda)[0] - v(xdut.oim)[0]
  let imix = 1e6 * min(abs(@n.xmixi.xmp.nsg13_lv_pmos[ids][0]), abs(@n.xmixi.xmm.nsg13_lv_pmos[ids][0]))
  echo "margin_unit_fs_v = $&m_unit"
  echo "margin_switch_fs_v = $&m_switch"
  echo "margin_sf_tail_fs_v = $&m_tail"
  echo "load_drop_fs_v = $&drop"
  echo "mixer_pair_min_current_ua = $&imix"
end
* at code 0 the reference drain is compared with NA
if $reference = 1
  let xref_na = v(xdut.xmir.xref)[0] - v(na)[0]
  echo "xref_minus_na_v = $&xref_na"
end

* ---- waveforms for measure.tx ----
let vi = v(bbip) - v(bbim)
let vq = v(bbqp) - v(bbqm)
let g0 = v({$gate}0)
let g1 = v({$gate}1)
let g2 = v({$gate}2)
let g3 = v({$gate}3)
let g4 = v({$gate}4)
let g5 = v({$gate}5)
let g6 = v({$gate}6)
let g7 = v({$gate}7)
let tag_code = 0 * time + $tag
let vbn = v(xdut.vbn)
let cmi = (v(bbip) + v(bbim)) / 2
let cmq = (v(bbqp) + v(bbqm)) / 2
write tx.raw time clk rst_n i_data q_data vi vq g0 g1 g2 g3 g4 g5 g6 g7 tag_code vddd vbn cmi cmq
+ da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
.endc
.end
