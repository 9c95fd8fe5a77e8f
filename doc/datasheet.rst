declination-rotator: 7-bit current-efficient baseband phase rotator
===================================================================

IHP SG13G2, 1.2 V ``sg13_lv`` devices. Every figure names the run that made it; the runs are listed in
section 11.

1. What the IP is
-----------------

The rotator sits in the transmit element of a phased-array radio, between the symbol source and the
element's upconversion mixer. It takes a QPSK symbol as two data bits and a 7-bit phase code, and
drives the mixer's baseband inputs with the symbol turned by the code's angle, θ = PHASE · 2.8125°.
Two 6-bit current DACs carry the magnitudes of cos(θ + 45°) and sin(θ + 45°), and eight switches steer
each DAC to the I or the Q load with the sign that the symbol's quadrant and the code's sign bits call
for. Only the current that reaches the output is drawn, so the current efficiency stays between 71 %
and 100 % over the codes, where a rotator that sums weighted I and Q currents wastes up to half.

The table gives the main figures at the typical corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - run
   * - phase resolution
     - 2.8125° (128 codes)
     - by construction
   * - rms phase error, 128 codes, every leaf extracted, no mismatch
     - 0.175°
     - R14
   * - amplitude variation over the codes
     - 0.213 dB peak to peak
     - R14
   * - worst-code current efficiency
     - 0.7071
     - R14
   * - bandwidth, DAC node to the mixer gates (ss_hot, every leaf extracted)
     - 2.01 GHz
     - R14
   * - EVM at 1 GS/s QPSK: codes 0, 16, ..., 112, the first 8 symbols after release discarded and 32
       sampled, decoder RTL co-simulated
     - 0.304 % at tt
     - R14
   * - supply power at 1 GS/s (VDDA, VDDD and IREF)
     - 5.54 mW
     - R14
   * - full-scale DAC current
     - 1.056 mA (63 units of 16.8 µA)
     - R14
   * - drawn blocks: core, mirror, loads, one follower (four used)
     - 12,452 µm², 8,458 µm², 1,894 µm², 235 µm²
     - R14

2. Pins
-------

The table gives the pins of the top level, ``rotator`` (the analog half ``rot_analog`` and the decoder
``rot_decoder``).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDDA
     - supply
     - 1.08 to 1.32 V: loads, followers, bias mirror
   * - VDDD
     - supply
     - 1.08 to 1.32 V, equal to VDDA: decoder, switch drivers, DAC gate switches
   * - VSS
     - ground
     - common ground and substrate
   * - IREF
     - input
     - 50 µA reference current, sunk by the IP from a PMOS mirror on VDDA; the pin sits near 0.45 V
   * - CLK
     - input
     - symbol clock, 1 GHz
   * - RST_N
     - input
     - asynchronous reset, active low; its release timed from CLK (section 3)
   * - PHASE[6:0]
     - input
     - phase code, θ = PHASE · 2.8125°; timed from CLK (section 3)
   * - I_DATA, Q_DATA
     - input
     - symbol bits, 1 for +1 and 0 for −1; timed from CLK (section 3)
   * - BBIP, BBIM, BBQP, BBQM
     - output
     - mixer-gate voltages; vI = V(BBIP) − V(BBIM), vQ = V(BBQP) − V(BBQM)
   * - NA, NB
     - test
     - the two DAC nodes, for the bandwidth measurement; left open in use

The assembled rotator (section 9.6) carries these pins at its edges; its LEF
(``build/layout/rotator/rotator.lef``, written by ``make assembly``) gives their rectangles. DA0 to
DA5, DB0 to DB5 and S0 to S7 join the decoder to the macro inside it and are not its pins.

.. csv-table::
   :header: pin, side, layer, direction, driven by

   "CLK, RST_N, PHASE0 to PHASE6, I_DATA, Q_DATA", "bottom (the decoder's edge)", "Metal2", "input", "the element's logic, outside"
   "BBIP, BBIM, BBQP, BBQM", "top (the macro's edge)", "Metal3", "output", "the four followers, to the mixer's baseband pair"
   "NA, NB", "right", "Metal3", "inout", "test pins of the ac bench, left open in use"
   "IREF", "left", "Metal3", "input", "the reference's PMOS mirror, outside"
   "VDDA", "left", "Metal5", "inout (power)", "the analog supply, outside"
   "VDDD", "left", "TopMetal2", "inout (power)", "the digital supply, outside; it feeds the decoder's ring and the macro's VDDD"
   "VSS", "left", "TopMetal2", "inout (ground)", "ground, outside; it joins the decoder's and the macro's VSS"

3. Operation and timing
-----------------------

In normal operation the decoder samples I_DATA and Q_DATA at each rising edge of CLK. I_DATA, Q_DATA,
PHASE and the release of RST_N change between 0.15 and 0.2 ns after a rising edge of CLK at the pins,
as from flops clocked by the same edge; the decoder's flow closes its timing on that window (section
8). Data launched later, on the falling edge, miss the switch flops at ss_cold with the decoder's
synthesised cells. From the phase
code it takes the DAC weights WA ≈ 63·\|cos(θ + 45°)\| and WB ≈ 63·\|sin(θ + 45°)\| from a 128-entry table,
and the sign bits from k = (PHASE + 16) mod 128, so that the four codes whose weight is exactly zero
still have a defined sign. From the symbol it takes the route (DAC A to I when I = Q, else to Q) and the
polarities (A positive when Q differs from the cos sign bit, B positive when I differs from the sin
sign bit). The eight one-hot switch controls are registered, so all of them move on one edge and the
output of period k belongs to the symbol sampled at edge k: one cycle of latency.

A new phase code is taken less often. The decoder samples PHASE on every fourth edge and shows the
code's weights and sign bits together four edges later, so a code shows after the fifth to the eighth
edge from its arrival at the pins. The slow path through the table then has two cycles by
construction; section 8 gives its timing.

