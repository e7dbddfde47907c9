# Comparator

The comparator is a PMOS pair on GI and GR with an NMOS mirror load, followed by an NMOS common-source stage and a thick-oxide inverter on VDDL. In auto-zero each gate is tied to its own drain, so CS and CR store the first stage's offset, and GI sits on the mirror's output side. What is left after auto-zero is the second stage's offset divided by the first-stage gain (about 30), the mismatch of CS against CR, and the time that the comparator and the bus need to follow a coarse step.

| Port | Use |
|---|---|
| gi, gr | inputs, the top plates of CS and CR |
| az, az_b | auto-zero switches and their dummies, on VDDA levels |
| nbias | IBIAS, 10 uA into the chip's bias diode |
| out1, out2 | first and second stage outputs, probed by the testbenches |
| cmp | decision on VDDL, low when GR has fallen below GI |
| vdda, vddl, vss | supplies |

## Sizes

| Device | Size | Current | Why |
|---|---|---|---|
| xmp1, xmp2 | 24u/0.4u, 4 fingers, wells on VDDA | 30 uA each | gm for noise and for the sampler's SFDR, with the gate area of a 16u/0.75u pair |
| xmn3, xmn4 | 2u/0.45u, 4 fingers | 30 uA | minimum length and narrow fingers keep out1 light enough to recover within a coarse step |
| xmpt | 30u/1u, 12 fingers | 60 uA | twelve copies of the bias diode, for the first stage's recovery into its drawn load |
| xmn5 | 1.1u/0.45u, 2 fingers | 15 uA | width trimmed for a static offset within 0.25 mV of zero at every corner |
| xmp5 | 7.5u/1u, 2 fingers | 15 uA | three copies of the bias diode, in two fingers so that out2 stays on the middle strip |
| xmn6, xmp6 | 2u/0.45u and 1u/0.4u | | NMOS-heavy, so CMP falls quickly on a trip |

The comparator draws 80 uA from VDDA by its copies of the bias diode, which is 264 uW at 3.3 V and 297 uW with IBIAS, against the 0.25 mW that the plan gives the comparator and its bias. The static current drawn in auto-zero at tt is 84 uA, or 311 uW with IBIAS (plain ngspice deck of the comparator alone, schematic). The earlier sizes drew 60 uA by the same count (231 uW with IBIAS, 242 uW measured), so the comparator is now about 50 uW over the plan's line by the count of copies and about 60 uW as measured. The plan's total of 2.55 mW grows to about 2.6 mW, against the specification's 5 mW.

The pair's wells are on VDDA. At coarse level 31 (x near 992) the gates sit 0.53 V below their auto-zero level while out1 returns to it, so each pair device has only its threshold voltage between gate and drain. With the wells on the tail, the earlier 16u/0.75u pair was at the edge of saturation at ff_hot (0.27 V of drain-source voltage against a saturation voltage of 0.24 V), and a shorter pair fell into triode there. The body effect lifts the tail by about 0.6 V at level 31 and by little at level 0, where the tail source has the least headroom. With the narrower mirror at 30 uA the auto-zero level is about 0.1 V higher than before, 0.85 V at ff_hot, 0.92 V at tt, 0.99 V at ss_cold and 1.01 V at ss_hot. At level 0 and ss_cold (gates 0.44 V above it) the tail source keeps 0.28 V above its saturation voltage (0.36 V with the earlier sizes), and at level 31 and ff_hot (0.53 V below it) the pair keeps 0.55 V (0.57 V). These are operating points of the comparator alone on its schematic.

The pair and the mirror use four fingers each, so that they can be drawn in the layout's groups of eight. xmn5 has fingers about as narrow as the mirror's (0.55 um against 0.5 um), because the model's narrow-width terms follow the finger width (one to two fingers on a 0.6 um mirror moved the static trip by 0.9 mV at tt). Its static offset after an ideal auto-zero, with the gates at the auto-zero level, is −0.09 mV at tt, +0.07 mV at ss_cold, +0.12 mV at ss_hot and −0.22 mV at ff_hot, and at ss_cold and ff_hot it moves by at most 0.04 mV with the gates 0.45 V above or below that level. Each 0.1 um of xmn5 moves it by about 0.7 mV, which is 0.7 LSB of decision error, so xmn5 must be trimmed again whenever a current or the mirror changes.

## Results

Decision error on the extracted slice, 3 sigma of 16 mismatch samples about the mean, worst of coarse levels 0, 15 and 31 in each sample:

