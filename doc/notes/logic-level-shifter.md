# Level shifter and tap delay

The level shifter is a DCVS latch with its input inverter on VDDL and one output driver, eight devices in all. The output out is the latch node itself. When a switch opens, the input falls and a 12 um pull-down discharges out and its load directly, and out_b is an inverter on out with a 6 um pmos. Both outputs therefore move on the pull-down side of the latch on the opening edge. The closing edge rises through the weak 0.5u/0.6u latch pmos and is slower, which costs nothing because no switch closes on a critical edge. The tightest case is SADC1 and FBSW closing half a cycle after SADC2 opens.

The tap delay now does the level shifting of its tap bit as well, so a tap bit no longer passes through a separate level shifter. Its input is the sequencer's tap bit at VDDL level, and its ten devices are the same input inverter, a latch with 1 um pmos, a 75 kΩ rppd from each latch node into a 20 fF cmim and the driver gates, and one 3u/6u driver per select line. Each delay cap goes to the output of the opposite driver instead of vss. Both outputs are static while the RC nodes ramp, and the driver that trips first pushes the other RC node past its trip point, so out and out_b switch together.

| Cell | Ports | MOS before | MOS now |
|---|---|---|---|
| level_shifter | in out out_b vddl vdda vss | 12 | 8 |
| tap_delay | in out out_b vddl vdda vss (in at VDDL level) | 10, behind a 12-device level shifter | 10 |

Across the top level the logic interface drops from 226 to 118 MOS (six level shifters and seven tap delays), so the top level goes from 484 to 376.

## Timing requirement

The tap bits and FBSW leave the sequencer on the same clock edge, and FBSW must be open before the bus moves. We compare δ, taken from the tap bit crossing VDDL/2 to a select line crossing VDDA/2, with the SYNC-to-FBSW estimate, which is 0.25 ns of bridge delay, plus the level shifter's opening edge, plus 0.5 ns for FBSW's bootstrapped gate to fall. δ must exceed that estimate at every corner, should stay near 3 ns at tt, and must stay under about 4.5 ns at the slowest corner so that the bus still settles within the cycle. The two select lines of a bit must switch within about 0.15 ns of each other.

## Results

The testbench drives both cells from a logic source through 1 kΩ with 100 ps edges and 10 fF of wire. Each level shifter output carries 30 fF of wire and the gate of a 4u/0.45u nmos, and each select line carries 100 fF. The opening edge is the later of out falling and out_b rising, and δ is the shortest of the four select-line edges. These are plain ngspice runs with the kit's corner sections. The sf and fs mixes use typical passives and a 1.08 V logic rail.

| Corner | VDDA, logic rail, temperature | Opening edge (ns) | Closing edge (ns) | δ min to max (ns) | SYNC-to-FBSW (ns) | δ margin (ns) | Select skew (ns) |
|---|---|---|---|---|---|---|---|
| tt | 3.3 V, 1.2 V, 27 C | 0.61 | 2.25 | 2.90 to 3.06 | 1.36 | 1.54 | 0.01 |
| ss_cold | 3.0 V, 1.08 V, −20 C | 1.13 | 2.51 | 3.43 to 3.93 | 1.88 | 1.55 | 0.02 |
| ss_hot | 3.0 V, 1.08 V, 85 C | 1.06 | 3.33 | 3.61 to 3.97 | 1.81 | 1.80 | 0.05 |
| ff_hot | 3.6 V, 1.32 V, 85 C | 0.43 | 2.17 | 2.54 to 2.60 | 1.18 | 1.36 | 0.03 |
| ff_cold | 3.6 V, 1.32 V, −20 C | 0.39 | 1.63 | 2.40 to 2.50 | 1.14 | 1.26 | 0.02 |
| sf cold | 3.0 V, 1.08 V, −20 C | 0.84 | 2.15 | 3.02 to 3.31 | 1.59 | 1.42 | 0.02 |
| sf cold | 3.6 V, 1.08 V, −20 C | 0.89 | 1.91 | 3.00 to 3.31 | 1.64 | 1.37 | 0.02 |
| sf hot | 3.0 V, 1.08 V, 85 C | 0.84 | 2.88 | 3.15 to 3.41 | 1.59 | 1.56 | 0.08 |
| sf hot | 3.6 V, 1.08 V, 85 C | 0.88 | 2.52 | 3.13 to 3.37 | 1.63 | 1.50 | 0.06 |
| fs cold | 3.0 V, 1.08 V, −20 C | 0.83 | 2.21 | 2.90 to 3.31 | 1.58 | 1.32 | 0.06 |
| fs cold | 3.6 V, 1.08 V, −20 C | 0.85 | 1.95 | 2.80 to 3.22 | 1.60 | 1.20 | 0.05 |
| fs hot | 3.0 V, 1.08 V, 85 C | 0.81 | 2.96 | 3.13 to 3.38 | 1.56 | 1.57 | 0.02 |
| fs hot | 3.6 V, 1.08 V, 85 C | 0.84 | 2.58 | 3.01 to 3.28 | 1.59 | 1.42 | 0.03 |

