# Ramp and VREF buffers

## Ramp buffer overshoot

The first cut had 1.5 pF of Miller capacitance and an 810 ohm nulling resistor. Its phase margin was 68 degrees, but a 31.25 mV step overshot by 1 LSB and took 16.7 ns to settle to 0.5 LSB even from a 100 ohm source, because the left-half-plane zero sat below the crossover and left a slow tail. With 1.2 pF and 1.6 kohm the same step settled in 8.5 ns. The final values (1.35 pF, 1.85 kohm) come from the offset change below.

## Ramp buffer offset against input capacitance

The fine window moves by the difference of the two buffers' offsets, which has a 3 LSB (3 sigma) line in the budget, so each buffer must stay near 0.7 to 0.85 mV sigma. With a 16 um x 2 um mirror the ramp buffer had 1.1 mV, most of it from the mirror (the kit gives hv nmos 7 mV um and hv pmos 4.5 mV um of threshold mismatch). A 24 um x 3 um mirror brings it to 0.85 mV and keeps the mirror pole near 90 MHz (gm over gate capacitance). A 200 um2 pair would reach 0.69 mV, but through a 3 kohm source, which is what the tap tree looks like, the step then took 19 to 22 ns instead of 14 to 15.5 ns, because the larger gate area kicks sel back when the tail moves. The pair stays at 120 um2. Together with the VREF buffer's 0.51 mV this is 0.99 mV sigma for the difference, 2.9 LSB at 3 sigma. These sigmas are computed from the kit's mismatch constants and the simulated gm ratio, not from a mismatch run.

The first stage output sits 0.16 V below the mirror diode, because the output stage needs a lower gate voltage for its 4.8 mS than the mirror has at 40 uA. That leaves a systematic offset of -0.58 mV at 1.0 V in, which moves the fine window by about 0.6 LSB at tt.

## VREF buffer topology

By hand estimate, a two-stage Miller buffer within 0.2 mW cannot hold VREF during a coarse ramp. Every step draws 62.5 fC per column plus 156 fC for the 5 pF of other columns, 11 uA on average, and a buffer with a few MHz of bandwidth into its decoupling lets VREF sag by several mV before it recovers. This was not simulated. The buffer is therefore a flipped voltage follower, whose local loop through the shunt device returns a load step within a few ns, under a 10 kHz offset loop that sets the DC level from the tap. The offset loop must stay far slower than the 640 ns ramp. If it could follow, it would correct the follower's average droop part-way down the ramp, and the early and late levels would see different VREF.

## VREF follower speed

The first follower loaded its drain with a 40 kohm resistor alone, which set the follower current to 17 uA. Its inner loop crossed at 8.7 MHz, and in a test with an ideal 7 pF bus the end-of-step VREF varied by 0.56 LSB over the ramp. A 10 uA sink next to a 60 kohm load raises the current of the sensing device and the gain of its drain, and the inner loop now crosses at 27 MHz with 91 degrees of margin.

A 100 uA version (0.36 mW) crossed at 51 MHz and cut the VREF droop from 1.2 to 0.8 LSB in the ramp bench, then sampled 2 ns after each edge. In a shortened copy of the ramp bench with only the single steps, however, the bus then took 22.7 to 24 ns instead of 14.5 to 18.5 ns, because VREF overshot on its faster recovery and pulled the bus through the 5 pF. The 0.19 mW version was kept.

## What limits VREF and VCOMP in the ramp bench

In the ramp bench a coarse step pulls B, the bottom plate of CH, down by 11 LSB and VREF by 4.8 LSB. The difference is the drop across SADC1. FBSW and SADC1 in series with CH give a time constant near 5 ns, so CH still draws current when FBSW opens, and VCOMP settles 5 to 8 ns after the bus. The VREF deviation at that instant comes mostly from this current, so faster slice switches would improve settle_ns and vref_droop_lsb together.

## A faster ramp buffer

The ramp settled too slowly because each stage of the path waited for the one before it. The buffer crossed at 43 MHz and needed about 12 ns for a 0.5 LSB step on its own, VCOMP trailed the bus by 6 to 8 ns, and VREF was still recovering when FBSW opened. The buffer now runs its first stage at 120 uA and its output stage at 500 uA, with 1.2 pF and 2.3 kΩ of compensation.

With less Miller capacitance the buffer was faster still, but its phase margin fell to 50 degrees at ff_hot, where hot devices lower the output stage's gm for the same current. The margin sets the compensation. A 24u x 2u mirror also gained speed, but it raised the offset from 1.0 to 1.4 mV sigma, so the mirror stays at 24u x 3u.

Loop bench on the schematic, from the CI run of commit 785e7d9 (the buffers are as in commit 0b9be3c):

