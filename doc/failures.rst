Design failures: cause and fix
==============================

Each design failure met while building the rotator, with its cause and its fix (or its state, where the
fix is still to come). Figures name the run that showed them.

1. First issue: first cut of the whole circuit
----------------------------------------------

1. **Unit current 61 % high in the first mirror trial.** A scratch run at tt gave 1.63 mA of DAC
   full scale against 1.01 mA planned. Cause: the reference device was one 9.4 µm finger and the
   units 3 µm fingers; narrow-width V_T shift made the mirror ratio wrong (the scratch DAC was also
   one wide device). Fix: the reference is three fingers of 3.125 µm at the unit's L (``ng=3``), and
   every unit its own 3 µm instance; full scale read 1.008 to 1.016 mA over the four corners.
2. **Offset 3σ 14.1 mV at tt** (``signoff sim … static --corner tt``, 20 samples, first buffer).
   Cause: the source follower at L = 0.13 µm; its V_GS mismatch (2.6 mV a device, read from a
   60-instance mismatch run) barely falls with W at minimum L. Fix: L = 0.3 µm (1.0 mV a device at
   W = 40 µm); with W = 60 µm the offset 3σ read 5.4 to 5.9 mV at ff_hot, ss_cold and ss_hot, and with
   the final W = 40 µm (item 3) it reads −9.0 to +8.3 mV over the corners in R1: inside the 12 mV row,
   above the architecture's 6 mV budget (pending).
3. **The mixer pair starved on its no-current side at ss_cold** (9.2 µA against the 10 µA of
   architecture section 4) after the follower went to L = 0.3 µm, W = 60 µm. Cause: the longer
   follower has a lower V_T (reverse short-channel effect), so the buffer output rose and the PMOS
   pair's V_SG fell. Fix: W = 40 µm raises V_GS again.
4. **xschem exited 10 on a schematic whose netlist was right.** Cause: the symbol's pins were
   declared in/out while the schematic's pins are inout; xschem counts the mismatch as an error.
   Fix: every pin inout in symbol and schematic; ``make netlist`` fails on any non-zero exit.
5. **DAC switching: drain switches out of reach at ss_cold.** A group switch in series with the
   units' drains (to keep VBN undisturbed, review D2) needs about 5.4 kΩ·µm at ss_cold, so 136 µm
   of switch for 40 mV at full scale, all of it on the DAC node. Fix: the units are switched at
   their gates (VBN or VSS), and VBN is driven by a low-impedance follower in the mirror; the
   recovery after a full weight change is printed by the tx bench (``weight_settle_ns``,
   ``vbn_dip_mv``).
6. **The replica cascode of the mirror cannot be saturated at every corner with a V_T-based level
   shift.** The reference's top node must sit between the DAC node plus a V_DSAT and VDDA less a
   compliance, a window that follows VDD, while any V_GS shift follows V_T the other way. State:
   the follower (long L, low V_T) keeps the window at tt, ss_cold and ss_hot; at ff_hot the
   replica runs in triode and the reference drain sits about 0.1 V under NA (printed as
   ``xref_minus_na_v``), a common-scale error of about 1 %. To close in the second issue.

