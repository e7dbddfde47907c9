# Whole-circuit benches

## No operating point with the sequencer at time zero

The first conversion run stopped before its first time step. Gmin stepping, source stepping and
the transient operating point all failed, with NaN on the reference nodes. At time zero the
d_cosim outputs are still low, so every switch of the slice is open, and P, GI, GR, VCOMP and
B have no DC path at all. The slice alone showed the same failure.

The conversion and comparator benches set `rshunt` (the hold bench did at first), a leak from every node to ground. With 1 Tohm
the operating point converged at tt and ss_cold, in about 10 s for the whole circuit, but it still
failed at ss_hot and ff_hot, where the junctions leak more. 100 Gohm converges the conversion
bench at every corner. By calculation it moves a held 1 pF node at 1.5 V by 15 uV per
microsecond, about 0.01 LSB more for a level held early in the coarse ramp than for one held late.
The hold bench showed more than that (0.6 mV at two levels, in the table below), which this
calculation does not explain.

The hold bench, with five columns on one generator, still failed its operating point at ff_hot
with 100 Gohm: gmin stepping, source stepping and the transient operating point all ended with NaN
on VRT, VRB and IBIAS (run of the hold bench at ff_hot without mismatch, commit 0b9be3c). A gmin of
1e-11 S converged that run, but in CI (clean clone of commit 117c514) all 16 mismatch samples at
ff_hot and 3 of 16 at ss_hot still failed the same way, so the row had no figure there. A leak of
10 to 30 Gohm converged them, but 10 Gohm moved the level held at level 0 by 1.1 mV before it was
read. The hold bench now sets no leak. It holds the five floating nodes of each column (P, GI, GR,
VCOMP and B) with .ic, which only the operating point sees, and the first cycle of the conversion
sets them. That converged all 19 failing samples. One sample at ff_hot then stopped in the
transient, 1.9 ns after cycle 0.5, where every column's FBSW, SADC1 and AZ close together
("timestep too small" at VRT). The looser charge tolerance of the conversion bench (1e-13 C) passes
that point, and the hold bench uses it too.

## Boundary error from the fine trip

A code resolves the input only to the quantiser's step, so a boundary conversion whose input
lies a few hundredths of an LSB from a transition can read one LSB either way. The conversion
bench therefore writes, for each conversion, the comparator's input difference V(GR) − V(GI),
less its value at the instant AZ opens, at every fine sampling edge, together with the code and
the edge that opened FBSW. measure/boundary.py interpolates where that difference crosses the
comparator's threshold, which gives the input that the conversion resolved to a small fraction of
an LSB, and adds the difference between the edge where SYNC took the trip and the first edge after
the crossing, so a trip taken one edge early reads as one LSB.

The threshold is not the auto-zeroed value itself. The comparator trips a little past it, by its
offset after auto-zero and the overdrive that it needs within a cycle, and the first measure,
which took the threshold at zero, read that as a whole LSB for every conversion whose crossing
fell within it of the next edge. On the extracted slice at tt the comparator trips 0.31 mV past
zero, two of the four conversions fell in that band, and the figure came out 1.24 LSB where the
conversions themselves were within 0.25 LSB. Each conversion's trip brackets the threshold
between the sample at the edge where SYNC took the trip and the one before it. The measure takes
the middle of the part that every conversion of the run shares, and where they share none it
takes the mid-scale conversion's bracket alone, so a trip that disagrees with the others still
reads as about one LSB. An early trip that a common threshold explains gives the same codes as an
offset, and it is read as one.

| Run (`signoff sim signoff/adc.toml conversion`, tt) | Codes for x = 527.46, 980.45, 992.45, 1004.45 | Resolved x | boundary_error_lsb |
|---|---|---|---|
| schematic slice, working tree on top of commit 003e9f9 | 526, 980, 992, 1004 | 526.914, 980.425, 992.082, 1004.130 | 0.52 |
| extracted slice, working tree on top of commit 0301c3d, threshold at zero | 530, 983, 994, 1006 | 530.724, 983.796, 994.472, 1006.571 | 1.24 |
| the same run, threshold from the trips (−0.31 mV) | | 530.082, 983.147, 994.821, 1006.916 | 0.25 |

The CI bench straddles the top coarse boundary (D1 = 30 and 31), where the decision is forced at
edge 56 and the bus then rises by 1 V. `make boundaries` runs the middle boundary (x = 383.5,
384.5, 385.5) at tt and the bottom one (x = 31.5, 32.5, 33.5) at ss_cold.

