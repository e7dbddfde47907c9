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

The comparator testbench runs the slice on the ramp generator's own bus and VREF (see Testbench). Without mismatch on the extracted slice, at the coarse levels where each Gray bit of the tap code changes:

| Corner | decision_error (LSB) | Level 0 | 1 | 2 | 8 | 15 | 16 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.44 | 1.72 | 2.13 | 2.10 | 2.10 | 2.44 | 1.94 | 2.02 | 2.12 |
| ss_cold | 3.26 | 2.59 | 2.96 | 2.87 | 2.82 | 3.26 | 2.59 | 2.76 | 2.82 |
| ss_hot | 6.19 | 5.26 | 6.19 | 5.93 | 5.55 | 5.87 | 5.22 | 5.10 | 5.01 |
| ff_hot | 2.08 | 1.42 | 1.69 | 1.68 | 1.75 | 2.08 | 1.58 | 1.71 | 1.77 |

These come from `signoff sim signoff/adc.toml comparator --corner C --samples 0 -j 1`, one corner a run, working tree on top of commit 99f13b8. With mismatch the row is judged as 3 sigma of 16 samples about the mean: 5.06 LSB at tt, 5.73 at ss_cold, 8.34 at ss_hot and 4.98 at ff_hot in the CI run of commit c983ba9 (at ss_hot mean 6.08 and sigma 0.75, the same as a `signoff sim` of 16 samples before it), so the row stays open at ss_hot (Design failures).

