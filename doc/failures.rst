Design failures: cause and fix
==============================

Each design failure met while building the rotator, with its cause and its fix (or its state, where the
fix is still to come). Figures name the run that showed them.

1. First cut of the whole circuit
--------------------------------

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
   ``xref_minus_na_v``), a common-scale error of about 1 %. To close with the corners.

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

4. Corners, review repairs and the drawn core
---------------------------------------------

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

6. The model, the decoder's flow and the last budgets
-----------------------------------------------------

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

7. Sign-off time, phase updates, the tail loop and the yield
------------------------------------------------------------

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

8. The mirror, the loads and the followers drawn
------------------------------------------------

41. **The extracted loads had no resistors.** The first bench run at tt stopped on a division by zero
    in every sample: the extracted ``rot_load`` held only capacitors, and ``signoff extract`` said
    that the resistor "has no EXTBlock (111/0), so it is no device". Cause: Magic writes the kit's
    rppd without the tip and halo implant block, and a mask hint set on the top cell to add it is
    written into the GDS of that session but lost when the ``.mag`` is saved (the property is kept
    without its rectangles). Fix: the layout script flattens one generated rppd into a cell of its
    own, writes that cell's GDS with the block as a mask hint (0.18 µm out from the poly, as the
    kit's rule grows it) and reads it back with ``gds readonly true``, so Magic keeps the cell's
    GDS as written; the row places six instances of it. LVS then matched four rppd, the two shorted
    dummies dropped.
42. **The VDDA strap's via2 array wrote no cuts.** Cause: the script painted each via2 as a 0.19 µm
    square; Magic's contact layers are areas from which the GDS cuts are generated, and an area
    smaller than a cut with its border gives none, so metal3 lay on metal2 unjoined. Fix: one via2
    area over the overlap of the two metals; Magic cuts it into the kit's array (605 cuts).
43. **The I/Q match missed the loads' share of the mismatch budget at one sample in 20.** The row
    ``load_iq_match`` (at most 0.49 %, the loads' equal share in variance of the 0.2° mismatch line)
    read 0.607 to 0.613 % at sample 19 of each corner with rppd 6 µm × 4.6 µm (27.6 µm² a load),
    0.41 % or less at the other 19; the rms over the 20 samples was 0.25 %. Cause: the kit's rppd
    matching (1.5 %·µm) gives about 1.5 %/√(area in µm²) a resistor, and about the same on the sum
    of two against the sum of two; the drawing cannot move it, since the simulated mismatch follows
    the device's area alone. A first doubling of the area (8.4 µm × 6.55 µm, 55 µm²) still read
    0.605 %: Magic numbered the six resistors of the new row in another order, so each sample's
    draws fell on other devices, and this order was the worst of the 360 ways of putting four of
    the six draws on the four loads (0.44 % at the median of them). A size chosen for one
    numbering is a lottery on the next. Fix: each load 11.6 µm × 9.15 µm (106 µm², 3.8 times the
    first), the same 211 Ω (210.9 Ω at tt) and shape; the worst of the 20 samples over all 360
    numberings is then 0.43 %. Whole run of ``signoff/load.toml``: SIGNOFF PASS, the row 0.343,
    0.344, 0.345 and 0.343 % at tt, ss_cold, ss_hot and ff_hot (sample 17), rms 0.14 %; DRC and
    LVS clean, the cell 1,894 µm² (from 886). Each output node carries about 4 fF more of the
    model's body capacitance: the rotator's bandwidth at ss_hot went from 2.08 to 2.06 GHz (at
    least 1.5), the load pole from 2.76 to 2.73 GHz, and at tt the phase rms from 0.1731 to
    0.1732°, amplitude 0.213 dB and efficiency 0.707 unchanged (``signoff sim`` of the rotator's
    ac at ss_hot and static at tt, schematic, no mismatch, before and after).
44. **VBN shorted to VSS in the first extraction.** Magic's netlist had no VBN net: the reference's
    gate, the follower's source and the substrate were one node. Cause: the substrate ring's right
    side was placed from the follower's well alone, and the row of L 2 µm devices reaches further
    right; the ring's metal1 crossed the gate contact of the last follower-bias finger. Fix: the
    ring clears the widest row and both wells. Found by erasing one layer and one region at a time
    and extracting again (one second a run).
45. **The isolated devices had a body node of their own.** The follower's and the tail replica's
    bulk came out as ``d26/sub`` and ``d25/sub``, not VBN and SFR. Cause: each generated device is a
    subcell, and Magic gives a subcell's device the subcell's substrate, not the p-well painted round
    it in the top cell. Fix: those devices are flattened into the top cell in place, with their
    generator's labels erased.
46. **The kit's deep n-well procedure alone fails the isolated-well rules.** ``nmosi.d`` (an
    unbroken ring of n-well over deep n-well at least 0.62 µm wide; the procedure's ring reaches
    0.365 µm inside) and ``nmosi.b`` (deep n-well at least 1.24 µm beyond the active inside it).
    Fix: n-well painted 0.8 µm in from the deep n-well's edge all round, the p-well inside that, and
    the deep n-well 1.4 µm beyond every active it holds.
