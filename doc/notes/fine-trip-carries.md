# Fine trip at the Gray carries

Review row C5 of the first landing: after each fine step the bus glitched by several mV, most at
j = 32 where Gray bit 5 changes, and at tt CMP fell on the glitch of the level before the trip.
This note shows the fine trip next to the carries of the high Gray bits at ss_cold and ss_hot,
with the level before the trip just short of it, and with the carry level just past it.

## How it was run

`make carries` runs the conversion bench six times without mismatch on the extracted slice, each
run the mid-scale conversion and three inputs set with `--at x1=.. --at x2=.. --at x3=..` so that
the comparator's input difference crosses its threshold next to fine level 16 (carry of bit 4),
32 (bit 5) or 48 (bit 4), or next to plain levels (36, 40, 44) for the comparator's own
threshold. `measure/boundary.py --table` prints, for each conversion, the level just short of the
trip, how far short it was, and the edge that SYNC took against the first edge after the crossing.
The runs of the first table are of the working tree on top of commit bdf0f15, before the
string had the dummies described below; `make carries` now runs the same inputs on the string
with them, and its crossings then fall elsewhere, because the column's offset moved.

The comparator's input difference V(GR) − V(GI), less its auto-zeroed value, is written at each
fine sampling edge (0.1 ns after it). A trip at an edge means that the comparator had resolved the
sample there. Each level's threshold is therefore bracketed by the samples that did and did not
trip at that level; the table gives the samples at the level in question, in mV.

| Corner | Level | Samples not taken (mV) | Samples taken (mV) | Threshold at that level (mV) |
|---|---|---|---|---|
| ss_cold | plain 36, 40, 44 | −0.327, −0.351, −0.379 | −0.423 | −0.42 to −0.38 |
| ss_cold | 32 (bit 5) | −0.483, −0.551 | −0.781, −0.992 | −0.78 to −0.55 |
| ss_cold | 48 (bit 4) | −0.076, −0.222, −0.340, −0.569 | −0.821 | −0.82 to −0.57 |
| ss_hot | plain 17, 18, 33, 34, 37, 38 | +0.307 to +0.542 | −0.381 to −0.839 | −0.38 to +0.31 |
| ss_hot | 16 (bit 4) | −0.041 | | |
| ss_hot | 32 (bit 5) | −0.135, −1.100 | | below −1.10 |
| ss_hot | 24 (bit 3), CI inputs | −0.600 | | below −0.60 |