Noise after auto-zero, an estimate from .noise on the schematic (`signoff sim CONFIG noise --corner C`, with the deck's include pointed at this comparator), is 197.9 uV at tt, 194.0 uV at ss_cold, 223.2 uV at ss_hot and 207.5 uV at ff_hot (188.1, 186.4, 205.5 and 196.4 uV with the earlier sizes). The rise comes with the narrower mirror at a higher current (the noise was not split by device). The sampler testbench at tt on the extracted slice gives an SFDR of 79.6 dB (`signoff sim CONFIG sampler --corner tt`), against 79.9 dB for the earlier sizes on their own layout with the same command.

The gate capacitance seen at GR with GI held, from an AC run of the comparator alone at its trip point (schematic), is 23.0 to 23.4 fF over the corners, against 22.3 to 22.8 fF for the earlier sizes. The 0.6 fF more on VCOMP is about 0.02 LSB of fine gain. The slice's fine_gain row, extracted, reads −0.041 LSB at tt, +0.035 at ss_cold and −0.134 at ff_hot (Column slice layout note, section Fine gain after extraction).

## Where the decision error comes from

Most of the decision error is the bus. The comparator needs about 5 ns from the input crossing to a low CMP, so it decides on the bus as it was about 5 ns before the SYNC edge. A coarse step of the real generator reaches the column late and slowly. At ss_hot, with the earlier 50 kΩ tap delay, the select line of the step to level 1 crossed VDDA/2 about 4.5 ns after the clock edge (1.0 ns of routed sequencer output and δ), the tree's output started to move 0.5 ns later and decayed with about 2 ns, and the ramp buffer followed it about 3 ns behind, which is its 48 MHz crossover at that corner. 15 ns after the edge the bus was still 3.7 LSB above its level and falling by about 1.6 LSB per ns, so each nanosecond taken off the path was worth about 2 LSB there. On the same step VREF dipped by 1.9 LSB between 12 and 16 ns, because the step pulls the array's 5 pF and CH through SADC1, and GI follows VREF through MR while GR follows the bus.

The steps near the top of the string are the slowest. The tree's switches are NMOS with their gates at VDDA, and at 1.0 to 1.47 V on the source they have about a third of the gate drive they have at the bottom of the string, so the tree's output at level 1 lagged that at level 16 by about 2 ns. The coarse tree's switches of Gray bits 0 to 3 that serve levels 0 to 15 alone are now three times as wide, and the tap delay's resistor is 26 kΩ instead of 50 kΩ (design note on the level shifter and tap delay). The pair of Gray bit 4 keeps one width. With its top-half switch widened alone (attempt I below), level 16 decided 2 to 3 LSB early and the boundary error at ss_hot rose from 0.88 to 1.78 LSB, because the mid-scale conversion lies on level 16.

After a coarse step out1 starts 0.8 to 0.9 V above the second stage's threshold, where the previous level left it, and comes back at the rate set by its own load against the first stage's output conductance. The recovery therefore follows the first stage's current and out1's capacitance, and not the pair's gm. The second stage then has to take out2 from near ground to about 0.8 V, the thick-oxide inverter's threshold on VDDL.

The sigma at level 15 (0.56 to 0.72 LSB on the schematic of the earlier sizes) is mostly the second stage. A threshold shift of one sigma on each device, applied to the comparator alone after an ideal auto-zero at ss_hot, moves the trip by 0.31 mV for xmn5 and 0.25 mV for xmn4, and by 0.41 mV for all devices together. At levels 0 and 31 the sigma is 0.1 to 0.2 LSB larger. There VIN lies 0.45 to 0.53 V from VREF, and a mismatch of CS against CR scales that difference.

## Load of the drawn slice

The extracted slice of the present layout puts 11.0 fF of wiring on out1, 6.9 fF on out2, 25.2 fF on the tail and 22.1 fF on out3 (Column slice layout note, section Comparator loads). Removing wiring capacitors from the extracted netlist of the present comparator at ss_hot without mismatch (diagnostic runs of the earlier testbench's deck with its stand-in bus, kept out of the project) lowers the decision error from 5.70 LSB to 4.90 LSB without out1's and to 5.08 LSB without out2's, so each fF on out1 or out2 costs about 0.09 LSB at ss_hot. On the earlier sizes the same test gave 1.5 LSB for out1's 11.3 fF, 0.37 LSB for out3's 22 fF and 0.12 LSB for the tail's 21 fF.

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

When FBSW opens after a coarse trip, the comparator is overdriven by up to 32 LSB, and its tail sits up to 15 mV below its level at the trip point while out3 sits 14 mV above it. The charge on GR and VCOMP is then frozen, so GR moves by the coupling of these two nets through xmp2 when the comparator returns to its trip point in the fine phase. With about 12 fF to the tail and 5 fF to out3 against the 0.58 pF of CR in series with CH, that is about 0.2 LSB, and it depends on where VIN lies in the coarse bin. This is an estimate from operating points, not a measurement. The un-trip at the fine start held in every sample at every corner in the earlier testbench, which converted once after its bisections. The present testbench makes no conversion, and the un-trip is exercised by the conversion testbench's whole conversions.

## Design failures

**The stand-in bus hid most of the decision error at ss_hot.** The earlier testbench drove the bus from an ideal staircase through 450 Ω, arriving 3 ns after every edge at every corner and level, and VREF from an ideal source through 100 Ω, and it bisected levels 0, 15 and 31 alone. On it the row read 6.77, 6.86, 7.995 and 7.07 LSB (3 sigma of 16 samples at tt, ss_cold, ss_hot and ff_hot, extracted slice, working tree on top of commit 85f247a) and was met everywhere. The same circuit on the generator's own bus gave 2.93, 4.45, 10.39 and 2.32 LSB without mismatch, worst at level 1 at ss_hot (`signoff sim` of the present testbench, working tree on top of commit 70c81b2). This note had already found that the bus was most of the decision error, but the stand-in stayed, and the real generator's step was seen only through the settling row of the ramp bench.

**The row is still missed at ss_hot.** Each attempt below changed the ramp generator alone and was run at ss_hot without mismatch, from a copy of the working tree (`signoff sim signoff/adc.toml comparator --corner ss_hot --samples 0 -j 1`). A to C ran on the testbench's first version, with 0.5 ns steps and every level on the full bracket, which read 10.28 LSB where the present one reads 10.39 LSB for the same circuit.

| Attempt | ss_hot, no mismatch (LSB, worst level) | Other finding |
|---|---|---|
| none, δ resistor 50 kΩ | 10.39 (level 1) | |
| A: δ resistor 26 kΩ | 8.41 (1) | vref_recovery 0.079 LSB at ff_hot, because the ramp bench parked the bus at edge 60 and the step now started within 1.5 ns of it; a conversion holds fine level 0 there, and the bench now parks at edge 61 |
| B: VREF decoupling 100 pF | 10.02 (1) | |
| C: A and B | 8.04 (1) | ramp_stability 59.5 degrees at ff_hot, against 60 |
| D: δ resistor 13 kΩ and B | 7.30 (1) | |
| H: δ resistor 13 kΩ | 7.55 (1) | select lines up to 0.42 ns ahead of FBSW's estimated opening, skew 0.24 ns |
| F: C, every tree switch twice as wide | 7.05 (1) | |
| G: A, the coarse tree's switches that serve levels 0 to 15 alone twice as wide, Gray bit 4's dummy at its old width | 6.43 (1) | level 16 at 2.47 LSB |
| I: as G, the dummy scaled with its switch | 6.56 (1) | level 16 at 3.34 LSB; boundary_error 1.78 LSB at ss_hot and 1.25 at tt (0.88 and 1.11 before) |
| J: as I, three times as wide | 6.19 (1) | level 16 at 1.61 LSB |
| K: J, δ resistor 19 kΩ | 5.82 (1) | select lines ahead of FBSW's estimated opening at ss and fs, −20 C |
| L: J, Gray bit 5's switch and the coarse select switch wider too | 7.86 (0) | |
| M: A, the widened switches of bits 0 to 3 alone, twice as wide | 6.56 (1) | level 16 at 5.21 LSB, in line with its neighbours; boundary_error 0.961 LSB at ss_hot |
| N: as M, three times as wide (taken) | 6.19 (1) | boundary_error 0.962 LSB at ss_hot and 1.123 at tt, ramp_stability 60.83 degrees at ff_hot |
The present circuit is N. With a sigma near 0.7 LSB, the 8 LSB row needs about 5.7 LSB without mismatch at ss_hot, so it stays open with these attempts. What remains is mostly the ramp buffer, whose output follows the tree about 3 ns behind at ss_hot. Its crossover is set by the phase margin at ff_hot, which has 0.8 degrees to spare (60.83 degrees in the CI run of commit c983ba9), and moving its output pole up needs output-stage current. Doubling the 780 uA would take about 2.6 mW at 3.3 V, against the 0.7 mW left under the power row (4.32 mW at tt); this was estimated, not simulated. The comparator's own delay could be cut only in a redrawn slice.

**The earlier sizes missed the decision error on the extracted slice.** They gave 8.68 LSB at ss_hot over 16 samples and 6.70 LSB without mismatch, against 4.95 LSB on their schematic, because out1 and out2 carried the drawn wiring above. The tail current went from 45 to 60 uA, the mirror from 3u to 2u, the second stage from 10 to 15 uA, and xmn5 was trimmed again to 1.1u. The row was then met at every corner on the earlier testbench's stand-in bus, 7.995 LSB at ss_hot.

**The aim of 6.5 LSB at ss_hot was not reached on the stand-in bus.** The attempts after the present sizes, each drawn, extracted, trimmed for zero static offset and run at ss_hot without mismatch (`signoff sim CONFIG comparator --corner ss_hot --samples 0 -j 1`, working tree on top of commit 85f247a), were these:

| Attempt | Current from VDDA (uA) | ss_hot, no mismatch (LSB) |
|---|---|---|
| Present sizes: tail 60 uA, mirror 2u, second stage 15 uA | 80 | 5.70 |
| Second stage back at 10 uA | 75 | 5.95 |
| Tail at 55 uA | 75 | 6.00 |
| Tail at 55 uA, second stage at 20 uA | 80 | 5.88 |
| Second stage at 20 uA | 85 | 5.57 |
| Mirror 1.5u | 80 | 5.70 |

With the present sigma of 0.71 LSB the aim needs a mean near 4.4 LSB, about 1.3 LSB below the best of these. The second stage at 20 uA gains 0.13 LSB for 16 uW more, so it was not taken. The mirror at 1.5u did not pass LVS as drawn, because its 0.375 um fingers came out of the generator at 0.38 um, so its figure is from a layout 1% wider than its schematic. It gained nothing, while it raises the auto-zero level and so cuts the tail's headroom at level 0. A small diode-connected NMOS on out1, which lowers the first stage's gain and so its output time constant, was tried in the extracted netlist only (0.3u/0.45u and 0.3u/1u, xmn5 trimmed again): it gave 5.53 and 5.45 LSB, but its trim left +0.64 and +0.27 mV of static offset at ss_hot, which alone is worth about that much, so it was not drawn. Within the power budget the aim depended on the bus more than on the comparator: with the stand-in's 450 Ω at 45 Ω the same deck read 2.78 LSB at ss_hot, and with VREF on 1 Ω 4.63 LSB.

**A gain trim on GI fixed the boundary row in the wrong block.** In the clean-clone CI run of commit 1dfd932 the top boundary converted 1.41 LSB above the mid-scale conversion at tt and 2.03 LSB at ss_hot, against the ±1 LSB row, while the comparator bench, whose ramp is an ideal source, gave nearly the same decision error at levels 0, 15 and 31 (3.96, 4.09 and 4.10 LSB at tt without mismatch). Copies of the conversion bench at tt with 3 fF added on GI or on GR moved the error by −1.53 and +1.31 LSB, so a capacitor on GI can set the ratio of the CS and CR paths (working tree on top of commit fd0a440). We drew the smallest cmim that the deck allows (1.14 um × 1.15 um, 1.3 um2) beside xmaz1 with GI on its bottom plate, about 3.3 fF on GI after extraction, and the conversion bench then gave −0.21 LSB at tt, −0.32 at ss_cold, −0.36 at ss_hot and −0.78 at ff_hot (commit 6e57feb). But the comparator bench over 16 samples at ss_hot went from 7.995 to 9.03 LSB against the 8 LSB row: level 0 rose by about 1.5 LSB and level 31 fell, because the trim unbalances a pair of paths that were balanced. The trim was reverted.

The error lies in the ramp generator's reference, not in the slice. The halved string draws 228 uA through the 5 ohm that the benches give the chip's reference buffer at each pin, so VRT sits 1.14 mV low and VRB 1.14 mV high at tt (operating point of the conversion bench), and the span is 0.22 % short. Over the 465 LSB between the mid-scale and the top conversions that is 1.0 LSB. Against ideal codes taken between the voltages at the VRT and VRB pins, as the hold bench takes its ideal levels, the same run gives 0.41, 0.20 and 0.25 LSB at the three top conversions (tt, the run of the CI's commit without the trim, working tree on top of commit fd0a440). The row is judged against the input as the bench applies it, so it stays open in signoff/pending; what would close it is a string current back near 100 uA or a reference of lower impedance, and neither was run.

**The decision error at level 31 failed at ff_hot.** The earlier comparator gave 3.2 LSB without mismatch at level 15, but 8.1 LSB over 16 samples, set by level 31, because the pair was almost out of saturation with its gates 0.53 V below out1. The wells now sit on VDDA (see Sizes).

**A leak on every node moved the fine gain.** The testbench used rshunt = 100 Gohm to give the operating point a DC path, and it acted in the transient as well. Without mismatch at tt, γ reads 0.96749 without the leak and 0.96977 with it (0.075 LSB of fine gain), while the decision error moves by 0.003 LSB. The one floating node at time zero is FBSW's bootstrapped gate, which is now held by .ic for the operating point alone. No sample at any corner fell back to a transient operating point.

**The noise row failed at ss_hot** (260.5 uV). Split by device, the weighted noise of the earlier comparator came from the mirror (191 uV, thermal and flicker) ahead of the pair (143 uV). The wider, shorter pair raises gm at the same current and gate area.

**A change of finger count moved the static offset.** See Sizes. xmn5 was trimmed again on the final finger counts, and the layout must keep them.

## Testbench

The comparator testbench is a command bench (benches/comparator.py) that runs three decks at each corner and sample. The model's levels deck gives the generator's DC bus levels and VREF, and each level's threshold is VREF + VAZ − bus at those levels, so the string's and buffers' offsets drop out. The generator deck (benches/comparator_bus.sp) runs the ramp generator on transistors through a coarse ramp, with the tap bits of the sequencer after their routed delay, 5 Ω references, IBIAS, the array's 5 pF between bus and VREF, and one column on its level shifters as load. It writes the bus and VREF, and the slice deck (benches/comparator.sp) replays them through 5 Ω into the slice with an XSPICE file source. The slice deck bisects VIN at coarse levels 0, 1, 2, 8, 15, 16, 28 and 31, where each Gray bit of the tap code changes, and a trip is CMP below VDDL/2 at the SYNC edge of that level. Level 0 takes eight runs on a bracket of −8 to 24 LSB, every later level five runs on 4 LSB about the level before, both to 0.125 LSB, and a narrow bracket that misses the trip is searched again wide. The bisection's runs take a 2 ns maximum step, as the conversion testbench does; at ss_hot 1 ns and 2 ns gave the same trips at levels 1 and 28. The deck prints each level and the worst by magnitude as decision_error_lsb. A sample took about 3.5 minutes of CPU at ss_hot (8 s of DC levels, 90 s of generator and 110 s of bisection) with six runs on 8 LSB and a 1 ns step, the settings of the CI run of commit c983ba9. That run's spec check took 5067 s, of which the comparator bench's 64 samples held the cores for about 43 minutes, so the bisection was shortened after it.