The output moves t_d after the clock edge that carries the new symbol, the delay of the decoder's flop
and the switch driver, counted from the clock at the flops. The tx bench co-simulates the RTL with a
fixed flop delay of 150 ps, the typical flop's, at every corner, so the table's t_d and gate spread are
not those of the decoder's cells at ss_cold, ss_hot and ff_hot. On the decoder's cells the switch
gates move later at ss_cold and ss_hot than the table gives. The RTL takes its inputs with no delay
from the pins to the flops, so the bench, which launches its data on the falling edge, does not show
the miss above. The routed decoder's own clock tree adds its insertion delay ahead of t_d, which R14's
flow times at the slow and fast libraries only, so no typical figure is quoted. Each of the tx bench's
eight settings starts from an operating point taken in reset, which already holds
the setting, with the clock held low through a 5 ns pre-roll. Over the pre-roll's last 3 ns the output
and VBN move by at most 10 pV in R14 (``start_drift_mv``, the worst of the four corners), a settled start.
The table gives the timing at the four corners from the tx bench.

.. csv-table::
   :header: figure, budget, tt, ss_cold, ss_hot, ff_hot, run

   "t_d, clock at the flops to the switch gates' 50 %", "≤ 0.35 ns", "0.263 ns", "0.313 ns", "0.316 ns", "0.235 ns", "R14"
   "spread between the switch gates", "≤ 25 ps", "9.9 ps", "18.6 ps", "18.5 ps", "6.7 ps", "R14"
   "settling to 1 % after t_d", "≤ 0.5 ns", "0.310 ns", "0.342 ns", "0.375 ns", "0.292 ns", "R14"
   "excursion of the output at a transition", "shown", "63.8 mV (31 %)", "46.2 mV (22 %)", "46.3 mV (22 %)", "76.5 mV (37 %)", "R14"

Reset is asynchronous. While RST_N is low the weights follow the table at the PHASE pins and the
switches hold a legal state (A into OIM, B into OQM), so a circuit that starts in reset already holds
its phase setting. After release the switches hold that state through the fourth edge and follow the
data from the fifth; from the fifth edge the weights come from their registers, those of the code
sampled at the first. At ss_cold, on the decoder's cells, the switch flops can miss the fifth edge,
because their reset is released in the cycle in which their inputs change. The first data symbol after
release is then lost, with no switch on for a cycle, and the output stays disturbed for some symbols
after it while VBN recovers, so the first data symbols after release are not to be relied on at
ss_cold. The tx bench's co-simulated RTL does not show this.

A change of the phase code moves the DAC weights. The units' gates are switched between VBN and ground,
so every unit gate that a change turns on takes its charge from VBN, and the bias loop restores it.
The slowest change is not the largest one. A one-code step whose binary carry turns on many units at
once settles more slowly than the full change at every corner, though VBN dips less. Counted over all
256 one-code steps of the table, the most is 38 units, in 16 steps that tie; the first of them, code 5
to code 6 (WA 32 to 30 and WB 54 to 56), is measured beside the full change from code 16 (A at 0, B at
63) to code 112 (A at 63, B at 0), which turns on 63. The update bench runs both with the symbol
(1,1) held and times them from the clock edge that shows the new weights; the clock stops after the
next edge, since with the symbol and the code held no decoder output moves after it (design failures,
note 57). The table gives them at the four corners, and section 12 plots both at tt.

.. csv-table::
   :header: figure, change, budget, tt, ss_cold, ss_hot, ff_hot, run

   "settling of the output to 0.5 %", "full", "≤ 100 ns", "51.4 ns", "73.2 ns", "75.3 ns", "57.6 ns", "R14"
   "", "one code", "≤ 100 ns", "77.6 ns", "74.4 ns", "76.7 ns", "85.6 ns", "R14"
   "VBN dip on the way", "full", "shown", "242 mV", "233 mV", "263 mV", "252 mV", "R14"
   "", "one code", "shown", "136 mV", "159 mV", "166 mV", "130 mV", "R14"
   "lowest output magnitude, share of the final", "full", "shown", "1.4 %", "0.7 %", "2.2 %", "3.6 %", "R14"
   "", "one code", "shown", "32.7 %", "36.8 %", "39.5 %", "38.4 %", "R14"
   "mixer-gate common mode, largest rise / fall", "full", "shown", "151 / 148 mV", "145 / 115 mV", "155 / 139 mV", "152 / 143 mV", "R14"
   "", "one code", "shown", "70 / 32 mV", "73 / 13 mV", "71 / 25 mV", "64 / 30 mV", "R14"

A phase update therefore needs a gap without data. The weights leave the decoder five to eight clock
edges after the new code reaches the PHASE pins, and the output then takes up to 85.6 ns to settle to
0.5 % (the worst of the table). The user sends no data, or discards
what is sent, for 94 symbols at 1 GS/s after a new code is applied: 8 for the decoder and 86 for the
output. Through that time the output falls as low as 0.7 % of its final size on a full change and
33 % on a single step, and the mixer-gate common mode moves as the table gives.

4. Results at the four corners
------------------------------

The corners are the specification's: tt (1.20 V, 27 °C), ss_cold (1.08 V, −40 °C, worst-case passives),
ss_hot (1.08 V, 85 °C, worst-case passives) and ff_hot (1.32 V, 85 °C, best-case passives). Every leaf
of the analog half is drawn and simulated from its extracted netlist (capacitance only): the core (the
two DACs, the switches and their drivers), the mirror, the loads and the followers, the last two with
their isolated wells as drawn (section 9); the nets between the blocks carry the capacitance of
the macro's drawn joining wires (section 9.5), so every analog row below reads the drawn wiring. Against
R14, whose joining nets were estimates, the bandwidth rose from 2.40 to 2.44 GHz at ss_cold and from
2.01 to 2.06 GHz at ss_hot (the followers' outputs carry 2.9 fF of drawn wire where 20 fF was
estimated), the power from 5.54 to 5.56 mW (VDDD 1.74 to 1.77 mW: the control wires), the tail loop's
margins by 0.2°; the phase, amplitude, EVM, offset, model and update figures are R14's to the quoted
digits but for ff_hot's offset (−6.77/+8.91 to −6.76/+8.90 mV). Figures of the other sections that
name R14 were made with the estimated joining wires.
The decoder is simulated from its synthesised cells (power bench) or its RTL in co-simulation (tx
bench). The table gives every row of
the specification at every corner where it applies, with its margin to the limit and its source.

