The project's review table
==========================

The table below has one row for each finding of the design review (sections A to D on the plan, E on
the first cut, F on the drawn core, the model and the flow, G on the macro and the receive side): the case that failed or would have failed,
its severity, the fix or the reason for none, and the test or run that covers it. Runs are named as in
the datasheet's list of runs, where R1 is the whole CI run of the first cut, R4 that of the corners
and the drawn core, R8 that of the model and the decoder's flow, and R9 that of the phase updates and
the yield. X3 is the crossing run (``make crossings``, recorded in the
crossing table), Y2 the yield sweep with every mismatch, and D-runs are single benches at one corner
while designing, named by their command. "Serious" is the review's word; the other findings are marked
"finding" or "cost".

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 35 30

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - A1
     - the mixer pair's common mode: a window on the gate level hid a side with no current
     - serious
     - the mixer fixture is the PMOS pair on its own VDDM with the kit's resistors
       (``spice/mixer_bb.sp``); per-side conditions replace the window
     - static and ac benches print ``mixer_pair_min_current_ua`` and ``margin_sf_tail_fs_v`` at every
       corner (R1, R9) and at every crossing (X3)
   * - A2
     - switch saturation binds at ff_hot
     - finding
     - switch W 44 µm, L 0.13 µm chosen for the ss_cold headroom with the ff_hot margin kept
     - ``margin_switch_fs_v`` at every corner (R9) and crossing (X3)
   * - A3
     - the mirror's replica cascode in triode: the reference drain does not sit at the DAC node
     - finding
     - the reference drain sits under a replica of the on-switch; the sense node is ground-referenced
       while NA follows VDD, so at ff_hot the replica still leaves saturation (a common-scale error).
       Three attempts did not close it; it stands in ``signoff/pending`` as out of reach, best
       figure −0.155 V
     - ``xref_minus_na_v`` at every corner (R9) and crossing (X3)
   * - A4
     - output polarity: a reversed map rotates everything by 180°
     - finding
     - the switch map in the generator and the stimulus; the extraction's tests swap and invert outputs
     - ``common_phase_deg`` at every corner (R9); ``tests/test_static.py``
   * - B1
     - bandwidth poles with headroom-forced sizes
     - serious
     - switch W and L chosen jointly; the extracted core replaces the wire estimate
     - ac bench ``bw_ghz`` and ``bw_load_ghz`` on the extracted core at every corner (R9)
   * - B2
     - sign-off time
     - finding
     - static is one DC sweep of 512 states a run; tx one ngspice process a setting, one at a time;
       power at tt only and listed first. The whole CI still overruns 30 minutes (the README says why)
     - R9's time, in the README
   * - B3
     - power would count the mixer fixture
     - serious
     - the fixture has its own supply VDDM; the kit's driver cells have their own supply too
     - power bench prints ``power_vddm_excluded_mw`` and ``power_drivers_excluded_mw`` (R9)
   * - C1
     - phase contributors add linearly
     - finding
     - budgets taken as linear
     - static prints ``table_phase_rms_deg`` beside ``phase_rms_deg`` (R9)
   * - C2
     - capacitance-only extraction cannot see the source-rail drop
     - finding
     - the layout script computes the drop across the array from its own rails and straps
     - ``make layout`` prints ``rail_drop_mv`` = 0.721 mV (limit 1 mV) in R9's layout step
   * - C3
     - the extraction code could drop failed states
     - serious
     - states tagged, 512 tags each once and finite; efficiency from node voltages; residuals wrapped
     - ``tests/`` (pytest) in R9
   * - C4
     - efficiency budget against leakage
     - finding
     - off switches leak far under 0.1 % of full scale
     - ``off_switch_leak_ua`` and ``efficiency_min`` at every corner (R9)
   * - D1
     - tx timing undefined
     - serious
     - data on the falling edge, one cycle of latency, sampling at k + t_d + 0.5 ns with t_d measured
     - tx prints ``td_ns``, ``td_spread_ps`` and the sampling instants (R9)
   * - after D1
     - no input timing stated; the tx bench's fixed 150 ps flop delay called the kit's; the ss_cold
       reset hand-over and the EVM's conditions unstated
     - finding
     - datasheet and README state them
     - none: documents only
   * - D2
     - a weight change dumps charge on VBN
     - serious
     - reset loads the weights; units switched at the gate with VBN driven by a follower whose loop
       capacitor was cut to 0.6 pF; the benches start from an operating point in reset. The output
       settles within the 100 ns budget (the project row ``update_settling``) and VBN dips on the way
     - decoder bench (reset); the update bench prints each change's settling and VBN dip (R9)
   * - D3
     - sign bits where a weight is zero
     - finding
     - sign bits on the integer code in the generator and in the bench's independent truth table
     - decoder bench covers codes 16, 48, 80 and 112 (R9)
   * - E1
     - the reference input cannot be fed by a real PMOS mirror: ``margin_iref_v`` −0.112 V at ss_cold
       (D-run ``signoff sim signoff/rotator.toml ac --corner ss_cold`` before the fix)
     - serious
     - every bench feeds IREF through ``spice/iref_source.sp`` (kit PMOS, W/L 40/1); IREF enters an
       NMOS diode and returns through an inner PMOS mirror into the loop's sense node
     - ``margin_iref_v`` and ``dac_fs_ua`` at every corner (R9) and crossing (X3)
   * - E2
     - the bias loop's stability was not shown
     - serious
     - ``benches/loop.tcl`` breaks the loop at the reference's gate on the extracted core's VBN load;
       row ``mirror_stability``
     - loop bench at the four corners (R9) and the crossings (X3)
   * - E3
     - the "PRBS" data were periodic
     - serious
     - true PRBS7 and PRBS9 from ``benches/prbs.py``
     - ``tests/test_prbs.py`` (periods 127 and 511, run-length counts); tx and power (R9)
   * - E4
     - the follower's body tied to its source with no isolated well
     - serious
     - the kit's ``isolbox`` in ``rot_buffer`` (and around the mirror's body-tied devices), its well
       on the output
     - ac bench ``bw_ghz`` at every corner (R9)
   * - E5
     - the DAC-node wire load a quarter of the drawn array's
     - finding
     - the core is drawn with the switch row on the centre line and extracted (C(NA) 142 fF); the
       wire-load capacitors on NA and NB are gone
     - ac bench on the extracted core (R9); ``signoff/core.toml`` (DRC, LVS, full-scale match)
   * - E6
     - the idle mixer side starves at fs (7.07 µA at fs_cold in the first crossing ac run)
     - finding
     - a replica of the idle follower and of the mixer device raises the tails where the idle side's
       current would fall under one DAC unit
     - ``mixer_pair_min_current_ua`` at fs and sf (X3)
   * - E7
     - the tails follow the output level (450 to 520 µA)
     - finding
     - tail of ten W/L 4/1 fingers on a matching diode
     - ``tail_fs_ua`` and ``tail_idle_ua`` at every corner (R9) and crossing (X3)
   * - E8
     - every transition kicks the load node the wrong way first
     - finding
     - no circuit change: the kick is a figure, shown in the datasheet's transition plot
     - tx prints ``excursion_mv``, ``excursion_pct`` and ``settle_1pct_ns`` (R9)
   * - F1
     - a one-code phase step (5 to 6, a binary carry in both DACs that turns on 38 unit gates) is the
       worst weight change, and no bench measured it
     - serious
     - the update bench runs the full change (16 to 112) and the single step that turns on the most
       unit gates, counted over all 256 one-code steps of the table (16 steps tie at 38 units; the
       first, 5 to 6, is run), each with the symbol held, at every corner. The project row
       ``update_settling`` holds the worst to 100 ns, and the datasheet gives the data-free gap that
       a phase update needs
     - update bench at the four corners (R9); ``tests/test_settle.py``
   * - F2
     - each transmit setting spent most of its run in a reset state that does not move
     - cost
     - the clock is held low in reset and the pre-roll is 5 ns; the largest move of vI, vQ and VBN
       over its last 3 ns is printed as ``start_drift_mv``. The power bench likewise, and it saves only
       what it measures
     - tx and power print ``start_drift_mv`` (R9); ``tests/test_tx.py``; the README's table of minutes
   * - F3
     - the tail boost is a feedback loop whose stability was shown nowhere
     - finding
     - the loop bench breaks it at the replica tail's gate and holds the replica at half its boost
       rise with a DC sink on TRK (bench only), so the active loop is measured at every corner; it
       also prints the free loop's gain. Project row ``tail_loop_stability`` (at least 45°)
     - loop bench at the four corners (R9) and at the nine crossings (X3), where fs_cold's free loop
       reads +3.3 dB, 40.7 MHz and 114.7°; ``tests/test_loop.py``
   * - F4
     - the yield counted units and followers only
     - finding
     - the model bench's fixed-seed block run also gives the σ of a load's resistance and of an
       on-switch's V_GS, and the model draws all four mismatches
     - ``make yield`` (Y2); ``tests/test_model.py``
   * - F5
     - the whole sign-off took 95 to 101 minutes against CI's limit of 120
     - serious
     - the locked rows start the power and transmit runs first; the transmit and update benches run
       one process at a time, one core each; F2's shorter runs; the rotator's benches solve with
       KLU; the flow, the last run to end, routes on four threads and runs its DRC in four parts
     - the times of R9 (63.7 minutes), R10 (59.9), R12 (60.4) and R14 (56.3), and the README's table
       of each bench's minutes
   * - G4
     - a flat netlist of the whole macro in the rotator's configuration, held to the schematic,
       turns the planted DAC fault (a change to the schematic alone) into an error, as in R13
     - serious
     - the rotator keeps its leaves listed and simulated from their own extractions; the macro adds
       only its joining wires, whose capacitance ``make layout`` writes (``layout/wires.tcl``: the
       flat macro less each leaf's own extraction) into a generated file that ``spice/rot_analog.sp``
       includes in place of its estimates; the flat macro is signed off alone in
       ``signoff/analog.toml`` (DRC, LEF, ``macro_bandwidth``; LVS a ``tool:`` item, netgen's match
       standing in)
     - R18: the rotator's DAC fault fails ``model_agreement`` with no error, every rotator row met
       with the drawn wiring, ``signoff/analog.toml`` SIGNOFF OPEN on its LVS item alone;
       ``tests/test_wires.py``
   * - after G4
     - the follower's n+ diffusion about 28 µm from a p-tap in the mirror, and so in the macro and
       the assembly, against the 20 µm of the kit's latch-up rule LU.b read part by part; the kit's
       deck, which the sign-off runs, passed it
     - serious
     - a p-tap strip across the follower's well between its two devices; ``layout/latchup.py`` fails
       ``make layout`` and ``make assembly`` where any part of the n+ diffusion lies beyond 20 µm of
       a p-tap
     - R22's ``make layout`` and ``make assembly`` (the mirror's farthest n+ within 11.5 µm of a tap,
       the core's, the macro's and the assembly's within 13.5 µm); ``tests/test_latchup.py``