47. **Metal2 spacing inside the follower's generated devices.** With ``conn_gates 1`` at L 5 µm the
    generator's gate bar on metal2 comes 0.1 µm from the strips' metal2 (``M2.b``). Fix: the gates
    are left apart and each is jogged to the SNS line.
48. **A well's n-tap point read no node.** The point was at the middle of the ring's side, where the
    kit's metal1 is all contact, and a search for metal1 found none. Fix: the point sits near the
    ring's corner, on bare metal1.
49. **OUT shorted to VSS in the extraction.** Magic's netlist of the first drawing had the follower's
    sources, its p-well tap and the tail's drains on VSS. Cause: the follower was the generator's
    subcell, which holds no tap; Magic takes the body of such a subcell for the global substrate,
    not for the p-well painted round it in the top cell. Fix: the follower is flattened into the top
    cell, so its body is the painted p-well, tied by the tap to OUT; the sign-off's extraction then reads
    the isolbox as OUT OUT VSS, as the schematic has it.
50. **The follower's and the tail's drains floated.** Cause: the generator puts its "drain" vias on
    the even strips and its "source" vias on the odd ones; asking for drain vias gave metal2 to the
    strips drawn as sources, and the drain straps landed on bare metal1. Fix: ``viasrc 100 viadrn 0``,
    the odd strips drawn as drains.
51. **No metal1 found at the well's n-tap point.** The first ``rot_buffer.wells`` put the ring's
    point at the middle of a side, where the kit's ring is one long contact tile; Magic's contact
    tiles are not metal1, so the extraction found none. Fix: the point is the ring's corner, past the
    end of its contacts.
52. **Metal1 spacing at the gate pads** (KLayout M1.b, 12 places, then 1). Cause: a 0.3 µm gate strap
    came within 0.18 µm of the strips' via pads, and the follower's gate via sat over its centre
    strip's end. Fix: straps as wide as the generator's pads (0.2 µm), and the via 0.1 µm higher.
