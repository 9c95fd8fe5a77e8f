Design failures of the drawn output follower (rot_buffer)
==========================================================

Met while drawing ``layout/rot_buffer.tcl``; each with its cause and its fix.

1. **OUT shorted to VSS in the extraction.** Magic's netlist of the first drawing had the follower's
   sources, its p-well tap and the tail's drains on VSS. Cause: the follower was the generator's
   subcell, which holds no tap; Magic takes the body of such a subcell for the global substrate,
   not for the p-well painted round it in the top cell. Fix: the follower is flattened into the top
   cell, so its body is the painted p-well, tied by the tap to OUT; the lead's extraction then reads
   the isolbox as OUT OUT VSS, as the schematic has it.
2. **The follower's and the tail's drains floated.** Cause: the generator puts its "drain" vias on
   the even strips and its "source" vias on the odd ones; asking for drain vias gave metal2 to the
   strips drawn as sources, and the drain straps landed on bare metal1. Fix: ``viasrc 100 viadrn 0``,
   the odd strips drawn as drains.
3. **No metal1 found at the well's n-tap point.** The first ``rot_buffer.wells`` put the ring's
   point at the middle of a side, where the kit's ring is one long contact tile; Magic's contact
   tiles are not metal1, so the extraction found none. Fix: the point is the ring's corner, past the
   end of its contacts.
4. **Metal1 spacing at the gate pads** (KLayout M1.b, 12 places, then 1). Cause: a 0.3 µm gate strap
   came within 0.18 µm of the strips' via pads, and the follower's gate via sat over its centre
   strip's end. Fix: straps as wide as the generator's pads (0.2 µm), and the via 0.1 µm higher.
5. **The gain droop missed its 1 % at ff_hot** (row ``sf_gain_droop``: -1.010 %, the gain higher at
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
