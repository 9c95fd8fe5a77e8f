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