| Corner | decision_error (LSB) | Mean | Sigma | Sigma at level 0 | at level 15 | at level 31 | fine_untrip | fine_gain_error (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.77 | 4.22 | 0.85 | 0.60 | 0.74 | 0.92 | 1 | −0.050 to −0.043 |
| ss_cold | 6.86 | 4.55 | 0.77 | 0.54 | 0.67 | 0.86 | 1 | 0.027 to 0.033 |
| ss_hot | 8.00 (7.995) | 5.88 | 0.71 | 0.54 | 0.67 | 0.86 | 1 | 0.031 to 0.036 |
| ff_hot | 7.07 | 4.21 | 0.95 | 0.68 | 0.82 | 0.97 | 1 | −0.140 to −0.126 |

These come from `signoff sim CONFIG comparator --corner C -j 2` (16 samples), one corner a run, where CONFIG is a scratch copy of signoff/adc.toml that reads the slice from a GDS built by a copy of layout/slice.tcl with these sizes, working tree on top of commit 85f247a. The GDS is the one that `make layout` now writes. The row is met at every corner, at ss_hot with no margin to speak of, and the design's aim of 5 LSB is not reached anywhere (see below). The earlier sizes gave 8.68 LSB at ss_hot with the same command on their own layout (a run made before this change and not repeated). Without mismatch (`--samples 0 -j 1`) ss_hot gives 5.70 LSB (5.63, 5.70 and 5.53 at levels 0, 15 and 31), against 6.70 LSB for the earlier sizes.

Noise after auto-zero, an estimate from .noise on the schematic (`signoff sim CONFIG noise --corner C`, with the deck's include pointed at this comparator), is 197.9 uV at tt, 194.0 uV at ss_cold, 223.2 uV at ss_hot and 207.5 uV at ff_hot (188.1, 186.4, 205.5 and 196.4 uV with the earlier sizes). The rise comes with the narrower mirror at a higher current (the noise was not split by device). The sampler testbench at tt on the extracted slice gives an SFDR of 79.6 dB (`signoff sim CONFIG sampler --corner tt`), against 79.9 dB for the earlier sizes on their own layout with the same command.

The gate capacitance seen at GR with GI held, from an AC run of the comparator alone at its trip point (schematic), is 23.0 to 23.4 fF over the corners, against 22.3 to 22.8 fF for the earlier sizes. The 0.6 fF more on VCOMP is about 0.02 LSB of fine gain. The slice's fine_gain row, extracted, reads −0.041 LSB at tt, +0.035 at ss_cold and −0.134 at ff_hot (Column slice layout note, section Fine gain after extraction).

The schematic figures of the earlier sizes, before the layout, were 4.48, 4.40, 4.95 and 4.82 LSB at tt, ss_cold, ss_hot and ff_hot (schematic of commit 003e9f9 with wire estimates, working tree on top of commit 0f1301e). They are not comparable with the table above, because the schematic held none of the drawn wiring.

## Where the decision error comes from

Most of the decision error is the bus. The testbench drives the bus through 450 Ω into 5 pF and CH, which settles a coarse step to 0.5 LSB in about 16 ns, close to the limit of the ramp settling row. With a 45 Ω drive instead, a run kept out of the testbench, the decision error without mismatch at ss_hot falls from 2.77 to 1.03 LSB. The comparator needs about 5 ns from the input crossing to a low CMP, so it decides on the bus as it was about 5 ns before the SYNC edge, and every nanosecond of delay costs the bus's settling over that nanosecond. A 0.6 um mirror, which halves the offset from xmn4 and the flicker noise, cost 0.9 LSB at ss_hot for this reason.

On the extracted slice the bus is still the larger share. With this comparator at ss_hot without mismatch, a diagnostic copy of the testbench gives 2.78 LSB with a 45 Ω bus and 4.63 LSB with VREF on 1 Ω instead of 100 Ω, against 5.70 LSB as the testbench stands. The VREF stand-in kicks P, and with it GI, on every step of the bus, while GR follows the bus through CR. Both stand-ins stay as they are. What the comparator can change is its delay, and at ss_hot each nanosecond is worth about 0.4 LSB, because the bus's slowest remaining component decays with about 6.6 ns.

After a coarse step out1 starts 0.8 to 0.9 V above the second stage's threshold, where the previous level left it, and comes back at the rate set by its own load against the first stage's output conductance. The recovery therefore follows the first stage's current and out1's capacitance, and not the pair's gm. The second stage then has to take out2 from near ground to about 0.8 V, the thick-oxide inverter's threshold on VDDL.

The sigma at level 15 (0.56 to 0.72 LSB on the schematic of the earlier sizes) is mostly the second stage. A threshold shift of one sigma on each device, applied to the comparator alone after an ideal auto-zero at ss_hot, moves the trip by 0.31 mV for xmn5 and 0.25 mV for xmn4, and by 0.41 mV for all devices together. At levels 0 and 31 the sigma is 0.1 to 0.2 LSB larger. There VIN lies 0.45 to 0.53 V from VREF, and a mismatch of CS against CR scales that difference.

## Load of the drawn slice

The extracted slice of the present layout puts 11.0 fF of wiring on out1, 6.9 fF on out2, 25.2 fF on the tail and 22.1 fF on out3 (Column slice layout note, section Comparator loads). Removing wiring capacitors from the extracted netlist of the present comparator at ss_hot without mismatch (diagnostic runs of the testbench's deck, kept out of the project) lowers the decision error from 5.70 LSB to 4.90 LSB without out1's and to 5.08 LSB without out2's, so each fF on out1 or out2 costs about 0.09 LSB at ss_hot. On the earlier sizes the same test gave 1.5 LSB for out1's 11.3 fF, 0.37 LSB for out3's 22 fF and 0.12 LSB for the tail's 21 fF.

The same diagnostic on the earlier sizes ranked the candidate changes before any of them was drawn. Each was a change of the extracted netlist at ss_hot without mismatch, with xmn5 scaled to hold the mirror's current density, and read at level 15:

| Change from the earlier sizes | Level 15 (LSB) |
|---|---|
| none | 6.70 |
| xmn5 kept at 1.45u, tail at 60 uA | 7.82 |
| tail at 60 uA | 5.95 |
| second stage at 15 uA | 6.70 |
| pair 16u/0.4u | 6.70 |
| mirror 2u | 6.45 |
| tail at 60 uA and mirror 2u | 5.57 |
| tail at 60 uA, mirror 2u and second stage at 15 uA | 5.08 |
| inverter NMOS at 1u, tail at 60 uA | 6.20 |
| inverter NMOS at 3u, tail at 60 uA | 5.95 |

The second row shows how much the static offset weighs when xmn5 is not trimmed with the current. In every other row xmn5 was scaled with the mirror's current density but not trimmed. The row with all three changes reads 0.6 LSB lower than the drawn and trimmed version (5.70 LSB), because its static offset was +0.8 mV at ss_hot, in the direction that helps the coarse decision. The testbench resolves 0.125 LSB, so changes smaller than that read as none.

## Kickback

When FBSW opens after a coarse trip, the comparator is overdriven by up to 32 LSB, and its tail sits up to 15 mV below its level at the trip point while out3 sits 14 mV above it. The charge on GR and VCOMP is then frozen, so GR moves by the coupling of these two nets through xmp2 when the comparator returns to its trip point in the fine phase. With about 12 fF to the tail and 5 fF to out3 against the 0.58 pF of CR in series with CH, that is about 0.2 LSB, and it depends on where VIN lies in the coarse bin. This is an estimate from operating points, not a measurement. The un-trip at the fine start held in every sample at every corner.

## Design failures

**The earlier sizes missed the decision error on the extracted slice.** They gave 8.68 LSB at ss_hot over 16 samples and 6.70 LSB without mismatch, against 4.95 LSB on their schematic, because out1 and out2 carried the drawn wiring above. The tail current went from 45 to 60 uA, the mirror from 3u to 2u, the second stage from 10 to 15 uA, and xmn5 was trimmed again to 1.1u. The row is now met at every corner, 7.995 LSB at ss_hot.

**The aim of 6.5 LSB at ss_hot was not reached.** The attempts after the present sizes, each drawn, extracted, trimmed for zero static offset and run at ss_hot without mismatch (`signoff sim CONFIG comparator --corner ss_hot --samples 0 -j 1`, working tree on top of commit 85f247a), were these:

| Attempt | Current from VDDA (uA) | ss_hot, no mismatch (LSB) |
|---|---|---|
| Present sizes: tail 60 uA, mirror 2u, second stage 15 uA | 80 | 5.70 |
| Second stage back at 10 uA | 75 | 5.95 |
| Tail at 55 uA | 75 | 6.00 |
| Tail at 55 uA, second stage at 20 uA | 80 | 5.88 |
| Second stage at 20 uA | 85 | 5.57 |
| Mirror 1.5u | 80 | 5.70 |

With the present sigma of 0.71 LSB the aim needs a mean near 4.4 LSB, about 1.3 LSB below the best of these. The second stage at 20 uA gains 0.13 LSB for 16 uW more, so it was not taken. The mirror at 1.5u did not pass LVS as drawn, because its 0.375 um fingers came out of the generator at 0.38 um, so its figure is from a layout 1% wider than its schematic. It gained nothing, while it raises the auto-zero level and so cuts the tail's headroom at level 0. A small diode-connected NMOS on out1, which lowers the first stage's gain and so its output time constant, was tried in the extracted netlist only (0.3u/0.45u and 0.3u/1u, xmn5 trimmed again): it gave 5.53 and 5.45 LSB, but its trim left +0.64 and +0.27 mV of static offset at ss_hot, which alone is worth about that much, so it was not drawn. Within the power budget the aim depends on the bus more than on the comparator, since the 45 Ω diagnostic above removes about 3 LSB. The testbench's stand-in for the ramp stays as it is, so the figure to watch is the real ramp generator's settling in the conversion testbench.

**A gain trim on GI fixed the boundary row in the wrong block.** In the clean-clone CI run of commit 1dfd932 the top boundary converted 1.41 LSB above the mid-scale conversion at tt and 2.03 LSB at ss_hot, against the ±1 LSB row, while the comparator bench, whose ramp is an ideal source, gave nearly the same decision error at levels 0, 15 and 31 (3.96, 4.09 and 4.10 LSB at tt without mismatch). Copies of the conversion bench at tt with 3 fF added on GI or on GR moved the error by −1.53 and +1.31 LSB, so a capacitor on GI can set the ratio of the CS and CR paths (working tree on top of commit fd0a440). We drew the smallest cmim that the deck allows (1.14 um × 1.15 um, 1.3 um2) beside xmaz1 with GI on its bottom plate, about 3.3 fF on GI after extraction, and the conversion bench then gave −0.21 LSB at tt, −0.32 at ss_cold, −0.36 at ss_hot and −0.78 at ff_hot (commit 6e57feb). But the comparator bench over 16 samples at ss_hot went from 7.995 to 9.03 LSB against the 8 LSB row: level 0 rose by about 1.5 LSB and level 31 fell, because the trim unbalances a pair of paths that were balanced. The trim was reverted.

The error lies in the ramp generator's reference, not in the slice. The halved string draws 228 uA through the 5 ohm that the benches give the chip's reference buffer at each pin, so VRT sits 1.14 mV low and VRB 1.14 mV high at tt (operating point of the conversion bench), and the span is 0.22 % short. Over the 465 LSB between the mid-scale and the top conversions that is 1.0 LSB. Against ideal codes taken between the voltages at the VRT and VRB pins, as the hold bench takes its ideal levels, the same run gives 0.41, 0.20 and 0.25 LSB at the three top conversions (tt, the run of the CI's commit without the trim, working tree on top of commit fd0a440). The row is judged against the input as the bench applies it, so it stays open in signoff/pending; what would close it is a string current back near 100 uA or a reference of lower impedance, and neither was run.

**The decision error at level 31 failed at ff_hot.** The earlier comparator gave 3.2 LSB without mismatch at level 15, but 8.1 LSB over 16 samples, set by level 31, because the pair was almost out of saturation with its gates 0.53 V below out1. The wells now sit on VDDA (see Sizes).

**A leak on every node moved the fine gain.** The testbench used rshunt = 100 Gohm to give the operating point a DC path, and it acted in the transient as well. Without mismatch at tt, γ reads 0.96749 without the leak and 0.96977 with it (0.075 LSB of fine gain), while the decision error moves by 0.003 LSB. The one floating node at time zero is FBSW's bootstrapped gate, which is now held by .ic for the operating point alone. No sample at any corner fell back to a transient operating point.

**The noise row failed at ss_hot** (260.5 uV). Split by device, the weighted noise of the earlier comparator came from the mirror (191 uV, thermal and flicker) ahead of the pair (143 uV). The wider, shorter pair raises gm at the same current and gate area.

**A change of finger count moved the static offset.** See Sizes. xmn5 was trimmed again on the final finger counts, and the layout must keep them.

## Testbench

The comparator testbench bisects VIN at coarse levels 0, 15 and 31 in one run, so that all three see one mismatch draw, with eight runs on a 32 LSB bracket (0.125 LSB). It prints each level's figure and the worst of them, by magnitude, as decision_error_lsb, then converts once in the middle of a level-15 bin for fine_untrip, γ and the slice power. A run takes about 34 s of CPU, against about 19 s with level 15 alone.
