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
3. **The I/Q match missed the loads' share of the mismatch budget at one sample in 20.** The row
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