## Middle and bottom boundaries

`make boundaries` converts the mid-scale input and then three inputs 1 LSB apart across the
middle boundary (D1 = 11 and 12) at tt and across the bottom one (x = 31.5, 32.5 and 33.5, D1 = 0
and 1, review row R2) at ss_cold, on the extracted slice (working tree on top of commit b6f95ff):

| Boundary, corner | x (LSB) | Codes | Resolved (LSB) | boundary_error (LSB) | Against the pin voltages (LSB) |
|---|---|---|---|---|---|
| middle, tt | 527.46, 383.46, 384.46, 385.46 | 532, 388, 389, 390 | 532.650, 388.411, 389.381, 390.352 | −0.301 | 0.076 |
| bottom, ss_cold | 527.46, 31.46, 32.46, 33.46 | 532, 36, 36, 37 | 532.940, 36.031, 36.969, 37.932 | −1.017 | 0.091 |

The bottom boundary misses the ±1 LSB row by 0.017 LSB. Its error has the sign and the size of
the reference pins' drop: the string's current through the 5 ohm at each pin puts VRT 1.04 mV
low and VRB 1.04 mV high at ss_cold (operating point of the run), a span 0.2 % short, which over
the 496 LSB between the mid-scale and the bottom conversions is 1.1 LSB. Against ideal codes
taken between the pin voltages the errors are 0.09, 0.03 and −0.01 LSB. The top boundary shows the
same drop with the other sign (design note on the open rows). The codes run five above ideal,
the column's common offset; x = 31.46 and 32.46 both gave code 36 (resolved 36.03 and 36.97).

## Operating points on the extracted slice

On the extracted slice the conversion bench stopped at the first coarse step at 552 ns with
"timestep too small", with the charge tolerance of 1e-13 C that had taken 40 % of the time points
away on the schematic slice. With the default tolerance (1e-14 C) it runs through, in 9.1 minutes
of CPU at tt (`signoff sim` at tt, working tree on top of commit 0301c3d). The ramp bench's
operating point failed on the extracted slice with its 1 Tohm leak on every node, and converged
with .ic on the slice's floating nodes instead.

The short hold bench's operating point failed in 2 of 15 mismatch samples at tt with .ic on
VCOMP alone, and converged with .ic on P, GI, GR and B as well, although those are driven through
closed switches. At ss_hot one of its five runs then fell back to a transient operating point,
which left the level shifter of SADC2 latched closed, so B sat on the bus through the coarse phase
and the figure was 580 LSB off. The benches with level shifters and tap delays now hint each latch
at the state of its input with .nodeset, and the hold bench stops with an error unless VCOMP sits
on the bus before FBSW opens, B on VREF before SADC1 opens, and B on the bus at the reading.

## Numerical resolution of the hold bench

The first hold bench held five levels on five columns through a whole conversion, and its held
levels moved by a few tenths of a millivolt with the simulator's settings, which is of the order
of the 0.5 LSB row. Runs at tt without mismatch, on the circuit of commit 0b9be3c:

| Settings | Levels 0, 7, 16, 24, 31 held (V) | Spread (LSB) |
|---|---|---|
| 100 Gohm leak, default charge tolerance, 2 ns step limit | 1.51206 1.29364 1.01224 0.76275 0.54383 | 0.71 |
| .ic, no leak, default charge tolerance, 2 ns step limit | 1.51264 1.29382 1.01165 0.76247 0.54383 | 1.01 |
| .ic, no leak, 1e-13 C, 2 ns step limit | 1.5125 1.2938 1.0117 0.76243 0.54383 | 0.95 |
| .ic, no leak, default charge tolerance, 0.2 ns step limit | 1.51265 1.29411 1.01166 0.76252 0.54395 | 1.23 |

That bench also put the column-to-column mismatch of FBSW, its dummy and CH into a row that
removes only a column's common offset. A second form held all five levels on one column in five
short runs of one ngspice run; its table (working tree on top of commit 0301c3d) moved by 0.005
LSB at most, but at the corners with mismatch 17 of its 64 runs gave no operating point
(clean-clone CI run of commit 1dfd932).