The ss_hot row for level 24 is the CI bench's own conversion at x = 992.45 (`signoff sim
signoff/adc.toml conversion --corner ss_hot --samples 0`), the one that puts 2.03 LSB into
boundary_error at ss_hot.

No trip was taken early. With the level before a carry 0.01 to 0.13 LSB short of the threshold
(level 31 at ss_hot, −0.014 mV; level 16 at ss_hot, −0.041 mV; level 47 at ss_cold, +0.124 mV),
the comparator waited for the next level each time. The early fall of CMP that the review found at
tt did not appear at ss_cold or ss_hot.

Trips at the carries are late instead. At a carry of bit 4 or 5 the comparator needs 0.15 to
0.4 mV more overdrive at ss_cold than at a plain level, and at ss_hot at least 0.7 mV more at the
carry of bit 5 (level 32 at 1.1 mV past zero, about 1.2 LSB, was not taken). A late trip moves that
code's lower transition up, so those codes are narrower: at ss_hot the code with D2 = 32 is at most
about 0.2 LSB wide, a DNL near −0.8 LSB at one code of each coarse segment, and at ss_cold the codes
with D2 = 32 and 48 lose 0.15 to 0.4 LSB. The boundary measure reads such a trip as one LSB,
because it takes one threshold for the whole run.

## Where it comes from

A copy of the ss_hot run with the level 32 input (x = 521.27) saved the tap tree's output, the bus,
VCOMP, the comparator's gates and outputs (ngspice with the run's own deck and a `write` of those
nodes). In the cycle of level 32 the select line of bit 5 rises 3 to 4 ns after the edge, and the
tap tree's output dips by 3.3 mV and then kicks 10 mV above the new level, from which it decays with
a time constant of about 3.5 ns. The bus follows to 8.5 mV above its level 8 ns after the edge, and
the comparator's input difference swings to +5.3 mV, the wrong side of the trip, crosses zero
only about 16 ns after the edge, and is −1.09 mV at the next edge, still falling to its settled
−1.21 mV. The comparator had a few ns of overdrive before the edge, which at ss_hot is too little.
The steps before and after it (levels 31 and 33, changes of bit 0) leave the comparator's input
within 0.3 mV of its settled value 10 ns after their edges, so the kick belongs to the carry.

## Attempts and the fix

The node that kicks is the child node of the root switch that the carry turns on. A second copy
of the run saved the tree's inner nodes: while the select line of bit 5 rises, and before that
switch conducts, its gate pulls its child node (the subtree that is about to be connected) up by
59 mV, and the falling line pulls the other child down by 64 mV. When the switch conducts, that
charge lands on the tree's output and drains through the five switches below it with the
3.5 ns time constant above. The fine-tree node beside the string (the level 32 tap) moves by less
than 0.3 mV, so the string itself is not what kicks.

Each attempt is a conversion bench at ss_hot with the inputs of the level 32 row above (x1, x2, x3 =
506.49, 522.32, 521.32), and the ramp and loop benches at the four corners without mismatch, on the
extracted slice, each in a working tree on top of commit bdf0f15 with the string regenerated. It
holds when level 32 is taken at about 1 mV past zero with the other trips of the run agreeing, and
it must keep ramp_stability at or above 60 degrees.

| Attempt | Level 32 past zero, taken? | Trips agree | ramp_stability at ff_hot (deg) | vcomp_level_spread at ss_hot (LSB) |
|---|---|---|---|---|
| before (half-resistance string of commit a5f247c) | −1.100 mV, no | no | 60.7 | 1.03 |
| 1. Fine-tree root as a transmission gate: an hv pmos 6u/0.4u beside each root nmos, on the other select line | −1.065 mV, no | no | not run | not run |
| 2. Both trees' roots as transmission gates | −0.664 mV, no | no | not run | not run |
| 3. 100 fF of cmim on each child node of the fine-tree root | −0.537 mV, no | yes | 60.7 | 1.01 |
| 4. Root switches of both trees 2 um wide in place of 6 um | −1.265 mV, yes | yes | 59.3 | 0.98 |
| 5. Switches of bits 3, 4 and 5 all 2 um wide | −1.175 mV, yes | yes | 58.1 | 1.72 |
| 6. A half-width dummy (source and drain on the child node, gate on the other select line) at each switch of bits 4 and 5 in both trees | −0.737 mV, yes | yes | 60.8 | 0.74 |
| 7. The same dummies at bit 3 as well, in both trees | not run | | 60.06 | 0.76 |
| 8. The dummies of attempt 6, and those of bit 3 in the fine tree alone | not run | | 60.8 | 0.74 |

The pmos of attempts 1 and 2 turns on and off at other gate voltages than the nmos beside it, so its
charge arrives at another moment and does not cancel the kick. Narrow roots cut the kick but add
resistance in front of the ramp buffer's input, which costs its phase margin (attempts 4 and 5). The
dummy of attempt 6 is the standard cure for charge injection: its gate moves the other way on the
same node with the same overlap, and its channel, which spans the child node alone, gives back the
charge that the switch's channel takes from that side. It also mends the coarse tree's root carry
(level 16 of the coarse ramp, the outlier of the VCOMP level spread in the design note on the ramp
string): the VCOMP spread falls from 0.23, 0.27, 1.03 and 0.33 LSB to 0.077, 0.205, 0.74 and 0.157
LSB at tt, ss_cold, ss_hot and ff_hot. ramp_settling moves from 21.7 to 21.8 ns at ss_hot.

Attempt 6 left the carry of bit 3 late at ss_hot: the CI bench's own inputs still put the
conversion at x = 992.45 on fine level 24, which at −0.572 mV was not taken (boundary_error
1.799 LSB). Attempt 7 took it at −0.548 mV (0.858 LSB) but left the ramp buffer 0.06 degrees above
its stability row at ff_hot, because the loop bench holds coarse level 16, whose path runs through
the coarse tree's bit 3 nodes. The string now carries attempt 8 (cells/ramp_string.py, DUMMY_BITS
and FINE_DUMMY_BITS): the loop bench's phase margin is that of attempt 6, and the fine tree has the
dummies of attempt 7.

## With the dummies

Conversion benches without mismatch on the extracted slice, working trees on top of commit bdf0f15
with the string of attempt 6 or 8 (the fine tree of attempt 8 differs from attempt 6 at bit 3
alone):

| Corner, string | Inputs | Level samples (mV) | Trips agree | boundary_error (LSB) |
|---|---|---|---|---|
| ss_hot, attempt 6 | level 16 and 32 rows above | level 32 taken at −0.737; level 16 not taken at +0.291, level 17 taken at −0.594 | yes | 0.264 |
| ss_hot, attempt 6 | CI bench (527.46, 980.45, 992.45, 1004.45) | level 24 not taken at −0.572 | no | 1.799 |
| ss_hot, attempt 8 | CI bench | level 24 taken at −0.548 | yes | 0.858 |
| ss_cold, attempt 6 | 523.52, 507.37, 507.15 | level 32 not taken at −0.382, level 48 not taken at −0.370 and taken at −0.582 | yes | 0.107 |
| ss_cold, attempt 8 | the same | level 32 not taken at −0.387, level 48 not taken at −0.370 and taken at −0.592 | yes | 0.112 |

No trip at a carry disagrees with the run's common threshold any more in these runs. The carries
of bits 0 to 2 have no dummy; their switches are 2 to 4 um wide and no late trip was seen at them,
but not every carry of those bits was placed next to a trip. The model of the next issue carries
what remains.

## What the runs also found

The loop bench measures the ramp buffer's phase margin with coarse level 16 selected. A copy of it
with fine level 32 selected (the fine tree in front of the buffer, `signoff sim` of that copy at
ff_hot with `--samples 0`) gives 58.2 degrees with the string of commit a5f247c, 57.6 with attempt
6 and 57.6 with attempt 8, below the 60 degrees of ramp_stability. The buffer's stability row is
therefore met on the coarse tree alone; the fine tree is listed in signoff/pending.