.. csv-table::
   :header: row, limit, tt, ss_cold, ss_hot, ff_hot, least margin, source

   "phase_rms (worst of 20 samples)", "≤ 1.5°", "0.220°", "0.281°", "0.234°", "0.197°", "1.219°", "every leaf extracted, mismatch"
   "phase_rms_tt (no mismatch)", "≤ 1.5°", "0.175°", "", "", "", "1.325°", "every leaf extracted"
   "amplitude_pp", "≤ 0.8 dB", "0.214 dB", "0.223 dB", "0.219 dB", "0.207 dB", "0.577 dB", "every leaf extracted"
   "efficiency (worst code)", "≥ 0.68", "0.7071", "0.7071", "0.7071", "0.7071", "0.0271", "every leaf extracted"
   "bandwidth", "≥ 1.5 GHz", "", "2.44 GHz", "2.06 GHz", "", "0.56 GHz", "every leaf extracted"
   "evm (codes 0, 16, ..., 112; the first 8 symbols after release discarded, 32 sampled)", "≤ 6 %", "0.304 %", "0.190 %", "0.238 %", "0.385 %", "5.615 %", "every leaf extracted, decoder RTL co-simulated"
   "offset (mean ± 3σ of 20 samples)", "±12 mV", "−6.90/+9.04 mV", "−7.49/+9.28 mV", "−6.81/+8.93 mV", "−6.76/+8.90 mV", "2.72 mV", "every leaf extracted, mismatch"
   "power", "≤ 9 mW", "5.56 mW", "", "", "", "3.44 mW", "every leaf extracted, decoder cells"
   "mirror_stability (phase margin)", "≥ 45°", "70.0°", "89.6°", "76.9°", "71.0°", "25.0°", "every leaf extracted"
   "model_agreement", "≤ 0.5°", "0.028°", "0.033°", "0.046°", "0.080°", "0.420°", "model against every leaf extracted"
   "decoder (failures)", "0", "0 of 39,665", "", "", "", "", "RTL"
   "flow_setup (worst slack)", "≥ 0 ns", "0.051 ns", "", "", "", "0.051 ns", "routed decoder, slow and fast libraries"
   "flow_hold (worst slack)", "≥ 0 ns", "0.016 ns", "", "", "", "0.016 ns", "routed decoder, slow and fast libraries"
   "flow_drc (violations)", "0", "0", "", "", "", "", "routed decoder's GDS"
   "tail_loop_stability (phase margin, held at half its boost)", "≥ 45°", "103.1°", "96.3°", "98.7°", "108.4°", "51.3°", "every leaf extracted"
   "update_settling (worst phase update to 0.5 %)", "≤ 100 ns", "77.6 ns", "74.4 ns", "76.7 ns", "85.6 ns", "14.4 ns", "every leaf extracted, decoder RTL"
   "phase_rms_stretch (printed only)", "≤ 0.8°", "0.220°", "0.281°", "0.234°", "0.197°", "0.519°", "every leaf extracted, mismatch"
   "bandwidth_stretch (printed only)", "≥ 3 GHz", "", "2.44 GHz", "2.06 GHz", "", "missed by 0.94 GHz", "every leaf extracted"

The rows that gate nothing are printed at the end. Offset is held to \|mean\| + 3σ of the signed worst
component, so its margin is 12 mV less the larger side. Every figure comes from R18.

The figures repeat from run to run to their last digit. Until the extraction of the mirror and the
followers wrote its capacitors in a fixed order, each ``make layout`` wrote them in another order
(Magic's own, which follows memory addresses), and the transient benches' step control turned that
last bit of the matrix into another time grid: EVM moved by up to 1.3 % of its value between two
whole runs of one commit (R14 and R15), t_d at ss_cold by 0.9 ps, the power by 0.2 µW, while the
static, ac, loop and model benches repeated to every digit. With the order fixed, two runs of the
update, transmit and power benches on two ``make layout`` give equal raw files (design failures,
note 68).

5. Headroom
-----------

The stack is closed at 1.08 V by letting the distribution switches act as the units' cascodes. The
table gives the margins at full scale (DAC at 63 LSB), each V_DS − V_DSAT − 0.1 V, from the static
bench without mismatch in R14.

.. csv-table::
   :header: figure, requirement, tt, ss_cold, ss_hot, ff_hot

   "unit margin (DAC node)", "≥ 0", "0.210 V", "0.083 V", "0.040 V", "0.340 V"
   "on-switch margin", "≥ 0", "0.134 V", "0.213 V", "0.131 V", "0.061 V"
   "follower tail margin", "≥ 0", "0.226 V", "0.094 V", "0.052 V", "0.360 V"
   "load drop at full scale", "≤ 0.25 V", "0.223 V", "0.221 V", "0.231 V", "0.219 V"
   "mixer pair, no-current side", "≥ 10 µA", "71.2 µA", "22.3 µA", "52.3 µA", "146.4 µA"
   "reference input, VDDA − V(IREF) − 0.3 V", "≥ 0", "0.443 V", "0.311 V", "0.252 V", "0.578 V"
   "DAC full scale (on-switch replica)", "", "1.056 mA", "0.962 mA", "0.986 mA", "1.140 mA"
   "follower tails, full-scale / idle side (replicas)", "≤ 0.5 mA", "311 / 328 µA", "258 / 279 µA", "269 / 286 µA", "358 / 372 µA"
   "reference drain − NA at code 0", "near 0", "−42 mV", "−22 mV", "−28 mV", "−164 mV"
   "off-switch leakage", "≤ 1 µA", "5e-11 µA", "6e-14 µA", "9e-09 µA", "4e-10 µA"

At ff_hot the mirror's replica cascode leaves saturation and the reference drain sits 0.164 V under
the DAC node. Both DACs then carry about 8 % more than at tt, a scale error common to A and B that
moves no row; three attempts did not close it, and it stands as out of reach with its best figure,
−0.155 V.

6. The model and its agreement
------------------------------

``model/rot_model.sv`` is a real-number SystemVerilog model of the analog half. Each DAC is a sum of
unit currents I_u·(1 + e_g)·(1 + ε_i)·(1 + λ·(V_N − V_N0)), with e_g the error of binary group g, ε_i a
unit's mismatch and λ the units' slope against their V_DS. The DAC node V_N = VDDD − V_T,sw − δ_k −
√(I/β_sw) follows the on-switch's V_GS at the DAC's current, with δ_k that switch's offset under
mismatch, solved with the units' slope. The off switches leak into their loads, the loads
R_L·(1 + ε_R,k) turn the currents into voltages, and each follower maps its
input to the mixer gate with a level, a gain and a curvature, plus an offset under mismatch.

The model bench (``model``) takes these parameters from short block runs at the corner through the
netlist as simulated: the mirror and one DAC through the switches into the loads at twelve codes, a
DAC on a held node for the group currents and λ, a follower swept over a load node's swing into the
mixer pair, and a fixed-seed run on the kit's mismatch models of 64 units, 8 followers, 64 loads and
64 on-switches, each switch held at a full DAC's current, for the σ of a unit's current, a follower's
level, a load's resistance and a switch's V_GS. It writes them to a parameter file in its run
folder, runs the decoder's RTL into the model over all 512 states, runs the static sweep on
transistors, and compares the two code by code. The table gives the parameters and the agreement at
the four corners (R14).

.. csv-table::
   :header: parameter, tt, ss_cold, ss_hot, ff_hot

   "unit current I_u", "16.78 µA", "15.28 µA", "15.66 µA", "18.11 µA"
   "unit slope λ", "0.205 /V", "0.300 /V", "0.230 /V", "0.149 /V"
   "group 0 error e_0 (largest)", "+0.26 %", "+0.00 %", "+0.86 %", "+7.63 %"
   "switch V_T,sw", "0.427 V", "0.507 V", "0.430 V", "0.351 V"
   "switch β_sw", "20.1 mA/V²", "23.8 mA/V²", "17.9 mA/V²", "18.2 mA/V²"
   "load R_L", "210.9 Ω", "229.6 Ω", "233.6 Ω", "192.2 Ω"
   "follower level at VDDA − 0.11 V", "0.640 V", "0.463 V", "0.503 V", "0.813 V"
   "follower gain", "0.936", "0.937", "0.928", "0.933"
   "follower curvature", "−0.0059 /V", "+0.0016 /V", "+0.0006 /V", "−0.0146 /V"
   "unit σ (64 units, fixed seed)", "1.26 %", "1.60 %", "1.07 %", "1.05 %"
   "follower level σ (8 followers)", "1.36 mV", "1.44 mV", "1.32 mV", "1.27 mV"
   "load σ (64 loads)", "0.15 %", "0.15 %", "0.15 %", "0.15 %"
   "switch V_GS σ (64 switches, full scale)", "1.98 mV", "2.05 mV", "1.94 mV", "1.78 mV"
   "model phase error, rms", "0.197°", "0.259°", "0.239°", "0.212°"
   "transistor phase error, rms (every leaf extracted)", "0.175°", "0.231°", "0.201°", "0.156°"
   "model_error_deg (rms of the difference)", "0.028°", "0.033°", "0.046°", "0.080°"
   "worst single difference", "+0.041°", "−0.047°", "+0.070°", "+0.172°"

The group errors fall as 1/2^g, the mark of a fixed error current in each group's gate switching
rather than of the units. The planted slip in a DAC, the MSB group drawn at L = 1.5 µm in the leaf
schematic, moves the MSB group's error to +10.9 % against −11.1 % to −11.3 % for the others and
the model's phase error to 1.60° rms at tt against 0.18° on the transistors (R14's fault run at tt),
so the model bench's agreement row fails: R14's fault check read 1.35° to 1.84° of model error over the four
corners.