| Corner | Phase margin (deg) | Crossover (MHz) | Buffer power (mW) |
|---|---|---|---|
| tt | 70.3 | 67 | 2.15 |
| ss_cold | 76.0 | 78 | 1.95 |
| ss_hot | 74.7 | 52 | 1.91 |
| ff_hot | 62.3 | 59 | 2.35 |

## VREF follower, second round

The VREF droop at the FBSW instant depends on when the bus arrives, and that differs between a leaf step and a carry through the tree. A slow VREF therefore held each level with a different residue. The follower now has 120 uA from its supply, a 24 um shunt carrying about 94 uA and a 36 kΩ drain load, and its decoupling grew from 20 to 50 pF (ten cmim units, 33,300 um2). The inner loop crosses at 26 MHz with 93 degrees. A coarse step now pulls VREF down by about 3 LSB, and it is back within 0.15 LSB before the next FBSW instant. With more decoupling and the same current, VREF dipped less but recovered too slowly, and the residue piled up over the first steps of the ramp (0.8 LSB of spread at 100 pF).

## Offset budget from mismatch runs

Mismatch runs of both buffers showed that the kit's length mismatch matters here. The sg13_hv models draw each device's length with 3 nm sigma, which for the 1 um input pair shifts the offset by about 0.37 mV per device, as much as its threshold mismatch. Over 100 seeds the first-cut ramp buffer had 1.00 mV sigma and the VREF buffer 0.49 mV, so the fine-window shift γ·(Vos,ramp − Vos,vref) came to 3.45 LSB at 3 sigma, above the 3 LSB line. The VREF buffer's pair is now 600 um2 per device, which brings it to 0.32 mV at no cost in speed, because its gate sits on the low-impedance fine section of the string.

| Buffers | Seeds | Ramp sigma (mV) | VREF sigma (mV) | Shift mean (LSB) | Shift, 3 sigma (LSB) |
|---|---|---|---|---|---|
| first cut | 100 | 1.00 | 0.49 | −0.42 | 3.45 |
| first cut | 16 | 1.26 | 0.27 | −0.18 | 3.94 |
| now | 100 | 1.04 | 0.32 | −0.74 | 3.31 |
| now | 16 | 1.30 | 0.19 | −0.52 | 3.96 |

These are operating points of both buffers alone at 1.0 V and 1.47 V, in plain ngspice with the kit's mismatch sections. The 3 LSB line is still not met. A longer mirror (32u x 4u) would bring the ramp buffer to 0.87 mV and the shift to 2.8 LSB, but it moves the mirror pole near the crossover and the buffer then settles in 18 ns instead of 8. The systematic part of the shift grew from −0.6 to −0.9 LSB, because the output stage now needs a gate voltage further below the mirror's. The loop bench prints it as fine_window_shift_lsb.

## Level error of the ramp path

The coarse levels bowed by about 0.8 LSB, which looked like the 62 dB of loop gain that a 0.08 % shortfall over the 1 V bus range implies. The loop gain itself was 77 to 80 dB (AC of the buffer alone into the bus load, broken at its feedback input). The bow came from the input pair's drain voltage at the bottom of the range. The mirror diode sat at 1.0 V, so at 0.5 V in the tail was at 1.31 V and the pair on the diode side had 0.31 V across it, close to its saturation voltage. Its output conductance grew fourfold, and the common-mode change then appeared as offset. A DC sweep of the buffer alone at tt gave −1.35 LSB at 0.5 V and −0.93 LSB at 1.0 V, and above 0.8 V the error was nearly flat. Over 0.5 to 1.47 V the error spread by 0.45 LSB at tt, 1.03 at ss_hot, 1.02 at ff_hot and 0.26 at ss_cold.

We first tied the pair's wells to VDDA, which lifts the tail at low levels by the body effect. The DC spread fell to 0.08 to 0.10 LSB, but the input capacitance of the follower went from 23 to 70 fF to 165 to 194 fF between 1 and 40 MHz, because the gate-to-well capacitance no longer follows the input. Through the tap tree's 5.6 kohm the buffer's input then settled in 15.9 ns instead of 9.1 ns at tt. The wells are back on the tail.

The mirror is now 80 um × 3 um, so its gate sits near 0.9 V at 80 uA and leaves the pair enough voltage. The DC spread of the buffer alone over 0.5 to 1.47 V is 0.041 LSB at tt, 0.055 at ss_hot, 0.064 at ff_hot and 0.049 at ss_cold (plain ngspice, DC sweep of the follower). Its pole drops to about 63 MHz, which is what the wider output stage below pays for.