2. Decoder (helper's notes)
---------------------------

7. **Asynchronous reset never fired in simulation.** With RST_N low from t = 0 there is no edge,
   so the RTL stayed X in Icarus and in the co-simulation. Fix: the decoder bench drops RST_N at
   1 ps, and the co-simulation wrapper adds a 1 ps power-on pulse.
8. **d_cosim has no outputs at the DC operating point** (they start at 0), so an operating point in
   reset would have all switches off and zero weights (against review D2). Fix: while RST_N is low
   the co-simulation include supplies the reset state from analog sources (the table at the PHASE
   pins, and S1 + S7).
9. **An ``op`` before ``tran`` broke the co-simulation** ("This VVP simulation has already run", the
   outputs stayed 0). Fix: one analysis a ngspice run, with the operating point as the transient's
   own initial solution; the tx bench therefore runs each setting as its own ngspice process.
10. **No set-only flop in the kit.** The mapper put an inverter after S1 and S7 (the reset state).
    Fix: a techmap to the complement-storing flop's inverted output. S1 and S7 still rise about
    12 ps early and fall about 17 ps late against the other six (cells at tt), in the
    make-before-break direction.
11. **A stray kit start-up file.** The decoder bench's ngspice read a ``.spiceinit`` from its working
    folder that named another kit. Fix: the bench runs in its own folder with ``ngspice -n``.

3. Switches and drivers (helper's notes, from its own benches at the four corners)
----------------------------------------------------------------------------------

12. **Switch too narrow for the ss_cold headroom.** W = 24 µm left NA at 0.31 V at ss_cold full
    scale, under the 0.36 V that keeps the units' margin. Fix: W = 44 µm (NA 0.369 V), keeping
    +0.074 V of on-switch margin at ff_hot.
13. **Make-before-break lost with a real flop on S.** The first driver broke only about 40 ps after
    it made, and the kit's flop outputs rise 38 to 60 ps later than they fall at ss_cold, so NA fell
    to 0.25 to 0.28 V in the crossover. Fix: the first inverter's PMOS down to 1.5 µm, so the gate's
    fall starts about 80 ps after the new gate's rise; NA then stays at 0.365 V or more with the flop.
    Cost: about 15 ps more to the output crossing at tt.
14. **Interlocked drivers tried and dropped.** Two variants that enable the old gate's pull-down only
    from the other gates are timing-proof, but their stacked devices slowed the fall to 150 to 350 ps
    and the settling with it. Fix: the skewed inverters, sized for 80 ps of tolerance instead.
15. **Measurement pitfalls.** The -3 dB of \|v(NA)\| alone is not the NA pole (5.3 against 4.0 GHz at
    ss_hot), because the load puts a zero in the NA impedance; and two drains plus the follower input
    understate C(OIx) by about 20 fF (the on switch's cascode term). Fix: quote gm/C and the
    NA-to-load-node transfer, with the cascode term in the capacitance table.

4. Second issue: corners, review repairs and the drawn core
-----------------------------------------------------------

16. **The reference input could not be fed by a PMOS mirror** (review E1). With IREF as the loop's
    sense node it sat at VBN plus the follower's V_GS: with the kit's W/L 40/1 PMOS mirror fixture,
    ``margin_iref_v`` read −0.112 V at ss_cold and the fixture delivered 44.9 µA (ac bench at
    ss_cold, before the fix). A long-L, body-tied follower alone lowers the node by only about
    0.1 V (scratch runs of the follower at 64 µA: V_GS 0.32 V at ss_cold with W/L 200/5 in an
    isolated well, against 0.42 V for the first follower). Fix: IREF enters an NMOS diode the size
    of the reference device (the input sits near VBN, 0.43 to 0.52 V), and a wide PMOS mirror
    (W/L 80/2) returns the current into the sense node, where the low-V_GS follower leaves it
    0.25 V of V_SD at ss_cold. ``margin_iref_v`` then reads 0.31 V at ss_cold, 0.44 V at tt and
    0.58 V at ff_hot (ac bench at those corners). Cost: 50 µA more from VDDA, and the full scale now
    follows the replica's state: 0.96 mA at ss_cold, 1.06 mA at tt, 1.14 mA at ff_hot.
17. **The replica cascode still leaves saturation at ff_hot** (review A3). The sense node is
    ground-referenced (VBN plus a V_GS) while NA follows VDD (0.41 V at ss_cold, 0.77 V at ff_hot);
    no V_GS shift keeps a window that moves 0.36 V. State: the reference drain sits 0.02 V under NA
    at ss_cold, 0.04 V at tt and 0.16 V at ff_hot (``xref_minus_na_v``), a scale error common to both
    DACs; listed in ``signoff/pending``.
18. **The follower's isolated well loads the output** (review E4). The kit's ``isolbox`` around Msf
    (estimated 12.5 µm by 9 µm until drawn) with its n-well on OUT adds its deep n-well junction to
    OUT; the bandwidth at the mixer gates at tt read 3.10 GHz on the schematic core without the well
    and 2.32 GHz with it on the extracted core (ac bench at tt), still over the 1.5 GHz row; the
    3 GHz stretch row stays missed.
19. **The idle mixer side starved at fs_cold** (review E6: 7.07 µA against 10 µA in the crossing
    run's first ac bench). Cause: the idle PMOS's V_SG is an NMOS V_GS. Fix: a replica of the
    idle follower and of the mixer device in the mirror; where the replica's current falls under
    one DAC unit it raises the tails' bias (at most by half the tail reference). fs_cold then reads
    14.6 µA, ss_cold 19.7 µA (ac bench).
20. **The tails followed the output level** (review E7: 450 to 520 µA against 300 µA). Fix: ten
    fingers of the tail diode's W/L 4/1 µm; the tails read 312 µA at full scale and 330 µA idle at
    tt (ac bench). A longer L barely lowers this kit's output conductance and a cascode lacks headroom
    at ss_cold, so about 5 % of level dependence stays.
21. **The loop bench defined the core twice.** Its deck included ``spice/rot_core.sp`` after the
    netlist that already held the extracted ``rot_core``. ngspice kept the first definition (the
    phase margin read 78.627° at tt either way), but which core ran rested on the order of the
    includes. Fix: the script includes the schematic level only when the netlist holds no
    ``rot_core``.
22. **The weight-change settling slowed to the edge of its budget.** With the inner PMOS mirror the
    sense node's resistance fell, and with it the loop gain (27 to 35 dB, against the review's
    47 to 52 dB) and its unity gain (6.7 to 9.2 MHz, loop bench in R4). A full weight change of both DACs
    now settles to 0.5 % in 77 to 99 ns (tx bench in R4; 47 to 64 ns in R1), inside the 100 ns
    budget by 1 ns at ss_hot, while VBN's dip fell from 213–256 mV to 165–206 mV with the stronger
    follower. State: the phase margin (78.6° or more) leaves room for a smaller loop capacitor;
    listed in ``signoff/pending``.

5. Drawn core (layout helper's notes)
-------------------------------------

23. **The generator's own vias on narrow devices.** Under W = 0.6 µm the kit's device generator places
    vias that break the via and metal spacing rules. Fix: narrow devices are drawn without them and
    get the script's own vias.
24. **pSD enclosure at the PMOS gate ends.** With the lower gate contact left out, the generator's own
    guard ring sits too close to the gate ends. Fix: the script draws its own n-well tap under each
    PMOS, tied to the VDDD line.
25. **Shorts and opens between the unit gates' routes.** The first drawing merged two group gate
    lines and left one group's gate open (LVS). Fix: one track per group and colour in each gate
    channel, and the upright rows' drain jogs 0.6 µm off their strip, clear of the flipped row's jog.
26. **C(NA) of the first drawing was 231 fF**, against the 100 to 130 fF of the route estimate.
    Fix: NA and NB run as metal5 trunks between the middle columns down to the switch row on the
    centre line; the extracted C(NA) is 142 fF, C(NB) 141.6 fF.
27. **A stale cell from an earlier run.** Magic read device cells left in the build folder by an
    earlier drawing. Fix: ``make layout`` deletes the folder's cells, GDS and extraction files
    before Magic runs.

6. Third issue: the model, the decoder's flow and the last budgets
------------------------------------------------------------------

28. **The decoder's outputs stayed unknown with RST_N low from time 0.** The new reset test
    (a decoder whose reset is held from the start, its clock idle) read 546 failures (decoder bench,
    ``bash benches/decoder.sh``). Cause: an asynchronous reset acts on an edge, and a signal that
    starts low makes none; the co-simulation wrapper's 1 ps pulse was ANDed with RST_N and made no
    edge either. Fix: in simulation only, the flops' reset is held high for the first delta so that
    it falls then; under synthesis it is RST_N alone. The wrapper's pulse went.
29. **The decoder missed setup at the kit's slow library** (1.08 V, 125 °C): −0.314 ns through
    PHASE, the table and the weight registers (the flow bench's first run). At that library a
    flop's clock-to-Q and setup leave about 0.4 ns of a 1 ns symbol, two or three gates, and the
    table takes six. A three-stage pipeline with the table folded to 33 entries still read −0.63 ns
    register to register (``tclsh flow/flow.tcl``, one run a try, seven tries in all). Fix: the code
    is sampled once in four edges and its decoded weights and sign bits are taken two cycles later,
    a two-cycle path by construction that the constraints name; the enables were split over a flop
    and its complement (synthesis merges equal copies), the switches' reset is released by a flop
    so that their inputs carry no enable, and DA and DB, which the DACs follow over tens of ns, are
    given two cycles. Cost: a new code shows five to eight edges after it reaches the pins.
30. **The weight-change settling stood 1 ns inside its budget** (99.1 ns at ss_hot in R4). Fix: the
    loop capacitor Mct from W/L 40/10 to 4/10 (about 3 pF to 0.6 pF at the sense node); the loop's
    unity gain rose from 6.7–9.2 MHz to 10.0–14.4 MHz and its phase margin fell from 78.6–87.5° to
    70.0–90.3° (loop bench at the four corners), 69.5° or more at the crossings (X2). The tx bench
    then reads 50.7 ns of settling at tt and 74.4 ns at ss_hot, with a deeper VBN dip (252 mV and
    274 mV against 190 mV and 206 mV); D1 and D2 in the datasheet's list of runs.
31. **The load drop at full scale was 0.254 V at tt with worst-case passives** (X1), over the 0.25 V
    budget. Fix: the loads 4.6 µm long in place of 4.8 µm (211 Ω in place of 219 Ω); the crossing
    reads 0.244 V (X2), with every other row and margin still met there.
32. **A third attempt at the replica cascode at ff_hot** (note 17). A follower of W/L 80/2 in place
    of 200/5, whose higher V_GS lifts the sense node, moved the reference drain from 0.164 V to
    0.155 V under NA at ff_hot (ac bench at ff_hot, the two followers on the same netlists). With the
    analysis of note 17 (the sense node is held under VDD by the PMOS mirror at ss_cold, while NA
    moves 0.36 V with the supply), the row stays unmet with its best figure, −0.155 V.
33. **The kit's DRC deck fails a bare block on density.** Nine global density rules (metal 1 to 5,
    the top metals and the fill layers) fail on the routed decoder without fill. Density is a chip's
    rule after fill, so the flow bench runs the deck without them and says so; every other rule of
    the deck is run.
34. **Icarus 13 reads ``$isunknown`` of a concatenation wrongly** (1 for a known value). The logic
    and reset benches test one vector of all the outputs instead.
35. **The co-simulated decoder left every switch off at release** (tx bench in R5 and R6: "Timestep
    too small" at release, at tt, ss_hot and ff_hot). Cause: d_cosim passes on only the output
    changes made after the co-simulation starts, and RST_N can still be unknown inside Icarus at time
    0, so neither the decoder's own start-up term nor outputs held at 0 for a picosecond (R6's try)
    set the bridges; they stayed at 0, and at release the deck handed the switches from its reset
    sources to them. Fix: the wrapper's reset pulse from 1 ps to 2 ps, ANDed with RST_N, is back (it
    had been dropped with note 28); the settle run then passes release at tt and ss_hot
    (scratch runs of its deck to 12 ns and 16 ns). R5 and R6 were stopped there.
36. **The decoder's supply power doubled.** The power bench reads 1.74 mW from VDDD (decoder, switch
    drivers and the DACs' gate switches) against 0.78 mW in R4, over the 1.5 mW that the plan gives
    the decoder and the drivers (``signoff sim signoff/rotator.toml power --corner tt``). Cause: the
    1 ns timing at the slow library took 62 flops clocked at 1 GHz and a second copy of the table for
    reset (303 cells against 140). The power row is met (5.55 mW against 9 mW, and the 6 mW plan);
    the budget stands open in ``signoff/pending``.

7. Fourth issue: sign-off time, phase updates, the tail loop and the yield
--------------------------------------------------------------------------

37. **The tail loop's fixture search was first an operating point a step** (scratch runs of the loop
    bench: 1.8 s a point, 181 s for 101 points), and ngspice keeps only the last value of a device's
    saved ``[ids]`` in a DC sweep. Fix: one DC sweep of the sink on TRK, reading VBSF and TRK, finds
    the held point, and one operating point and ac run follow (about 25 s a corner in all).
38. **At its onset the tail boost's loop gain is under 1.** Held where VBSF has risen by 2 % of its
    boost, the loop reads −5 to −14 dB and has no unity crossing, so no margin. Fix: the fixture holds
    the replica at half its boost rise, where the loop gain peaks (0.38 to 0.51 of the rise in scratch
    sweeps at every corner) and the held margin lies within 2° of the least found on that grid.
39. **The static sweep's cost is the device models, not its fallbacks.** One static run at tt takes
    135 to 160 s of one core for 512 states, about 54 Newton iterations a state, with 36 states that
    fall back to dynamic gmin stepping (a copy of one sample's deck, run by hand with ``rusage``).
    The matrix load, that is the PSP devices' evaluation, takes 94 % of the analysis time. Three
    tries changed nothing worth keeping. Sweeping the code within each symbol in place of the symbol
    within each code raised the fallbacks to 119. An iteration limit of 200 a point cut them to 21 but
    left the iterations as they were (27,878 against 27,494). The KLU solver cut 8 % but warned of
    singular matrices on the extracted core. The sweep stays as it was.
40. **A phase update's run is costly.** The full change at tt takes 9.4 minutes of one core with the
    transmit runs' 10 ps limit on the time step (the update bench's deck run by hand, on a loaded
    machine). With a 50 ps limit it takes 7.3 minutes and reads the same figures: settling 50.58 ns
    against 50.58 ns, VBN dip 251.75 mV both, lowest magnitude 1.215 % against 1.212 %. Fix: the
    update runs use the 50 ps limit. The transmit bench at tt with the same limit read 0.312 % of EVM
    against 0.310 % and a gate spread of 10.1 ps against 9.1 ps, in 21 minutes of one core against
    27 (the two on differently loaded machines); it keeps 10 ps, because its transitions are measured
    within 50 ps of the clock.