7. Yield
--------

``make yield`` runs the model bench's block runs at the four corners and then the model over 1,000
fixed seeds on each corner's parameters. Each seed is a fresh draw of all 126 units, the four
followers' levels, the four loads' resistances and the eight switches' V_GS, each with the σ from that
corner's block run, so the yield counts every mismatch that the static bench's samples draw. The table
gives the σ counted, the share of seeds that meet each row, and the worst seed (Y2). Y2 ran on the
circuits before the mirror, loads and followers were drawn and was not run again: with the drawn blocks, R14's model
bench reads a load σ of 0.15 % (the loads' area is nearly four times the first cut's), smaller than
Y2 counted, a follower level σ of 1.27 to 1.44 mV, larger than Y2's 0.96 to 1.00 mV (the extraction's
follower is one device of four fingers, as the schematic draws it, and its draw falls otherwise than
four fingers apart did in R11's 0.71 to 0.73 mV), and the unit and switch σ within 1 % of Y2's. The
yield's margins in Y2, 1.15° and 0.48 dB, are large against the follower's share, but a run on the
drawn blocks has not been made.

.. csv-table::
   :header: corner, unit σ, follower σ, load σ, switch σ, seeds, phase row met, amplitude row met, phase rms mean / worst (seed), amplitude pp mean / worst (seed)

   "tt", "1.27 %", "0.96 mV", "0.30 %", "1.98 mV", "1000", "100 %", "100 %", "0.212° / 0.290° (953)", "0.244 dB / 0.295 dB (953)"
   "ss_cold", "1.60 %", "1.00 mV", "0.30 %", "2.05 mV", "1000", "100 %", "100 %", "0.274° / 0.347° (953)", "0.259 dB / 0.318 dB (680)"
   "ss_hot", "1.07 %", "0.96 mV", "0.30 %", "1.94 mV", "1000", "100 %", "100 %", "0.247° / 0.317° (953)", "0.248 dB / 0.297 dB (953)"
   "ff_hot", "1.05 %", "0.96 mV", "0.30 %", "1.78 mV", "1000", "100 %", "100 %", "0.223° / 0.299° (953)", "0.225 dB / 0.274 dB (953)"

No seed failed either row (limits 1.5° and 0.8 dB). The worst seed leaves 1.15° of the phase row and
0.48 dB of the amplitude row, both at ss_cold. The same seeds are drawn at every corner and scaled by
that corner's σ, so the worst seeds coincide. Counting the loads and switches raised the mean phase
error at tt from 0.203° to 0.212° and the mean amplitude spread from 0.229 dB to 0.244 dB (Y1 against
Y2). The follower's σ comes from 8 instances and is known to about ±25 %; the other three come from 64.

8. Decoder and its flow
-----------------------

The decoder is synthesisable SystemVerilog. Its RTL is checked by three benches that run in CI: the
quadrant truth table over every code and symbol, a self-checking bench that drives the model from the
RTL over every code and symbol (the output phase within 1.5° of the ideal rotation and the level within
0.5 dB of its mean, with the symbol changing each cycle so that the latency is checked too), and a
reset test in Icarus that fails on any unknown output. ``flow/`` takes it through the kit's stock
OpenROAD flow at a 1.000 ns clock with the slow and fast libraries and a 5 % derate. Its pins face the
macro: ``flow/io.tcl`` places DA0 to DA5, DB0 to DB5 and S0 to S7 on the block's top edge in that order
(Metal2, 0.96 µm pitch in R18) and the clock, reset, code and data pins on its bottom edge. With the pins so
placed the hold slack fell from 0.100 ns (R14) to 0.016 ns and the setup slack rose from 0.021 ns to
0.051 ns. The table gives the results.