The ramp bench now prints `level_spread_lsb`, the spread of the settled coarse levels just before the next clock edge against the taps of an ideal string between the VRT and VRB pins. It reads 0.58 to 0.67 LSB (table below), well above the 0.15 LSB line, and the DC error is no longer what sets it. The levels carry the settling residue of their own step, which differs from step to step. At tt level 16 reads −1.01 LSB and its neighbours −0.41 to −0.72 LSB, because the carry from level 15 to 16 pulls the buffer's input 2.4 LSB below its tap. When the output follows a step, the pair's tail follows the output, and the gate capacitance of the input device drags the buffer's input through the tree's resistance. The tap itself dips by 0.67 LSB and recovers through the string's slow mode (design note on the ramp string). Meeting the line needs every step settled to about 0.05 LSB at the next edge, which is a decade more than the settling row asks for.

A faster buffer (200 uA first stage, 1.2 pF and 1.4 kohm of compensation) settled the worst step in 17.5 ns at ss_hot instead of 20.3 ns in the single-step deck, but its phase margin at ff_hot was 52 degrees, below the stability row. A larger nulling resistor raises the crossover and the margin in AC (98 MHz and 63 degrees at ff_hot with 2.3 kohm and 200 uA), but the zero then sits below the crossover and its closed-loop doublet leaves a tail that settled the same steps in 21.6 to 25.8 ns at ss_hot. The level spread stays open with these three attempts.

## Settling of the tap path

With the 900 um2 units the settling row failed at every corner, and the slow corners failed it before. At ss_hot a step spends about 4.5 ns in the tap delay and in the switch turning on, 9 ns in the tree (its resistance at the top of the string is 11 kohm there, against 5.6 kohm at tt), about 3 ns more in the buffer and 1.5 ns behind FBSW. The changes that brought it back:

- The first stage runs at 160 uA instead of 120 uA, and the output stage at 780 uA from 150 times the reference, with a 300 um wide output device. This gives a crossover of 62 MHz with 70 degrees at tt and 62 degrees at ff_hot into the real load.
- The compensation is 1.35 pF and 1.6 kohm, which places the zero near the output pole.
- The tap delay's select-line drivers are twice as strong (6u/12u), because a tree switch near the top of the string turns on only when its gate is within a threshold of VDDA. Its RC is 50 kohm instead of 75 kohm, which shortens δ by 0.1 to 0.4 ns. Stronger drivers with the old RC made δ 0.8 ns longer at ss_hot, and the steps came out up to 0.8 ns slower.

δ still exceeds the SYNC-to-FBSW estimate of the design note on the level shifter and tap delay by 1.2 ns or more at every corner. It is 2.83 ns at tt, 3.57 ns at ss_cold and ss_hot and 2.48 ns at ff_hot (ramp bench), and 2.37 ns at ff_cold (plain ngspice), where that path takes 1.14 ns.

Skewing the select lines for make-before-break (a 12u pmos and a 1.5u nmos in each driver) removed the glitch at the root carry but made every step slower (20.7 ns at tt and 28.1 ns at ss_hot), and after the parking step the buffer's input undershot its tap by 2.1 LSB instead of 1.7 LSB at tt.

The table gives the ramp and loop benches (`signoff sim` of each bench and corner) for the ramp generator of commit 912ea21. The corner rows use the schematic slice of commit 003e9f9, the last row the extracted slice of the working tree on top of commit 912ea21.

| Corner | Settling (ns) | Phase margin (deg) | Crossover (MHz) | Loop gain (dB) | Level spread (LSB) | VREF recovery (LSB) | Buffer power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 18.37 | 69.9 | 62 | 77.9 | 0.59 | 0.007 | 3.14 |
| ss_cold | 17.71 | 76.5 | 69 | 78.7 | 0.49 | 0.007 | 2.86 |
| ss_hot | 19.51 | 72.8 | 49 | 77.7 | 0.67 | 0.008 | 2.80 |
| ff_hot | 18.61 | 62.0 | 56 | 76.6 | 0.52 | 0.011 | 3.43 |
| tt, extracted slice | 17.88 | | | | 0.58 | 0.001 | |

On the extracted slice the bus settles as fast, but VCOMP now trails it by 4.5 to 6 ns at the slow corners instead of about 2 ns, and the settling row fails at ss_cold and ss_hot. The drawn slice's CH grew from six to seven units plus a trim to hold the fine gain, about 1.8 pF against 1.2 pF, and VCOMP charges it through FBSW. At ss_hot the worst bus step settles in 17.4 ns and VCOMP in 23.2 ns.