53. **The gain droop missed its 1 % at ff_hot** (row ``sf_gain_droop``: -1.010 %, the gain higher at
    full scale than idle). Cause: the idle follower's gate is at VDDA, so its V_DS is only its V_GS
    (0.39 V at ff_hot), where its output conductance runs high (209 µS against a gm of 3.44 mS); at
    full scale V_DS is 0.23 V larger and the conductance falls to 156 µS. The tail pulls the other
    way (its conductance rises and its current falls as the level falls), so a longer tail or less
    tail current made it worse in a schematic sweep, which chose the attempts. Figures from
    ``signoff sim signoff/buffer.toml buffer --corner tt,ss_cold,ss_hot,ff_hot -j 1`` on the
    extracted cell (tt, ss_cold, ss_hot, ff_hot, in %), and single rotator runs (``ac`` at
    ss_hot, ``static`` at ff_hot and ss_cold, ``--samples 0 -j 1``):

    - As drawn, L 0.3 µm, W 28 µm, well 10.14 x 5.5 µm: -0.483, -0.083, -0.262, **-1.010**.
      Rotator: bandwidth 2.128 GHz; phase rms 0.153° (ff_hot), 0.228° (ss_cold); amplitude
      0.206 dB, 0.223 dB; follower-tail margin 0.376 V, 0.098 V; idle mixer device 19.7 µA
      (ss_cold).
    - Attempt 1, L 0.4 µm, W 28 µm (V_GS as before at ss_hot), well 10.14 x 5.9 µm: -0.405,
      -0.030, -0.135, **-0.888**; tail margin 0.084 V (ss_cold), 0.049 V (ss_hot). Met, but the
      gate area grew by a third and the bandwidth fell to 2.020 GHz, and the V_GS at ss_cold fell
      by 9 mV, the idle mixer device to 15.4 µA: the wrong way for the idle side at the skewed
      corners. Rotator: phase rms 0.156°, 0.230°; amplitude 0.207 dB, 0.223 dB; follower-tail
      margin 0.370 V, 0.107 V.
    - Attempt 2, kept: L 0.35 µm, W 25 µm (the gate area within 4 % of before, V_GS 5 to 16 mV
      higher), well 9.39 x 5.7 µm: -0.400, +0.003, -0.108, **-0.912**; tail margin 0.070 V
      (ss_cold), 0.037 V (ss_hot); tail at most 372 µA (ff_hot); idle mixer device at least
      22.6 µA (ss_cold). Rotator: bandwidth 2.057 GHz; phase rms 0.156°, 0.231°; amplitude
      0.207 dB, 0.223 dB; follower-tail margin 0.359 V, 0.093 V.

    Both attempts raise the rotator's phase rms by about 0.003°: the follower's negative droop had
    partly cancelled the other compression shapes.
54. **A hierarchical extraction loaded the follower with false capacitance.** The first netlist of
    ``layout/extract.tcl`` held 986 fF from VBSF to OUT and 2.9 pF in all on the follower (the buffer
    helper's ``signoff run`` of the buffer's configuration, its pex figure), against about 12 fF from
    the sign-off's own extraction of the same layout. Cause: Magic extracted the block with its
    devices as subcells, and counted the top cell's wires over a device's subcell as coupling to
    it. Fix: the script flattens the block before extracting it, with the sign-off's settings, and
    marks every MOS ``pre_layout=0``, as the sign-off does for its own netlists; the follower's OUT
    then carries 11.6 fF of wiring.
55. **The mirror's own match failed on its dummies.** netgen reported a mismatch for the drawn
    mirror: its six shorted dummies stood in the netlist, and Magic's ``$ **FLOATING`` notes on
    seven capacitor lines were read as elements. Fix: the script drops the notes, and matches a copy
    without the devices whose drain, gate and source are one node, as the sign-off's own match
    does; the netlist that is simulated keeps the dummies.
