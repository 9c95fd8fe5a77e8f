*--------------------------------------------------------------------------------------------------
* load.sp: the four load resistors at full-scale current, their I/Q and P/M match
*--------------------------------------------------------------------------------------------------
* Each load is driven by its own kit NMOS sink at about the DAC full scale, through a 0 V ammeter,
* and its resistance is read as its own drop over its own current. The sinks' mismatch moves each
* current but not the ratio of drop to current, so the fixture does not enter the match: the rppd
* model has no self-heating here and its voltage coefficient is negligible at a 0.2 V drop (every
* resistance read the same to 0.01 ohm with the sinks at 1.3 mA and at 1.0 mA).
.include $ROOT/spice/iref_source.sp

vdda vdda 0 {vdd}

* bias: 50 uA from the reference fixture's PMOS mirror into an NMOS diode W/L 4/1 um; each sink is
* 16 of it (W 64 um, 8 fingers), about the 1.01 mA full scale with its drain 0.4 V above the diode's;
* in saturation down to the load node's 0.84 V at ss_cold
xirf vdda 0 nb iref_source
xmb  nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xsip sip nb 0 0 sg13_lv_nmos w=64u l=1u ng=8 m=1
xsim sim nb 0 0 sg13_lv_nmos w=64u l=1u ng=8 m=1
xsqp sqp nb 0 0 sg13_lv_nmos w=64u l=1u ng=8 m=1
xsqm sqm nb 0 0 sg13_lv_nmos w=64u l=1u ng=8 m=1
vmip oip sip 0
vmim oim sim 0
vmqp oqp sqp 0
vmqm oqm sqm 0

xdut vdda 0 oip oim oqp oqm rot_load

.control
set num_threads=1
op
* DAC full scale at tt, as planned: the full-scale drop is that current through the load
let ifs = 1.01e-3
let rip = (v(vdda) - v(oip))/i(vmip)
let rim = (v(vdda) - v(oim))/i(vmim)
let rqp = (v(vdda) - v(oqp))/i(vmqp)
let rqm = (v(vdda) - v(oqm))/i(vmqm)
let rmean = (rip + rim + rqp + rqm)/4
* I/Q: the gain of a channel follows the sum of its two loads
let iq = 100*abs((rip + rim) - (rqp + rqm))/(2*rmean)
* P/M: the offset of a channel follows the difference of its two loads
let pmi = 100*abs(rip - rim)/rmean
let pmq = 100*abs(rqp - rqm)/rmean
let pm = pmi
if pmq > pmi
  let pm = pmq
end
let pmoff = 1e3*ifs*(pm/100)*rmean/2
let rmax = rip
if rim > rmax
  let rmax = rim
end
if rqp > rmax
  let rmax = rqp
end
if rqm > rmax
  let rmax = rqm
end
let drop = ifs*rmax
let imin = i(vmip)
let imax = i(vmip)
foreach s vmim vmqp vmqm
  let ik = i($s)
  if ik < imin
    let imin = ik
  end
  if ik > imax
    let imax = ik
  end
end
if imin < 0.5e-3
  echo "load: a sink carries under half the full scale, the bench is broken"
  quit 1
end
let iminma = imin*1e3
let imaxma = imax*1e3
echo "r_ip_ohm = $&rip"
echo "r_im_ohm = $&rim"
echo "r_qp_ohm = $&rqp"
echo "r_qm_ohm = $&rqm"
echo "iq_match_pct = $&iq"
echo "pm_match_i_pct = $&pmi"
echo "pm_match_q_pct = $&pmq"
echo "pm_offset_mv = $&pmoff"
echo "fs_drop_v = $&drop"
echo "sink_min_ma = $&iminma"
echo "sink_max_ma = $&imaxma"
.endc
.end