| Corner, extracted slice | Settling (ns) | Bus settling (ns) | Phase margin (deg) | Crossover (MHz) | Loop gain (dB) | Level spread (LSB) | VREF recovery (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 17.88 | 18.75 | 69.7 | 61 | 77.9 | 0.58 | 0.001 |
| ss_cold | 20.31 | 15.52 | 76.6 | 67 | 78.7 | 0.51 | 0.004 |
| ss_hot | 23.18 | 25.57 | 72.8 | 48 | 77.7 | 0.68 | 0.004 |
| ff_hot | 19.18 | 18.70 | 61.6 | 55 | 76.6 | 0.52 | 0.003 |

These are `signoff sim` runs of the ramp and loop benches with the drawn slice extracted, working tree on top of commit b1c7968 (tt on top of commit 912ea21). The bus settling column is the last 0.5 LSB crossing of the bus itself over the same steps, which at ss_hot comes from a late excursion after the step from the parking level and at tt from the carry to level 16.

The buffer now takes 3.14 mW at tt against 2.15 mW, which is 1.39 mW over its 1.75 mW budget line. The VREF buffer takes 0.43 mW and the string 0.12 mW. The whole circuit has not been rerun, so its power is an estimate of about 4.1 mW against the 5 mW row.

## Fine-window shift

The pair of the ramp buffer is now four instances a side, because the kit draws one length error (3 nm) per instance, and for a 1 um pair that was 0.37 mV a device, as large as its threshold mismatch. A real layout of several fingers averages that error too. The output side of the mirror is 0.45 % wider, which cancels the −0.55 mV of systematic offset that comes from first sitting 0.13 V below the mirror, so the nominal shift is now 0.03 LSB at tt and −0.03 to 0.24 LSB at the other corners. The VREF buffer's pair and mirror have twice their area, which brings that buffer from 0.37 to 0.29 mV.

Offsets of the two buffers alone at 0.97 V and 1.47 V over 200 seeds (plain ngspice, the kit's typical mismatch sections) split the ramp buffer's 0.85 mV into 0.70 mV from the pair and 0.58 mV from the mirror. The pair's share is mostly threshold mismatch now, so more instances do not help (eight instances of 15 um gave 0.87 mV). A 160 um2 pair reached 0.77 mV, but its larger gate capacitance dragged the buffer's input at the step from the parking level to level 0, which then settled in 25.3 ns at ss_hot instead of 19.4 ns. A pair of the same area at 0.67 um length gave 0.80 mV.

| Buffers | Seeds | Ramp sigma (mV) | VREF sigma (mV) | Shift mean (LSB) | Shift, 3 sigma (LSB) |
|---|---|---|---|---|---|
| before | 200 | 1.06 | 0.36 | −0.91 | 4.15 |
| pair in four instances, wide mirror | 200 | 0.85 | 0.37 | −0.60 | 3.42 |
| pair in four instances, wide mirror | 16 | | | −0.29 | 3.97 |
| as above, mirror trimmed, larger VREF pair and mirror (now) | 200 | 0.85 | 0.29 | −0.04 | 2.75 |
| as above, mirror trimmed, larger VREF pair and mirror (now) | 16 | | | 0.25 | 3.87 |

The 16-sample rows are the loop bench under `signoff sim ... loop --corner tt --samples 16` on the schematic slice (working tree on top of commit 003e9f9), with 3 sigma taken about the mean. One of those samples (seed 15) shifts the window by −2.66 LSB and sets most of the sigma of 1.21 LSB, against 0.90 LSB over 200 seeds. On the extracted slice the same 16 samples give 3.76 LSB at tt, 3.73 at ss_cold, 4.06 at ss_hot and 3.79 at ff_hot (loop bench, 3 sigma about the mean, working tree on top of commit b1c7968). The 3 LSB line is met over 200 seeds but not by the 16 samples, and it stays open with these three attempts.

## Degenerated mirror

Since the pair and the mirror of the ramp buffer share its 0.85 mV of offset, we tried rppd degeneration under both mirror devices, which divides the mirror's share by 1 + gm·R. Offsets of the two buffers alone over 200 seeds (plain ngspice at tt, the kit's typical mismatch sections, as above):

| Mirror | Ramp sigma (mV) | Shift mean (LSB) | Shift, 3 sigma (LSB) | DC error, 0.5 V against 1.47 V, tt (LSB) |
|---|---|---|---|---|
| 80 um × 3 um (now) | 0.85 | −0.04 | 2.75 | 0.04 |
| 80 um × 3 um, 2.5 kohm | 0.68 | −1.16 | 3.36 | |
| 80 um × 3 um, 1.5 kohm | 0.70 | −0.93 | 3.17 | 0.60 |
| 160 um × 3 um, 1.5 kohm, output side retrimmed | 0.69 | −0.64 | 2.86 | 0.24 |

The drop across the resistors lifts the mirror's gate and takes the pair's drain voltage at the 0.5 V level, which brings back the bow of the lowest levels (0.24 to 0.37 LSB over the corners even with the mirror twice as wide), and the doubled mirror halves its pole. None of these went into the buffer, and the 3 LSB line of the fine-window shift stays open.

With the half-resistance string the loop bench gives the same 3.76 LSB (3 sigma about the mean of 16 samples at tt, `signoff sim ... loop --corner tt --samples 16`, extracted slice, working tree on top of commit c47a13e), so the string does not move the shift.