.. csv-table::
   :header: figure, value, run

   "worst setup slack, slow and fast libraries, 5 % derate", "0.051 ns", "R18"
   "worst hold slack", "0.016 ns", "R18"
   "KLayout DRC violations (the kit's deck, density rules left to the chip)", "0", "R18"
   "routing violations, antenna nets", "0, 0", "R18"
   "standard cells (fill excluded), area", "581, 8,110 µm²", "R18"
   "decoder checks: truth table, decoder into the model, reset", "27,982, 10,082 and 1,601, no failure", "R18"

The slow library is the kit's at 1.08 V and 125 °C, where a flop's clock-to-Q and setup leave about
0.4 ns of the symbol; hence the code's two-cycle path (section 3). The kit's density rules fail on any
block without fill and belong to the chip, so they are not run on the decoder; every other rule of the
deck is.

9. Layout
---------

Every leaf of the analog half is drawn by a short Magic Tcl script of its own in ``layout/`` with the
kit's device generators, loops over the devices and no router; ``make layout`` draws all four. Each
has a substrate ring with taps, every port labelled on metal in its top cell, and its rail drop
computed by its script. ``make layout`` holds every part of each block's n+ diffusion in a p-well,
and the macro's and the assembly's, within 20 µm of a p-tap (``layout/latchup.py``: the kit's
latch-up rule LU.b read part by part; the kit's deck, which the sign-off runs, passes an n+ region
when any part of it lies near a tap). Each is signed off on its own (a configuration of kind analog at the four
corners, with one row on the block alone), and the rotator simulates each from its extraction
(capacitance only). The mirror and the followers hold isolated wells, which the kit's Magic set-up
does not extract: ``layout/extract.tcl`` writes their netlists, Magic's flat extraction with one
isolbox a drawn well, its size that of the deep n-well as painted, and matches each to its schematic
with netgen. The sign-off's own match refuses the isolbox in a schematic, so their LVS items stand
open with a tool reason in ``signoff/pending`` and this match stands in for them.

9.1 Core
~~~~~~~~


The core is drawn by a Magic Tcl script: 128 unit sites (63 of DAC A, 63 of DAC B and two dummies) in a
common-centroid interleave inside a dummy ring, with the switch row and its drivers on the array's
centre line so that NA and NB stay short. The source rails are star-connected and wide enough for a
computed drop of 0.721 mV across the array.

.. csv-table::
   :header: figure, value, run

   "area", "12,452 µm² (104.4 µm × 119.2 µm)", "R14"
   "DRC (the kit's deck)", "no violation", "R14"
   "n+ diffusion to the nearest p-tap (LU.b part by part, ≤ 20 µm)", "13.5 µm at most", "R22"
   "LVS", "match, 216 devices and 29 ports", "R14"
   "full-scale match of DAC A and B, 20 samples at tt", "0.495 % worst (limit 1 %)", "R14"
   "extracted capacitance on NA, NB", "142.3 fF, 141.6 fF", "R4"
   "computed source-rail drop", "0.721 mV (limit 1 mV)", "R14"

.. image:: plots/rot_core_layout.png
   :width: 480

9.2 Mirror
~~~~~~~~~~

Five rows, each with its own channels of metal3 lines running to metal5 trunks that carry the ports.
The L 2 µm NMOS row holds the reference, the input diode and the input's copy as
D Mn1 Min Mref Min Mref Mn1 Mref Mn1 Min D: a 3 × 3 magic square, so that the three have their
centroid on the centre site and the input and its copy the same second moment; beside them
D Mfs Mb1 Mfs MSn Mfs Mb1 Mfs D. The PMOS mirror is D + 4 × (Mpd Mps Mps Mpd) + D, sixteen fingers of
W 10 µm, L 2 µm. The body-tied follower that drives VBN (W/L 200/5) is two devices of ten fingers
with their gates facing across the sense line, inside its isolated well, with p-taps down both sides
and one across the well between the two devices; the tail boost's replica MSr
sits in a small well of its own; the on-switch replica, the tail diode, the tail replica and the loop
capacitor form one row. Inner nets that the benches read (XREF, SNS, SFR, TRK and others) are
labelled, so the extraction keeps their names.

.. csv-table::
   :header: figure, tt, ss_cold, ss_hot, ff_hot, run

   "area", "8,458 µm²", "", "", "", "R14"
   "DRC (the kit's deck)", "no violation", "", "", "", "R14"
   "n+ diffusion to the nearest p-tap (LU.b part by part, ≤ 20 µm)", "11.5 µm at most", "", "", "", "R22"
   "LVS, the sign-off's match", "open: it refuses the isolbox (tool item)", "", "", "", "R14"
   "LVS, the project's match (netgen)", "circuits match: 19 MOS (69 fingers, 6 dummies on rails) and 2 isolbox", "", "", "", "R14"
   "wiring capacitance", "515 fF", "", "", "", "R14"
   "isolated wells: follower, tail replica", "59.40 × 26.15 µm (estimate 60 × 26), 5.565 × 5.60 µm (estimate 5 × 5)", "", "", "", "R14"
   "row fs_drop: one load under 63 units (≤ 0.25 V)", "0.223 V", "0.221 V", "0.230 V", "0.219 V", "R14"
   "unit current", "16.78 µA", "15.28 µA", "15.66 µA", "18.11 µA", "R14"
   "VBN", "0.479 V", "0.515 V", "0.522 V", "0.447 V", "R14"
   "VDDA − V(IREF) (≥ 0.3 V)", "0.724 V", "0.565 V", "0.559 V", "0.881 V", "R14"
   "VDDA current (budget 0.25 mA, open)", "0.287 mA", "0.264 mA", "0.268 mA", "0.306 mA", "R14"
   "computed rail drop: NMOS row; input against its copy; input against the reference", "0.323 mV; 0.000 µV; 5.6 µV", "", "", "", "R14"

.. image:: plots/rot_mirror_layout.png
   :width: 420

9.3 Loads
~~~~~~~~~

