# Ramp string

## Fine-to-coarse ratio of the rppd units

The fine units were first drawn with the same length as the coarse units and a width chosen so that (w_fine + 0.006 um)/(w_coarse + 0.006 um) = 31. In the kit's rppd model that gave a ratio of 30.898 for 1 um coarse units, 0.33 % low, which moves VREF and every fine level by about 0.1 LSB against the coarse taps.

The model's resistance is rsh·l/(w + 0.012 um) + 2·rzspec/w, because the subcircuit adds 0.006 um to the width and the r3_cmc model adds its own 0.006 um on top, while the head term uses the drawn width. Both terms cannot scale by exactly 31 with the same length, so cells/ramp_string.py now solves for the fine width in that expression at the typical sheet resistance and rounds it to the 5 nm grid. With 2 um x 2.2 um coarse units the fine units are 62.32 um wide and the ratio is 30.99974. Only rsh has corners and the head term is a ninth of a unit, so the drift is small. An operating point of one coarse and one fine unit gave ratios from 30.997 to 31.003 over the typical, wcs and bcs resistor corners at -20, 27 and 85 C, which is 0.01 LSB across the fine section and well inside the 0.1 LSB line of the budget.

A string of 1023 identical pieces (31 per coarse unit) would make the ratio exact by construction, but a 200 ns transient of such a string alone took 21 s of CPU against 0.8 s for the 123 scaled units, so we kept the scaled fine units.

## Tree order

Decoding bit 0 next to the root looked attractive, because half of all Gray steps would then move only the last switch pair. It made the tree slower (with ideal select edges into 150 fF, the step from level 15 to 16 settled in 21.7 ns instead of 8.2 ns), because the subtrees of the upper levels then span the whole string and carry long wires, and the charge shared at the root disturbs every node of the new path anyway. The tree keeps bit 0 at the leaves, where Gray order also keeps each subtree on a contiguous stretch of the string.

## Coarse unit matching