The earlier level shifter opened in 0.69 ns at tt and 1.15 ns at ss_cold, and its tap path took 3.6 to 4.2 ns at tt and up to 5.5 ns at ss_hot from the logic input. Neither cell draws static current beyond leakage (under 2 nA from VDDA). Both still switch with a 0.95 V logic rail at sf and ss, 3.6 V and −20 C, where δ grows to 7.5 to 10 ns. Mismatch, the whole-circuit conversion with the new cells, and layout have not been run.

## Simulation cost

We measured the cost on a testbench of its own, run through a temporary signoff configuration at tt. It holds the sequencer in d_cosim, six level shifters each driving 30 fF and a switch gate per output, seven tap paths each driving 100 fF per select line, and a comparator stand-in that trips in cycle 35, over 64 cycles of one conversion. It uses `set xtrtol=7` and a 2 ns maximum step. Both versions give the same tap codes at cycles 10, 20, 30 and 60 and open FBSW at cycle 36. In that run the tap path from the clock edge to the select line takes 3.30 ns and the FBSW path 0.85 ns.

| Testbench | MOS in the interface | Time points | CPU (s) |
|---|---|---|---|
| Sequencer alone, no interface | 0 | 3,231 | 2.3 |
| Earlier cells, a level shifter in front of each tap delay | 226 | 7,075 | 59.7 |
| New cells | 118 | 5,582 | 29.5 |

The CPU time per time point drops from 8.4 to 5.3 ms with the device count, and the time points drop by a fifth. Per cycle the run now takes about 84 points against 106. About 30 of them fall within 1 ns of the rising clock edge (31 before), 7 in the next nanosecond, where the old tap bit's level shifter added 11 more, and 18 around the select-line edges 3 to 5 ns after the clock (28 before, with the slow restoring stage of the old tap delay). The falling clock edge takes 13 points in both, as it does with the sequencer alone. The rppd resistors cost little, and an ideal resistor in their place saved about 6 % of the run.

## Slow opening edge

The first level shifter took its true output from the node that the latch pmos pulls up, and opening a switch took 1.3 ns at tt and 1.9 ns at ss_cold. Taking the outputs from the pull-down side fixed that, at the cost of two output inverters behind the latch.

When we dropped those inverters and hung the load on the latch node, the first eight-device version opened in 0.82 ns at tt and 1.51 ns at ss_cold. The latch node now carried 30 fF of wire and a switch gate, and the out_b inverter saw its slow edge. Widening the reset pull-down to 12 um and the VDDL inverter pmos to 12u/0.4u brought the opening edge back to 0.60 ns at tt and 1.10 ns at ss_cold. A 0.6 um instead of a 1 um latch pmos then cut the closing edge from 3.6 to 2.5 ns at ss_cold and cost about 0.03 ns on the opening edge.

## Delay spread with the RC on the logic rail