One row, D RIP RQP RQM RIM D: the I pair on sites 1 and 4 and the Q pair on sites 2 and 3 share the
row's centre, so a gradient along the row moves R_IP + R_IM and R_QP + R_QM alike, and the P side is
the mirror of the M side; the dummies give the outer loads the inner ones' neighbours. Each load is a
kit rppd 11.6 µm by 9.15 µm (211 Ω), its area set by the I/Q match (design failures, note 43). A metal2 and
metal3 strap joins the top contacts to VDDA at its centre; each output has its own pad, all four
alike.

.. csv-table::
   :header: figure, tt, ss_cold, ss_hot, ff_hot, run

   "area", "1,894 µm²", "", "", "", "R14"
   "DRC (the kit's deck)", "no violation", "", "", "", "R14"
   "n+ diffusion to the nearest p-tap (LU.b part by part, ≤ 20 µm)", "no n+ diffusion in a p-well", "", "", "", "R22"
   "LVS", "match, 4 devices and 6 ports (2 dummies dropped)", "", "", "", "R14"
   "wiring capacitance", "97.5 fF", "", "", "", "R14"
   "row load_iq_match: R_IP + R_IM against R_QP + R_QM, worst of 20 samples (≤ 0.49 %)", "0.343 %", "0.344 %", "0.345 %", "0.343 %", "R14"
   "load R_L (model bench)", "210.9 Ω", "229.6 Ω", "233.6 Ω", "192.2 Ω", "R14"
   "computed VDDA strap drop, both DACs at full scale on one side; the strap's own I/Q error", "0.193 mV; 0.045 %", "", "", "", "R14"

.. image:: plots/rot_load_layout.png
   :width: 420

9.4 Followers
~~~~~~~~~~~~~

One cell, used four times. The follower (W 25 µm, L 0.35 µm, four fingers) sits in a deep n-well drawn
at the kit's enclosures around it and its p-well tap, with the tap, its sources and the well's ring on
OUT; the tail (ten fingers of 4 µm, L 1 µm) lies turned beside it, its sources on a VSS tap column. The
drawn well (5.70 µm by 9.39 µm, 53.5 µm²) is half the area of the first cut's estimate (9 µm by
12.5 µm), and the isolbox model puts 18 to 21 fF on OUT where the estimate put 26 to 29 fF (W1). The
follower's W and L moved from 28/0.3 to 25/0.35 to meet the gain-droop row at ff_hot (design
failures, note 53).

.. csv-table::
   :header: figure, tt, ss_cold, ss_hot, ff_hot, run

   "area", "235 µm²", "", "", "", "R14"
   "DRC (the kit's deck)", "no violation", "", "", "", "R14"
   "n+ diffusion to the nearest p-tap (LU.b part by part, ≤ 20 µm)", "3.8 µm at most", "", "", "", "R22"
   "LVS, the sign-off's match", "open: it refuses the isolbox (tool item)", "", "", "", "R14"
   "LVS, the project's match (netgen)", "circuits match: 2 MOS (14 fingers) and 1 isolbox", "", "", "", "R14"
   "wiring capacitance", "21.4 fF", "", "", "", "R14"
   "isolbox on OUT at 85 °C, OUT 0.39 to 0.75 V: drawn well, first cut's estimate", "20.6 to 18.4 fF, 29.1 to 25.9 fF", "", "", "", "W1"
   "row sf_gain_droop: 1 − g_fs/g_idle (±1 %)", "−0.400 %", "0.000 %", "−0.110 %", "−0.911 %", "R14"
   "OUT idle / at full scale", "0.743 / 0.520 V", "0.566 / 0.337 V", "0.605 / 0.377 V", "0.915 / 0.701 V", "R14"
   "tail current idle (≤ 0.5 mA)", "328 µA", "279 µA", "286 µA", "372 µA", "R14"
   "tail margin at full scale (≥ 0)", "0.211 V", "0.071 V", "0.038 V", "0.350 V", "R14"
   "computed tail source drop at 300 µA", "0.125 mV", "", "", "", "R14"

.. image:: plots/rot_buffer_layout.png
   :width: 300

