Design failures of the drawn mirror: cause and fix
==================================================

Met while drawing ``rot_mirror`` (``layout/rot_mirror.tcl``); the lead merges them into the
project's list.

1. **VBN shorted to VSS in the first extraction.** Magic's netlist had no VBN net: the reference's
   gate, the follower's source and the substrate were one node. Cause: the substrate ring's right
   side was placed from the follower's well alone, and the row of L 2 µm devices reaches further
   right; the ring's metal1 crossed the gate contact of the last follower-bias finger. Fix: the
   ring clears the widest row and both wells. Found by erasing one layer and one region at a time
   and extracting again (one second a run).
2. **The isolated devices had a body node of their own.** The follower's and the tail replica's
   bulk came out as ``d26/sub`` and ``d25/sub``, not VBN and SFR. Cause: each generated device is a
   subcell, and Magic gives a subcell's device the subcell's substrate, not the p-well painted round
   it in the top cell. Fix: those devices are flattened into the top cell in place, with their
   generator's labels erased.
3. **The kit's deep n-well procedure alone fails the isolated-well rules.** ``nmosi.d`` (an
   unbroken ring of n-well over deep n-well at least 0.62 µm wide; the procedure's ring reaches
   0.365 µm inside) and ``nmosi.b`` (deep n-well at least 1.24 µm beyond the active inside it).
   Fix: n-well painted 0.8 µm in from the deep n-well's edge all round, the p-well inside that, and
   the deep n-well 1.4 µm beyond every active it holds.
4. **Metal2 spacing inside the follower's generated devices.** With ``conn_gates 1`` at L 5 µm the
   generator's gate bar on metal2 comes 0.1 µm from the strips' metal2 (``M2.b``). Fix: the gates
   are left apart and each is jogged to the SNS line.
5. **A well's n-tap point read no node.** The point was at the middle of the ring's side, where the
   kit's metal1 is all contact, and a search for metal1 found none. Fix: the point sits near the
   ring's corner, on bare metal1.