We first tried the RC on the VDDL side, between the tap bit and two VDDL inverters in front of the latch, so that the slow edge would stay on the low rail. δ came out 5.8 to 6.3 ns at tt, 3.9 to 4.6 ns at ff_hot and up to 10.1 ns at ss_cold and ss_hot. A thick-oxide inverter on 1.08 V works close to its thresholds, so its trip point and its speed on a slow edge swing widely over the corners. The RC now sits on VDDA behind the latch, where the driver trips near mid-rail at every corner and δ spreads from 2.4 to 4.0 ns.

## Skew between two RC edges

With an RC from each latch node into its own cap to vss and one driver on each RC node, out and out_b switched 0.17 to 1.45 ns apart, depending on the driver's pmos to nmos ratio and the corner. Each driver trips on its own exponential edge, and a trip point off mid-rail by a fraction x of VDDA moves the two crossings apart by about 4x times the RC time constant. With τ near 3 ns, holding 0.15 ns would need the trip point within a few tens of mV over the corners. Moving the delay caps from vss to the opposite outputs, as described above, brought the skew under 0.09 ns at every corner. The RC nodes stay within 3 mV above VDDA and 55 mV below ground.

## Shorter δ for the coarse decision

The comparator testbench on the ramp generator's own bus showed that δ costs the coarse decision about 2 LSB per ns at ss_hot, because the comparator decides on the bus as it was some 5 ns before the SYNC edge, while a step near the top of the string is still moving there (design note on the comparator). The delay resistor is now 26 kΩ (rppd 0.5u × 12u with three bends) instead of 50 kΩ, which takes about 1 ns off δ. The table gives both against the FBSW path of the routed sequencer: each cell's input is driven 1 kΩ from a logic source that leaves the clock edge after the flow's routed delay (FBSW 1.22 ns at 1.08 V, the tap bits 1.02 ns, interpolated on the logic rail as in the benches), the level shifter carries 30 fF and a 4u/0.45u gate per output, and each select line carries 100 fF. The opening is the later of the level shifter's two outputs crossing VDDA/2, and the margin is the earliest select-line crossing of a rising or a falling tap bit less the opening and the 0.5 ns of FBSW's bootstrapped gate. Skew is between the two select lines of one edge. These are plain ngspice runs of a scratch deck with the kit's corner sections, not kept in the project.

| Corner | Opening (ns) | δ with 50 kΩ, from the clock (ns) | Margin (ns) | δ with 26 kΩ, from the clock (ns) | Margin (ns) | Skew (ns) |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 1.2 V, 27 C | 1.55 | 3.43 to 3.60 | 1.38 | 2.39 to 2.56 | 0.34 | 0.08 |
| ss, 3.0 V, 1.08 V, 85 C | 2.36 | 4.30 to 4.63 | 1.44 | 3.13 to 3.46 | 0.27 | 0.15 |
| ss, 3.0 V, 1.08 V, −20 C | 2.43 | 4.17 to 4.65 | 1.24 | 3.05 to 3.51 | 0.12 | 0.07 |
| ff, 3.6 V, 1.32 V, 85 C | 1.01 | 2.85 to 2.92 | 1.34 | 1.90 to 1.99 | 0.39 | 0.10 |
| ff, 3.6 V, 1.32 V, −20 C | 0.97 | 2.74 to 2.83 | 1.27 | 1.83 to 1.92 | 0.35 | 0.05 |
| fs, 3.6 V, 1.08 V, −20 C | 2.15 | 3.70 to 4.06 | 1.04 | 2.72 to 3.09 | 0.07 | 0.03 |
| sf, 3.0 V, 1.08 V, −20 C | 2.14 | 3.83 to 4.10 | 1.19 | 2.82 to 3.08 | 0.18 | 0.08 |

The select line is not yet the bus. At ss_hot the tree's output starts to move about 0.5 ns after the select line crosses VDDA/2, and the bus at the column about 1.7 ns after it (coarse level 1 in the generator run of the comparator testbench, with the 50 kΩ cell), so the bus moves later still than the margins above say. A 13 kΩ resistor gained another 0.9 LSB at ss_hot, but it put the select lines up to 0.42 ns ahead of the estimated opening (fs, −20 C) and their skew at 0.24 ns (ss_hot), so it was not taken.