56. **The tail boost's replica no longer matched the follower.** The follower moved to W 25 µm,
    L 0.35 µm (note above); the replica MSr in the mirror, meant as a tenth of an idle follower, was
    still 2.8 µm by 0.3 µm, so the follower's V_GS sat 5 to 16 mV above the replica's (the buffer
    helper's runs). Fix: MSr 2.5 µm by 0.35 µm, its well 5.565 µm by 5.6 µm.
57. **An update run spent most of its time on a clock that changes nothing.** Each update run ran
    the clock to its end (146 ns), and the kit's clock buffer at transistor level switched every
    0.5 ns, so a run took 10 minutes of one core at tt (``signoff sim`` of the update bench; this run and
    the next on a machine shared with the block helpers' runs). With the symbol and the code held, no decoder output moves
    after the edge that shows the new weights (16.5 ns). Fix: the clock stops after its edge at
    20.5 ns; the same bench took 3.3 minutes and read 50.583 ns and 76.433 ns of settling against
    50.58 ns and 76.471 ns (the loads drawn in the second run, the schematic in the first).
58. **The sign-off passed 60 minutes once every leaf was drawn.** R11, the first whole run with every
    leaf extracted, took 4,292 s: its runs added to 476 minutes of one core against 405 in the
    last run before the blocks were drawn (R9), with each static run 3.2 minutes against 2.4 and each transmit corner
    32 minutes against 24, though the update runs fell from 48 to 12 minutes. Cause: the extracted
    mirror and followers wrote each finger as a device of its own (69 fingers for the mirror's 19
    devices, 14 for each follower's 2) and six shorted dummies, so the models were evaluated more
    often; and the static sweep's time follows how its Newton iterations fall, not the netlist's
    size alone: the same static deck at tt by hand took 2.4 minutes, and 3.2 with the mirror's
    wiring capacitors left out (two runs side by side on an otherwise idle machine). Fix, in part: the extraction joins parallel fingers
    into one device with ng fingers, as the schematic draws them, and leaves the rail dummies out
    (a static run at tt 6 % faster; phase rms 0.17543° against 0.17545°, amplitude 0.21334 dB
    against 0.21336 dB). A transmit run at 20 ps in place of 10 ps was
    9 % faster and was not taken. R12, with the fingers joined, took 3,622 s (397 minutes of one
    core, a static run 2.5 minutes). The time stands open in ``signoff/pending``. The joined netlist
    moved one figure by more than a few tenths of a percent: the bandwidth at ss_hot read 2.01 GHz
    in R12 against 1.94 GHz in R11, with the same operating point (tail and DAC currents equal to
    the last digit); the kit's model gives the joined followers less capacitance than the same
    fingers apart, and which of the two it means for a drawn multi-finger device was not settled.
59. **The landing's sign-off ran past its hour.** CI ran the final commit of the drawn blocks' stage (9c58222) in 4,070 s,
    against 3,622 s for R12 here: the runs are throughput-bound, so a slower machine loses the
    margin. Where the static sweep's time goes (copies of one sample's deck run by hand with
    ``rusage``, two to four at a time): a one-code step that no Newton iteration fails takes 25 to
    50 iterations, and about one in twenty, a binary carry in a DAC, fails and falls back to
    dynamic gmin stepping, about 230 more; a state with nothing changed takes 2. ngspice's default
    sparse solver spent 34 s of a 178 s run factoring the matrix, and the core's 90 dummies, all
    four terminals on VSS, took a fifth of the model evaluations. Tried and not kept: sweeping the
    symbols in a Gray order that runs backwards in every other code, so that no step flips two data
    bits (32 % faster at tt and 8 % at ss_cold, but 3 % slower at ff_hot and 42 % at ss_hot, one
    sample each), with each step in two halves, bits turned on first (15 % faster at tt, 2 to 3 %
    slower at ff_hot and ss_hot), and an iteration limit of 25 or 100 a point (no change worth
    keeping). Simulating the core from the project's own extraction without the rail dummies (R13)
    cut a static run by another fifth, but the sign-off then holds that netlist to the schematic, so
    the planted DAC fault, which changes the schematic alone, ended the model runs with an error in
    place of a failed row; the core is simulated from the sign-off's extraction again. Fix: the KLU
    solver for the rotator's benches (the factoring of that run 34 s → 4.7 s), with rshunt at
    1 TΩ, because KLU stops on the singular matrix that the PSP model's internal noise node of a
    device that is off leaves, and the transient benches' operating points then failed every
    fallback (each of the 32 transmit settings' operating points converged with it); the decoder's
    flow on four threads (its DEF, slack and DRC equal to one thread's) and its DRC in four parts;
    and a transient run whose operating point fails every fallback now fails its bench. R14, the
    whole CI run of that commit, took 3,378 s against R12's 3,622 s, every figure the same to the
    digits that the documents quote but for the switch gates' spread (8.8 → 9.9 ps at tt) and a
    few in the last digit; its minutes of one core fell from 397 to 379, the power bench's from 37.5
    to 28.3, while the static runs' fell only from 206.5 to 197.4 and the transmit runs' not at all
    (R13, without the dummies: 154 and 84). The time stands in ``signoff/pending``.
9. The analog half as one macro and the assembled rotator
---------------------------------------------------------

60. **The assembly's GDS came out with the wrong top cell.** Magic, writing the assembled rotator
    from build/layout/rotator, could not find the load's resistor cell, which the load keeps as GDS
    (its GDS_FILE names a file beside the load's .mag): "Calma output error: Can't find GDS file",
    and the GDS then held only rot_mirror as its top, with no error status. Fix: the assembly script
    puts the folder of every leaf that the macro's .mag uses on Magic's search path before it
    writes, and ``make assembly`` fails when its log holds a Calma output error.
61. **The macro's joining wires read negative from a hierarchical extraction.** ``layout/wires.tcl``
    took the joining nets' capacitance from Magic's extraction of the macro with the leaves as
    subcells (``make layout`` while drawing): NA, NB, VBN and IREF came out negative to ground and were dropped, and BBIM read
    0.31 fF against 1.14 fF for its mirror image BBIP. Cause: in a hierarchical extraction Magic
    moves part of a leaf's own capacitance into the top cell where the macro's shapes meet it, so
    the top cell's netlist is not the wiring alone. Fix: each net's figure is the flat macro's
    total on it less each leaf's own flat extraction on the port it joins (the same settings), and
    a coupling between two joining nets is the flat macro's less the leaves' own between those
    ports, which the leaves' netlists already hold (the core's NA to NB 25.4 fF, the mirror's IREF
    to VBN 9.5 fF: written again, they would double the coupling and leave NA far below zero to
    ground). A figure below -0.5 fF is an error. In R18's ``make layout`` each BB net carries 2.90 fF, IREF 7.43 fF,
    VBSF 23.42 fF, the four switch outputs 16.92 to 17.14 fF.
62. **Two switch controls ran beside the DAC trunks.** The macro's S5 and S2 stubs came down on
    metal5 0.7 µm from the NA and NB trunks (1.45 µm centre to centre) over their whole 70 µm past
    the lower array: 5.37 fF from S5 to NA and 6.05 fF from S2 to NB (``layout/wires.tcl``), so a
    control's edge kicked a DAC node. Fix: both leave their lines midway between the output stub
    and the trunk and, below the output stubs, jog out to the middle between the trunk and the next
    VSS spine (2.48 µm from each): 1.94 fF to NA and 2.21 fF to NB, with S5 to OIM 0.50 → 0.72 fF
    and S2 to OQP below 0.05 → 0.71 fF. The S wires run 110.0 to 136.1 µm (110.8 to 136.1
    before); DRC clean.
63. **The macro's wires came out 0.3 µm wide instead of 0.28.** Run by hand in a folder that still
    held the last run's ``rot_analog.mag``, Magic loaded it and painted over the old wires, which
    left DRC notches. Fix: the macro is built only through ``make layout``, which empties its folder
    first.
64. **The sign-off could not write the macro's GDS** ("Can't find GDS file rppd_load.gds"). Magic
    looks the load's resistor GDS up on its search path. Fix: ``mag_path`` in ``signoff/analog.toml``
    names the leaves' folders.
65. **The macro's first DRC: 12 M3.b and 2 M3.d errors.** Cause: 0.3 µm DA and DB stubs against the
    core's 0.28 µm lines left 0.01 µm notches beside the core's via pads, and the VBSF vias were
    stacked on too small a metal3 pad. Fix: the stubs drawn 0.28 µm wide and the VBSF vias
    staggered.
66. **netgen found the macro's netlist and its schematic apart.** Cause: the load's two dummy
    resistors and the DACs' dummy units, shorted on their rails in the drawing but listed in the
    schematic. Fix: shorted dummies are left out on both sides, as the sign-off's match does; the
    macro's units are not merged, so that each keeps its own mismatch.
67. **The macro's bench started from a transient.** ``benches/analog.sp`` on the flat macro (``signoff run
    signoff/analog.toml`` while designing) found a singular matrix at its operating point ("check node xdut.a_10750_27105#") and fell back to
    gmin stepping, then to a transient. Cause: Magic extracts each rppd's poly body as a node of its
    own with only capacitance on it (about 12 fF a load resistor, to the substrate and its
    neighbours); the sign-off's own extraction of the load does the same, and the rotator's benches
    already carry ``rshunt``. Fix: ``signoff/analog.toml`` solves with the rotator's options (KLU,
    rshunt 1 TOhm); the operating point then converges at the four corners without a transient
    fallback (at tt, ss_cold and ff_hot through dynamic gmin stepping).
68. **Transient figures moved in their last digits from one whole run to the next.** Two whole
    sign-off runs of one commit gave the transmit bench's EVM at ss_cold as 0.1897 and 0.1904 %, its
    t_d as 0.3139 and 0.3130 ns, and the power as 5.5372 and 5.5374 mW, while the static, ac, loop and
    model benches repeated to every digit. Cause: Magic writes the coupling capacitors of an
    extraction in the order of a hash table keyed by memory addresses, so each ``make layout`` wrote
    the mirror's 66 and each follower's 10 capacitors in another order under other names (five
    extractions of the mirror, five orders; with address randomisation off, ``setarch -R``, one).
    ngspice sums a node's capacitances in netlist order, which moves the last bit of the matrix: DC
    leaves the capacitors out and AC shows no such bit, but a transient's step control turns it into
    another time grid and moves the figures within its tolerance. Runs (``signoff sim
    signoff/rotator.toml BENCH --samples 0 -j 1``): the update bench at ss_cold five times on one
    netlist, two at a time, gave equal raw files; eight times, each after a new extraction, eight
    netlists, with ``full_min_magnitude_pct`` 0.72885 to 0.72899 and ``full_settle_ns`` 73.149 to
    73.151; the tx bench at ss_cold with the capacitors in three orders, EVM 0.18996, 0.19053 and
    0.19035 %, t_d 0.31327, 0.31335 and 0.31353 ns; the power bench, 5.53743, 5.53740 and 5.53685 mW.
    Fix: ``layout/extract.tcl`` writes the capacitors after the devices, sorted by their two nodes
    and named in that order, and a test extracts one cell twice and wants the same netlist to the
    byte. Since then two ``make layout`` write the same netlists, and on them the update bench (a
    ``make layout`` before each run), the tx bench at ss_cold (two at once, eight settings with the
    co-simulated decoder) and the power bench at tt (two at once) repeat to the last bit of their raw
    files and every digit of their logs, with KLU, the co-simulation's thread and ngspice's OpenMP
    build as they are.
69. **The assembly's VSS pin came out as a dot in its LEF.** With the VSS port labelled at a point
    on its TopMetal2 turn beside the via down into the TopMetal1 column, Magic's ``lef write`` made
    the pin only the piece of TopMetal2 under the label: 0.01 × 0.01 µm with the label on the via's
    edge, 0.5 × 5 µm with it between the edge and the via; signoff's lef check passed both. Fix: the
    VSS label is a rectangle over the column's 5 × 5 µm square, via and all, and the pin is that
    square at the assembly's left edge.
70. **The joins test's planted faults planted nothing at first.** In a copy of the assembly, Magic
    looked for the decoder's pin label in a cell just loaded, with no box in its window ("The box is
    not in the same coordinate system as the window"), cut metal2 in a box near the origin where no
    wire runs, and ended the script on a Tcl error with exit status 0; joins.tcl then passed every
    copy. Fix: the test sets a box after each load, and a plant counts only when Magic reached the
    script's end and rotator.mag changed; with that, all three plants stop joins.tcl with exit 1.
71. **The core's planted layout fault ended in a build error.** The fault's build was ``make
    layout``, which now draws the macro after the leaves and stops where the macro's flat netlist
    does not match its schematic; the planted open drain did exactly that, so the fault run ended
    "the fault's build failed, which is no catch" and the core's configuration failed (R17, a whole
    CI run stopped there). Fix: the fault redraws the core alone (``make layout-rot_core``), and the
    sign-off's LVS of the core catches it again.
72. **The follower's n+ diffusion lay beyond 20 µm of a p-tap.** The follower's two devices, 54 µm
    wide in the mirror's isolated well, were tied by p-tap strips down the well's two sides alone, so
    the middle of each lay about 28 µm from a tap by the drawing's coordinates, against the 20 µm of
    the kit's latch-up rule LU.b; the mirror, the macro and the assembly all held it. The kit's deck,
    which the sign-off runs, passes an n+ region when any part of it lies within reach of a tap, so
    neither DRC nor CI showed it. Fix: a p-tap strip across the well between the two devices, under
    the sense line, its metal1 joined to the side strips'; and ``layout/latchup.py`` in ``make
    layout`` and ``make assembly`` fails any part of the n+ diffusion beyond 20 µm of a p-tap
    (``tests/test_latchup.py``).
