Design failures of the drawn loads: cause and fix
=================================================

1. **The extracted loads had no resistors.** The first bench run at tt stopped on a division by zero
   in every sample: the extracted ``rot_load`` held only capacitors, and ``signoff extract`` said
   that the resistor "has no EXTBlock (111/0), so it is no device". Cause: Magic writes the kit's
   rppd without the tip and halo implant block, and a mask hint set on the top cell to add it is
   written into the GDS of that session but lost when the ``.mag`` is saved (the property is kept
   without its rectangles). Fix: the layout script flattens one generated rppd into a cell of its
   own, writes that cell's GDS with the block as a mask hint (0.18 µm out from the poly, as the
   kit's rule grows it) and reads it back with ``gds readonly true``, so Magic keeps the cell's
   GDS as written; the row places six instances of it. LVS then matched four rppd, the two shorted
   dummies dropped.
2. **The VDDA strap's via2 array wrote no cuts.** Cause: the script painted each via2 as a 0.19 µm
   square; Magic's contact layers are areas from which the GDS cuts are generated, and an area
   smaller than a cut with its border gives none, so metal3 lay on metal2 unjoined. Fix: one via2
   area over the overlap of the two metals; Magic cuts it into the kit's array (605 cuts).
3. **The I/Q match misses the loads' share of the mismatch budget at one sample in 20.** The row
   ``load_iq_match`` (at most 0.49 %, the loads' equal share in variance of the 0.2° mismatch line)
   reads 0.607 to 0.613 % at sample 19 of each corner, 0.41 % or less at the other 19; the rms over
   the 20 samples is 0.25 %. Cause: the kit's rppd matching (1.5 %·µm) on 27.6 µm² a load gives
   about 0.3 % a resistor, and about the same on the sum of two against the sum of two; the drawing
   cannot move it, since the simulated mismatch follows the device's area alone. State: open. About
   1.6 times the area (w 7.6 µm, l 5.9 µm keeps 211 Ω with its contacts) would bring the rms near
   0.2 %, for about 1 fF more on each load node by the model's own area and edge terms; that is a
   change of the schematic, to be weighed against the bandwidth row, not of the drawing.
