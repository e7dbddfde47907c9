# Redundancy budget in total

The fine window spans fine levels 0 to 63, twice a coarse segment, so a coarse decision may be
wrong by up to 16 LSB either way and the code still comes out right. The plan splits those 16 LSB
into lines (architecture, section Budgets). Two of the design's own figures are over their share:

| Line of the coarse decision error | Plan (LSB) | Measured, worst corner (LSB) | Source |
|---|---|---|---|
| Comparator offset after auto-zero plus delay, with mismatch (the specification's row) | 8 (design aim 5) | 8.34 at ss_hot, 5.73 at ss_cold | decision_error on the ramp generator's own bus, 3 sigma of 16 samples, CI run of commit c983ba9 |
| Bus not settled at the SYNC edge, and bus movement before FBSW opens | 1.5 | not measured on its own | |
| Kickback and hysteresis of the comparator | 1 | not measured on its own | |
| Fine latency | 1 | not measured on its own | |
| Fine-window shift, 3 sigma of mismatch | 3 | 3.74 at ss_hot, 3.45 at ss_cold | fine_window_shift, 16 samples, CI run of commit a5f247c |
| Margin | 1.5 | 0.42 left at ss_hot, 3.32 at ss_cold | the lines above |

The CI run of commit 674d410, whose tap trees have dummies and therefore other mismatch draws of
the same buffers, gives the fine-window shift −3.008 LSB at ff_hot and at most 2.89 LSB elsewhere;
the budget above keeps the larger figures of commit a5f247c.

The comparator's line is the specification's row, which misses by 0.34 LSB at ss_hot on the
generator's own bus (design note on the comparator). That overage and the fine-window shift's,
0.74 LSB at ss_hot, move into the margin line, which keeps 0.42 LSB. The sum of the lines is then
15.58 LSB at ss_hot and 12.68 LSB at ss_cold, within the 16 LSB of the window. The three lines that are not measured on their own are
taken at their plan values.

## Whole-circuit run at ss_cold

`make redundancy` runs the conversion bench at ss_cold with 16 mismatch samples of the whole
circuit (sampler, comparator, buffers, string, level shifters and tap delays all drawn at once by
signoff's default seed), on the extracted slice. After the mid-scale conversion it converts three
inputs just below the middle boundary's coarse decision (x = 380.3, 381.8 and 383.3 at the
bench's reference; the pixel model's mismatch moves the sampled input by a few LSB), where a late
coarse trip leaves D1 one step low and pushes the fine trip towards level 63. These runs were made
on the working tree on top of commit bdf0f15, before the tap trees had the dummies of the design
note on the fine trip at the carries; the dummies change neither buffer nor the comparator.

`make redundancy` (D1 and D2 of the three boundary inputs, boundary error after the mid-scale
conversion's offset):

| Sample | x of the three inputs (LSB) | Codes | D1 | D2 | boundary error (LSB) |
|---|---|---|---|---|---|
| nominal | 380.26, 381.76, 383.26 | 385, 386, 388 | 12, 12, 12 | 17, 18, 20 | -0.311 |
| 1 | 379.72, 381.22, 382.72 | 384, 385, 387 | 11, 11, 12 | 48, 49, 19 | -0.389 |
| 2 | 380.06, 381.56, 383.06 | 385, 386, 388 | 11, 12, 12 | 49, 18, 20 | -0.323 |
| 3 | 377.51, 379.01, 380.51 | 382, 383, 385 | 11, 11, 11 | 46, 47, 49 | +0.175 |
| 4 | 380.88, 382.38, 383.88 | 386, 387, 389 | 12, 12, 12 | 18, 19, 21 | -0.314 |
| 5 | 378.61, 380.11, 381.61 | 385, 386, 387 | 11, 11, 12 | 49, 50, 19 | -0.311 |
| 6 | 384.61, 386.11, 387.61 | 389, 390, 392 | 12, 12, 12 | 21, 22, 24 | -0.307 |
| 7 | 377.81, 379.31, 380.81 | 384, 385, 386 | 11, 11, 12 | 48, 49, 18 | -0.327 |
| 8 | 376.88, 378.38, 379.88 | 380, 382, 383 | 11, 11, 11 | 44, 46, 47 | -0.094 |
| 9 | 382.23, 383.73, 385.23 | 388, 389, 391 | 12, 12, 12 | 20, 21, 23 | -0.345 |
| 10 | 383.23, 384.73, 386.23 | 388, 390, 391 | 12, 12, 12 | 20, 22, 23 | -0.331 |
| 11 | 374.21, 375.71, 377.21 | 380, 382, 383 | 11, 11, 11 | 44, 46, 47 | +0.071 |
| 12 | 382.43, 383.93, 385.43 | 386, 388, 389 | 12, 12, 12 | 18, 20, 21 | -0.287 |
| 13 | 385.54, 387.04, 388.55 | 390, 392, 393 | 12, 12, 12 | 22, 24, 25 | -0.288 |
| 14 | 377.18, 378.67, 380.17 | 383, 384, 386 | 11, 11, 12 | 47, 48, 18 | -0.293 |
| 15 | 380.26, 381.76, 383.26 | 385, 386, 388 | 11, 12, 12 | 49, 18, 20 | -0.346 |
| 16 | 386.01, 387.51, 389.01 | 391, 392, 394 | 12, 12, 12 | 23, 24, 26 | -0.329 |

Every sample converted. The largest D2 was 50, 13 levels from the end of the window, and the
smallest 17; in 9 of the 17 runs the coarse decision of at least one input came one step late
(D1 = 11), as intended. The worst boundary error of any sample is 0.39 LSB.

The mismatch samples are the whole circuit's own draws. ngspice draws each device's mismatch in
the order of the netlist, so the samples of the comparator and loop benches, whose decks hold other
devices, cannot be replayed here, and this run does not pick out the comparator's or the buffers'
worst samples. What it shows is that across 16 draws of every device at once the coarse decision
stayed well inside the window, and every boundary conversion came out within 0.39 LSB
of its input after the mid-scale offset.