9.5 The analog half as one macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/rot_analog.tcl`` places the five drawn leaves as subcells, unchanged, and draws only what joins
them, by coordinates (every length and drop of this section from R18's ``make layout``, but the
latch-up row's distance): the core on
the macro's vertical centre line, the load row 15.8 µm above it with
the output channel between, the followers as two mirrored pairs level with the load row (I to the
left, Q to the right, P as drawn and M mirrored), and the mirror to the core's left, turned so that its
VBN and VBSF trunks face the core. Three rings on TopMetal1 (VSS outside, VDDA, VDDD inside) feed each
leaf's rails through straps. The four switch outputs run as four metal4 tracks of the output channel,
each between VSS shields and each made up to the same length, 165.15 µm, with an open end where its
path is shorter; the core's outputs leave it in the order IP IM QP QM and the load row takes them as
IP QP QM IM, so the four wires are equal in length and shielding rather than mirror images, while the
follower pairs and their outputs (35.60 µm each) are exact mirror images. The core's ports lie inside
it: the output and S stubs cross the arrays on metal5 (about 67 and 70 µm), the NA and NB stubs 18 µm,
the DA and DB stubs 8 µm on metal3; S5 and S2 are jogged away from the NA and NB trunks (design
failures, note 62). Every pin of the macro is a labelled rectangle at its edge: DA0 to DA5, DB0 to DB5,
S0 to S7 and VDDD on the bottom edge on metal2 at a 2 µm pitch, facing the decoder; BBIP, BBIM, BBQP,
BBQM on the top edge; IREF, VDDA and VSS on the left; NA and NB on the right.

The macro's joining nets enter every rotator bench: ``make layout`` extracts the flat macro and each
leaf alone with the same settings, and ``layout/wires.tcl`` writes each joining net's capacitance to
ground as the flat macro's total on it less the leaves' own on the ports it joins, with the couplings
between joining nets of 0.05 fF and more written apart (121 of them); ``spice/rot_analog.sp`` includes
that generated file where it held its estimates. The table gives the drawn figures beside the
estimates that they replace (``make layout`` in R18; the totals count each net's couplings).

.. csv-table::
   :header: net, wire length, to ground, with couplings, estimate replaced

   "OIP, OIM, OQP, OQM", "165.15 µm each", "15.93, 15.46, 15.41, 16.16 fF", "16.92, 17.31, 17.26, 17.14 fF", "15 fF each"
   "BBIP, BBIM, BBQP, BBQM", "35.60 µm each", "2.09 fF each", "2.90, 2.90, 2.90, 2.81 fF", "20 fF each"
   "VBN", "33.36 µm", "1.51 fF", "4.08 fF", "none"
   "VBSF", "282.27 µm", "21.62 fF", "23.42 fF", "none"
   "IREF", "100.85 µm", "7.01 fF", "7.43 fF", "none"
   "NA, NB", "197.25, 207.45 µm", "12.52, 13.69 fF", "17.07, 20.00 fF", "none"
   "DA0 to DA5, DB0 to DB5", "93.8 to 219.5 µm", "3.45 to 9.09 fF", "10.13 to 29.02 fF", "none"
   "S0 to S7", "110.0 to 136.1 µm", "6.28 to 8.84 fF", "10.24 to 13.66 fF", "none"

.. csv-table::
   :header: figure, tt, ss_cold, ss_hot, ff_hot, run

   "area", "75,251 µm² (347.1 µm × 216.8 µm)", "", "", "", "R18"
   "DRC (the kit's deck)", "no violation", "", "", "", "R18"
   "n+ diffusion to the nearest p-tap (LU.b part by part, ≤ 20 µm)", "13.5 µm at most", "", "", "", "R22"
   "LVS, the sign-off's match", "open: it refuses the isolbox (tool item)", "", "", "", "R18"
   "LVS, the project's match (netgen)", "circuits match, six isolboxes", "", "", "", "R18"
   "LEF (the sign-off's lef check)", "passes, 30 pins", "", "", "", "R18"
   "row macro_bandwidth (≥ 1.5 GHz), the flat macro alone, the Q path (the worse)", "2.32 GHz (I 2.33)", "2.37 GHz (I 2.37)", "2.00 GHz (I 2.00)", "2.30 GHz (I 2.30)", "R18"
   "computed drop from the ring: core VSS at 2.02 mA, load VDDA at 2.02 mA", "2.616 mV, 2.717 mV", "", "", "", "R18"
   "computed drop from the ring: each follower at 0.3 mA, VDDA / VSS", "0.84 to 0.95 mV / 0.91 to 1.02 mV", "", "", "", "R18"
   "computed drop from the ring: mirror at 0.3 mA, VDDA / VSS", "0.762 mV / 0.852 mV", "", "", "", "R18"

The macro's own row, ``macro_bandwidth`` (``signoff/analog.toml``), holds the rotator's bandwidth limit
on the flat extracted macro alone (every leaf and every joining wire, with the six isolated wells),
loaded by the mixer's baseband pairs, the worse of the I and Q paths at code 0 (``benches/analog.sp``).

.. image:: plots/rot_analog_layout.png
   :width: 560

9.6 The assembled rotator
~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/rotator.tcl`` places the macro above the decoder's routed block (the flow's GDS, read as it
is) with a 29 µm gap (R18's ``make assembly``, as every figure of this section but the latch-up row's), the macro's bottom pins over the decoder's top pins of the same names (the flow
places DA0 to S7 on its top edge in that order at a 0.96 µm pitch, ``flow/io.tcl``), and draws the
twenty control wires (29.5 to 38.9 µm: metal2 up, a metal3 turn at a level of its own, metal2 into the
macro, so that none crosses another) and the VDDD and VSS straps on the top metals. ``layout/joins.tcl``
checks in Magic's extraction of the assembly that each control net joins the decoder's output and the
macro's input of its name alone; the sign-off's LVS and extraction refuse the isolbox, so that check
stands in (``signoff/pending``).

.. csv-table::
   :header: figure, value, run

   "size", "355.1 µm × 415.43 µm (147,520 µm²)", "R18"
   "DRC (the kit's deck, the whole GDS with the decoder's cells)", "no violation", "R18"
   "n+ diffusion to the nearest p-tap (LU.b part by part, ≤ 20 µm), the decoder's cells too", "13.5 µm at most", "R22"
   "LEF (the sign-off's lef check)", "passes, 21 pins", "R18"
   "joins (layout/joins.tcl)", "20 control nets each join their two pins alone, the supplies and ports as drawn", "R18"

.. image:: plots/rotator_layout.png
   :width: 420

10. How the technique was adapted to SG13G2
-------------------------------------------

The reference design (A Low-Power and Element-Scalable 60 GHz 4-Element Phased-Array Transceiver in
65 nm CMOS, section III.A) combines the rotator with the Gilbert mixer, uses two 5-bit DACs with the
upper four bits thermometer coded, and steers them with eight switches. Four things changed on this
kit.

The switches are the units' cascodes. At 1.08 V there is no room for a cascoded unit below a switch
and a load. The DAC units stay uncascoded with a long channel (W 3 µm, L 2 µm), and the on-switch
(W 44 µm, L 0.13 µm, gate at VDDD) holds the DAC node at VDDD − V_GS. The short switch has the kit's
highest threshold, which keeps the switch in saturation at ff_hot, and the widest margin it can give
the units at ss_cold.

The mixer's input pair is PMOS. An NMOS pair cannot take the common mode that a 1.08 V load node leaves
after a follower. The followers are NMOS with their body on the source in the kit's isolated well, so
the PMOS pair's V_SG is I·R_L plus the follower's V_GS, which does not follow the supply. A replica of
the idle follower and the mixer device in the mirror raises the followers' tails where the PMOS would
otherwise starve on the idle side (fs at −40 °C).

The units are switched at their gates, and VBN is driven by a follower. Switching the gates between
VBN and ground keeps the DAC node free of switch resistance, but each full weight change moves about
1.5 pC on VBN. A body-tied follower (W/L 200/5) drives VBN inside the mirror's loop, and the loop's
dominant pole was moved up until the recovery sat well inside the 100 ns budget (section 3).

The table has six bits, with its floor stated. The weights are integers chosen within one LSB of
63·\|cos\| and 63·\|sin\| for the least phase error in a 0.2 dB amplitude window, so the table alone
gives 0.150° rms of phase error and 0.188 dB of amplitude variation. The six binary-weighted bits
replace the reference's thermometer-coded upper bits, because the common-centroid array puts every
binary group's centroid at the array centre.

11. Runs
--------

The figures above come from these runs.

- **R22**: ``bash .ci/run`` on a clean clone of commit fdd2a12, which drew the p-tap across the
  follower's well and added ``layout/latchup.py``, with an empty HOME, CI=true, the stock ngspice
  build that CI runs and the shared documents beside it (2026-12-24), on 8 cores with nothing else
  running but a few seconds of Magic: ``make all layout`` with the latch-up check on every block and
  the macro (the farthest n+ within 11.5 µm of a p-tap in the mirror, 13.5 µm in the core and the
  macro, 3.8 µm in the buffer, no n+ in a p-well in the load), then the same verdicts as R18: analog,
  buffer and mirror SIGNOFF OPEN on their LVS items alone, core and load SIGNOFF PASS, the rotator
  SIGNOFF PASS (16 of 16 rows, 3 of 3 planted faults; stretch phase 0.281° met, stretch bandwidth
  2.064 GHz missed, as in R18); ``make assembly`` (13.5 µm, the decoder's cells with it; no wrong
  join), the assembly SIGNOFF OPEN on its tool items; ``make test`` (288 passed); exit 0 after about
  2,000 s, timed from its start to its log's last line. Its power bench read 5.56 mW. Only the figures
  that name it were taken from it; the rest keep the runs they name.
- **R18**: ``bash .ci/run`` on a clean clone of commit 1b563b8, the macro's and the assembly's last
  commit before the documents quoted it, with an empty HOME, CI=true, the stock ngspice build that CI
  runs and the shared documents beside it (2026-12-21), on 8 cores doing nothing else: ``make all
  layout`` (every leaf and the macro drawn, the mirror's, followers' and macro's netlists matched to
  their schematics by netgen, every block's LEF, the joining wires' capacitance), then each
  configuration in ``signoff/``: analog, buffer and mirror SIGNOFF OPEN (their LVS items, which the
  sign-off cannot match for the isolbox, the only open ones), core and load SIGNOFF PASS, the rotator
  SIGNOFF PASS (every row met at every corner, the planted faults caught: the load 2.87° on
  ``phase_rms_tt``, the DAC slip 1.35° to 1.84° on ``model_agreement`` with no error, the sign bit
  4,879 decoder failures); ``make assembly`` on the decoder that the rotator's flow bench routed, and
  the assembly SIGNOFF OPEN (its LVS, extraction and joins row, tool items; DRC and LEF passed);
  ``make test`` (282 passed); exit 0 after 3,623 s. Its power bench read 5.56 mW (VDDA 3.68, VDDD
  1.77).
- **R17**: the same on commit c46c593, stopped after the block configurations: the core's planted
  layout fault ended in a build error (design failures, note 71).
- **R14**: ``bash .ci/run`` on a clean clone of commit 9ff2b8f, the drawn leaves' last commit before
  the documents quoted it, with an empty HOME and the shared documents beside it (2026-12-21), on 8
  cores doing nothing else: ``make all layout`` (every block drawn, the mirror's and the followers'
  netlists matched to their schematics by netgen), ``make test`` (258 passed), then each
  configuration in ``signoff/``: buffer and mirror SIGNOFF OPEN (their LVS items, which the sign-off
  cannot match for the isolbox, the only open ones), core and load SIGNOFF PASS, the rotator SIGNOFF
  PASS (every row met at every corner, the project's two rows too, the three planted faults caught);
  exit 0 after 3,378 s. Its power bench read 5.54 mW (VDDA 3.68, VDDD 1.74; the mixer fixture and the input drivers not counted).
- **R13**: the same on commit f7dc538, with the core simulated from the project's own extraction
  without its rail dummies: every row met (spec 2,484 s), but the planted DAC fault ended the model
  runs with an error, the sign-off holding that netlist to the fault's schematic (design failures,
  note 59); exit 1 after 2,763 s.
- **R12**: ``bash .ci/run`` on a clean clone of commit 457ed90, before the rotator's benches
  solved with KLU, with an empty HOME and the shared documents beside it (2026-12-21), on 8
  cores doing nothing else: ``make all layout`` (every block drawn, the mirror's and the followers'
  netlists matched to their schematics by netgen), ``make test`` (258 passed), then each
  configuration in ``signoff/``: buffer and mirror SIGNOFF OPEN (their LVS items, which the sign-off
  cannot match for the isolbox, the only open ones), core and load SIGNOFF PASS, the rotator SIGNOFF
  PASS (every row met at every corner, the project's two rows too, the three planted faults caught);
  exit 0 after 3,622 s. Its power bench read 5.54 mW (VDDA 3.68, VDDD 1.74; the mixer fixture and the input drivers not counted).
- **R11**: the same on commit 1ee2a4d, before the extraction joined the mirror's and the followers'
  fingers and the transient benches stopped listing the schematic DACs: the same verdicts, exit 0
  after 4,292 s.
- **W1**: one ngspice ac run of the kit's isolbox model alone at 85 °C (typical diodes), the
  followers' drawn well (5.70 µm by 9.39 µm) against the first cut's estimate (9 µm by 12.5 µm), with
  OUT at 0.39, 0.6 and 0.75 V.
- **Y2**: ``make yield`` on the circuits before the mirror, loads and followers were drawn (the mirror, loads and followers simulated
  from their schematics, the follower W/L 28/0.3, the loads 6 µm by 4.6 µm), with the load and switch
  mismatch in the model (2026-12-20): the model bench at the four corners, then 1,000 seeds a corner.
  Not run again on the drawn blocks.
- **Y1**: ``make yield`` on the same circuits before the load and switch mismatch were in the model.
- **X3**: ``make -j4 crossings`` on the circuits before the mirror, loads and followers were drawn (2026-12-21), recorded in the
  crossings table (Crossed corners, section 1): every row, the tail loop's among them, is met at the
  nine crossings, and the 3 GHz stretch row is missed at all of them. Not run again on the drawn
  blocks.
- **R4**: the CI run of the corners and the drawn core, for the extracted capacitances of the drawn core, which has not
  changed since.

12. Plots
---------

The plots are made by ``doc/plots.tcl`` (``make plots``) from R14's model, ac, tx and update benches,
with the joining wires' estimates; they were not redrawn from R18, whose rows moved as section 4 says.
The layout pictures (section 9) come from the drawn blocks as R18 drew them, and the mirror, the macro
and the assembly as R22 drew them, with the p-tap across the follower's well.

.. image:: plots/phase_amplitude.png
   :width: 560

.. image:: plots/constellation.png
   :width: 420

.. image:: plots/bandwidth.png
   :width: 560

.. image:: plots/transition.png
   :width: 560

.. image:: plots/update.png
   :width: 560