The kit gives rppd a local sheet mismatch of 1.5 %·um (smm_rsh in the kit's mismatch section of the resistor models), applied to each device as 1.5 %/sqrt(W·L). The first units were 4.4 um2, and one coarse step had 0.23 LSB of random error. A tap's error grows toward the middle of the string, and over the five held levels (0, 7, 16, 24 and 31) this alone spread the levels by 1.9 LSB (mean plus 3 sigma), against the 0.15 LSB that the hold budget gives the string.

A coarse unit is now 900 um2, made of six rppd segments of 30 um × 5 um in series. That is one square in all, so the unit keeps 274 ohm and the string draws 114 uA at tt (104 to 127 uA over the resistor corners). Its sigma is 0.05 %, 0.016 LSB. A fine unit is one segment of the same 5 um length, with the width solved for exactly 1/31 of a coarse unit (155.045 um, 775 um2). It is not 31 times larger than a coarse unit, and the fine section takes 72,000 um2.

`python3 cells/ramp_string.py --spread 20000` computes the spread from the unit sigmas. It draws an independent Gaussian error for each of the 123 units, reads the five held levels against the taps of an ideal string between the same pins, and takes the largest minus the smallest level. Over 20,000 draws the spread is 0.059 LSB on average with a sigma of 0.025 LSB, so mean plus 3 sigma is 0.135 LSB.

We checked this against the kit's own mismatch. Operating points of the string alone were run in plain ngspice with the typical resistor mismatch section and seeds 1 to 200. The per-level sigmas came out at 0.007, 0.039, 0.044 and 0.041 LSB for levels 0, 7, 16 and 24 (level 31 is VRB itself), as the unit sigma predicts. The spread came out higher, at 0.167 LSB mean plus 3 sigma, because the kit's mismatch section draws every rppd's sheet error as gauss(1, 1, 1) standard deviations. The mean of that draw is one sigma, not zero, so every device in a mismatch run is offset by one sigma of its own size. The 150 um2 coarse segments then move by 0.12 % and the fine units by 0.05 %, the fine-to-coarse ratio reads 31.022 instead of 31.000, and the levels near the top of the string shift by up to 0.05 LSB in every sample alike. This is a property of the model, not a random error, and the hold bench's mismatch samples carry it. The same 200 seeds on the old 4.4 um2 units gave 2.2 LSB.

| Coarse unit | Unit sigma (LSB) | Spread, mean + 3 sigma, unit sigmas (LSB) | Spread, 200 kit seeds (LSB) |
|---|---|---|---|
| 2 um × 2.2 um | 0.229 | 1.92 | 2.20 |
| 6 × 30 um × 5 um | 0.016 | 0.135 | 0.167 |

## Square units and the head resistance

The first 900 um2 unit was a single 30 um × 30 um device, with a fine unit 31^0.5 times wider and shorter (173.875 um × 5.388 um). Its ratio left the budget. The heads (2·35 ohm·um/W) are 0.9 % of the square coarse unit but 4.8 % of the short fine unit, and only the sheet term follows the resistor corners, while the heads have their own temperature coefficient. Operating points of one coarse and one fine unit gave ratios from 30.80 to 31.18 over the typical, wcs and bcs corners at −20 and 85 C, which is up to 0.21 LSB against the 0.1 LSB line. The heads take the same share of every device only when every device has the same length, which is why a coarse unit is now six segments of the fine unit's length. The ratio of the generated string is 30.9994 to 30.9995 over the same nine combinations of corner and temperature (operating points of the whole string, 0.0006 LSB).

## Substrate capacitance of the larger units

The rppd model has a capacitance to the substrate of 90 aF/um2 of area and 25 aF/um of perimeter, heads included. A coarse unit now carries 105 fF (0.55 fF before) and a fine unit 90 fF (17 fF before), 11.6 pF along the string against 1.6 pF. The coarse section (8.2 kohm, 3.2 pF) has its slowest mode near 2.6 ns, and the fine section (0.8 kohm, 8.4 pF) holds the top of the string for about as long. A charge of 15 fC dropped on the tap of level 1, which is what the tree and the buffer's input move in one step, lifts it by 4.3 LSB, and 10 ns later it is still 0.22 LSB high (transient of the string alone, tt). With the old string the same tap recovers within a few ns.

In the ramp bench with the buffers as they were, the new string alone raised the settling time from 16.9 to 20.9 ns at tt and from 22.2 to 27.4 ns at ss_hot (`signoff sim` of the ramp bench, schematic slice, working tree on top of commit 003e9f9). Part of that came from the tree's wire estimate, because the taps now lie 16 um apart along the tree instead of 4 um. The estimate now places each switch in the middle of the stretch that its subtree covers, so a node's wire runs between its two child switches rather than over the whole stretch. That cut the wire on a path from the leaf to the root from 320 to 185 fF, and in the single-step deck described below the buffer's input settled 3 to 4 ns sooner and VCOMP 1.5 to 2 ns sooner at tt. Smaller fine units did not help: ten segments of 30 um × 3 um per coarse unit cut the fine section to 3 pF, but the single steps moved by less than 1 ns. The buffer and tap path changes that brought the settling back under 20 ns are described in the design note on the ramp buffers.

## Failed changes to the tree

We tried three changes to the tree in a plain ngspice deck of single steps through the real tap path, the buffers and the slice (not part of the project).

- Switches twice as wide on the upper half of the string, where the switches have the least overdrive, cut the tree resistance at level 0 at ss_hot from 11.2 to 6.5 kohm. The steps got slower (23.8 ns against 14.0 ns at tt for the step from level 2 to 3). Every transition of tap bit 0 swings the gates of all the leaves, on or off, and the upper and lower halves then no longer cancel each other's feedthrough, so a net charge lands on the string and decays through its slow mode.
- All switches 1.5 times wider gave the same result in a milder form (22.9 ns against 19.8 ns at ss_hot for the worst single step).
- A half-width dummy on every tap, driven by the complementary select line, cancels each tap's feedthrough and channel charge. It added 50 % to the load of the bit-0 select lines and slowed their edges, and the worst step went from 20.3 to 21.2 ns at ss_hot.

The tree kept its widths (2, 3, 4, 5, 5, 6 and 8 um for bits 0 to 6) until the comparator testbench moved onto the generator's own bus. The coarse tree's switches of bits 0 to 3 that serve levels 0 to 15 alone are now three times as wide, which took 2.2 LSB off the decision error at ss_hot (design note on the comparator). The string's slow mode is half as long as when the first try above was made (section Half the string resistance), and with the wider switches the ramp bench settles in 14.2 ns at tt and 21.0 ns at ss_hot, against 13.0 and 20.3 ns with the tap delay change alone in a copy that still parked the bus at edge 60 (`signoff sim` of the ramp bench without mismatch, working trees on top of commit 99f13b8). The VCOMP level spread at tt is 0.149 LSB, against 0.073 LSB in the CI run of commit 674d410, within its 0.2 LSB line.

## Half the string resistance

The residue that a step leaves at the next edge comes mostly from the string's slow mode. Every Gray step moves all switches of one bit, and their charge kicks every tap of the string at once. At tt the taps dip by about 13 LSB during the edge of tap bit 0, rise to 5 LSB above their value 1 ns later, and are still 0.27 LSB high 20 ns after the edge. We halved the string's time constant by making the segments short and wide at the same area (42.85 um × 3.5 um, six to a coarse unit, with the fine units 221.44 um wide at the same length). The unit mismatch does not change (0.05 %, 0.134 LSB mean plus 3 sigma from `--spread 2000`), the string draws 228 uA (0.23 mW at tt against 0.12 mW), and the taps are back within 0.04 LSB 20 ns after the edge.

| Corner | Bus spread before (LSB) | Bus spread now (LSB) | VCOMP spread before (LSB) | VCOMP spread now (LSB) | Settling now (ns) |
|---|---|---|---|---|---|
| tt | 0.58 | 0.11 | 0.79 | 0.23 | 14.5 |
| ss_cold | | 0.22 | | 0.27 | 18.5 |
| ss_hot | 0.68 | 0.45 | 1.03 | 1.03 | 21.7 |
| ff_hot | 0.52 | 0.37 | 0.68 | 0.33 | 18.8 |

These are `signoff sim` runs of the ramp bench on the extracted slice without mismatch, working tree on top of commit c47a13e (runs made from commit 912ea21 on; the commits in between touch neither the slice nor the ramp generator). The ss_cold run before the change was not made. The phase margin of the ramp buffer moves from 61.6 to 60.7 degrees at ff_hot, and 68.7, 75.5 and 71.9 degrees at tt, ss_cold and ss_hot (loop bench, `--samples 0`). A string of a third of the resistance (50 um × 3 um segments, 306 uA) failed its operating point in the ramp bench even with the latch hints, and it was not pursued.

The VCOMP spread still misses the 0.2 LSB line (0.15 LSB for the ramp path and 0.05 LSB for settling at the FBSW instant) at every corner. At tt the outlier is level 16, the only carry through bit 4 (−0.25 LSB against −0.10 to −0.02 LSB for the other levels). A carry near the root reaches the buffer's input about 2 ns sooner than a leaf step, because the new subtree is already at the new tap, and the tail of the input pair then drags the input 2.5 LSB below its tap through the gate capacitance of the pair and the tree's 6 kohm. At ss_hot the spread is set by VCOMP's lag behind the bus (0.76 to 1.8 LSB), which is FBSW and SADC1 charging 1.8 pF of CH, against a floor of 0.09 LSB with an ideal bus. Three changes failed (ramp bench at tt, extracted slice, working tree on top of commit c47a13e):

| Change | VCOMP spread at tt (LSB) | Cause |
|---|---|---|
| All tree switches twice as wide, old string | 1.90 | More charge on the string at every step, bit 0 levels 0.7 LSB high |
| All tree switches half as wide, old string | 0.40 | Tree resistance up to 11 kohm, every level 0.3 to 0.6 LSB low |
| Dummy gates that give every select line the load of bit 0, half-resistance string | 0.23 | Level 16 unchanged (its early arrival comes from the tree's depth, not the select edge), δ 0.4 ns longer, VCOMP spread at ss_hot 1.25 LSB |

Switches 1.5 times as wide, and twice as wide on bits 4 to 6 only, both with the dummy gates, gave 0.40 and 0.39 LSB at tt.

## Dummies at the upper Gray bits

A carry of an upper Gray bit turns on a switch whose child node is a whole subtree, which sits at
the new tap through the switches below it. Before the switch conducted, its rising gate pulled that
node up by about 60 mV through the overlap, and when it conducted the charge landed on the tree's
output, 10 mV past the new level at ss_hot, and drained through the subtree with about 3.5 ns. The
fine trip at those carries came one edge late, and the coarse tree's root carry was the outlier of
the VCOMP level spread (level 16 above). Each switch of Gray bits 4 and 5 in both trees, and of bit 3
in the fine tree, now has a half-width dummy with source and drain on its child node, gated by the
other select line, so its gate edge and channel charge cancel the switch's own on that node. The
runs and the attempts that failed are in the design note on the fine trip at the carries.