The bench now holds all five levels on one column in a single transient of five segments, so
they share one mismatch draw. Each segment is 16 cycles: the bus steps from the level above to
the level, FBSW opens on the next edge, the bus jumps to level 31 and slews to fine level 0, and
SADC1 and SADC2 swap as in a conversion. The jump matters, because a slew from the level below
gave each level its own recovery of the bus and moved the fine level 0 at the read by 0.13 LSB
from level to level (earlier form). The phases are periodic PWL sources at the logic rail through
the real level shifters and tap delays, and the tap bits are PWL waves built in the control
section. The ideal levels are taps of the string between the voltages at its VRT and VRB pins,
because the conversion is ratiometric and the string's 228 uA drops about 1.1 mV in the
reference's 5 ohm at each pin. Before each reading the bench checks, within 10 mV, that VCOMP
sits on the bus before FBSW opens, B on VREF before SADC1 opens and B on the bus at the reading:
a switch in the wrong state leaves tens of mV, while at ss_hot VCOMP still trails the bus by about
2 mV where FBSW opens, which 9 of 16 samples failed with a 2 mV check.

Without a leak, 5 of 16 mismatch samples at tt found the string's nodes singular at the
operating point. With 1 Tohm on every node all 16 ran, and the nominal spread at tt moved from
0.532 to 0.527 LSB.

Each setting tightened tenfold on its own, at tt without mismatch, on the extracted slice
(`make hold-resolution`, working tree on top of commit fd0a440):

| Settings | Errors at levels 0, 7, 16, 24, 31 (LSB) | Spread (LSB) |
|---|---|---|
| reltol 1e-4, charge tolerance 1e-14 C, 0.2 ns step limit (the bench) | 50.237 50.281 50.014 49.911 49.754 | 0.527 |
| reltol 1e-5 | 50.242 50.295 50.027 49.926 49.768 | 0.527 |
| charge tolerance 1e-15 C | 50.237 50.294 50.024 49.922 49.762 | 0.532 |
| 0.02 ns step limit | 50.238 50.284 50.015 49.915 49.758 | 0.526 |

The spread moves by 0.005 LSB at most, inside the 0.1 LSB that we allow the bench. The common
50 LSB is the fine-phase offset, which every level shares. A run at tt took about 2.6 minutes
of wall time beside five other runs on eight cores. The levels fall by about 0.016 LSB a level
from 7 to 31, which is most of the 0.53 LSB, and it is open (hold_spread in signoff/pending).

## One analysis per run with d_cosim

The first conversion bench found the gate voltage of the pixel for each input by Newton steps on
the operating point, with `alter` between them. The second analysis stopped with "This VVP
simulation has already run and can not be reused": the Icarus image inside d_cosim runs once per
ngspice run. The bench therefore runs a single transient. The pixel's gate is set by a replica
follower in the bench, servoed so that its output equals the wanted input, and the real
follower's gate gets the replica's gate voltage through its own 2 kohm drive. The real column
still answers the sampler's kick on its own, and the input that counts is read from the column
line at the sampling instant.

## Run time

The first whole conversion (four conversions, 10.4 us) had not finished after 30 minutes of CPU.
A short run of 40 cycles showed about 34 time points in an idle cycle and 155 in a ramp cycle,
where a tap bit's level shifter and then its tap delay and the tree switch, each at 10 to 30 ps
steps. With 484 MOS devices a time point cost about 22 ms. The logic interface was half of the
devices, so the level shifter went from 12 to 8 devices and the tap delay took over the level
shift of the tap bits (10 devices in place of 22 a bit). The top level now has 376 MOS devices
and four conversions take 15.5 minutes of CPU at tt (run of the conversion bench, tt, `signoff
sim signoff/adc.toml conversion --corner tt`). That is still three times the 5 minutes we aim
at. Relaxing the charge tolerance to 1e-13 C removed 40 % of the time points. It left the four
codes and sampled inputs of the conversion bench unchanged (9.3 minutes of CPU at tt), but it
moved the held levels of the hold bench by up to 0.04 LSB. The conversion bench uses it and the
hold bench does not. The conversion bench still misses the 5 minute aim by nearly a factor of
two, because the tap trees (197 devices) and the slice remain and every ramp cycle still has two
digital events.

With the faster ramp buffer, the 50 pF VREF decoupling and the 4 um FBSW, the same four
conversions take 10.1 minutes of CPU at tt (603 s user time of `signoff sim signoff/adc.toml
conversion --corner tt` at commit 0b9be3c), and the circuit draws 3.08 mW. The bench still
misses the 5 minute aim by a factor of two. What is left to try is fewer digital events per
ramp cycle (the tap bits' level shift and delay) and a lighter pixel servo; neither was run.
