# Ramp and loop benches

## Operating point of the loop bench

The loop bench loads each buffer with the real slice in the coarse phase, so FBSW, SADC1 and MR are closed and AZ is open. The first run failed its operating point. GI and GR have no DC path while AZ is open, gmin and source stepping failed, and the transient operating point that ngspice falls back to left the 10 kHz offset loop of the VREF buffer unsettled, with VREF at 0.77 V. An operating point also cannot hold the charge of FBSW's bootstrap capacitor, so even a converged point had FBSW off and CH missing from the load.

The bench now pins FBSW's gate through 1 MH at the tracking value (the ramp plus about 0.9 of VDDA), and GI and GR the same way at 0.8 V, their auto-zero level. An inductor of that size is open at every analysed frequency. With rshunt at 1 Tohm alone the point converged at tt but still failed at ss_hot and ff_hot, and with the pins and itl1=1000 it converges at all four corners. The bench stops with an error when either buffer's output is more than 5 mV from its tap or VCOMP is more than 5 mV from the bus, because a failed point would otherwise give a plausible but wrong loop gain. The ramp bench stops in the same way when VREF is more than 5 mV from its tap before the ramp.

## Inner loop of the VREF buffer

The follower's local loop has no node where a large inductor can break it without taking a load away from one side, so it is measured by double injection. The follower's drain and the shunt gate are separate ports of vref_buffer_core, and the bench puts a 0 V source between them and a current source at the gate side, then combines the voltage and current ratios of two AC runs. On the ramp buffer, where the large-inductor break is accurate, the two methods agreed within 1.5 % in magnitude and 0.5 degree near the crossover. The inner loop is measured in the copy whose outer loop is broken, which has no gain left at 27 MHz.

## Sample instant of VREF

VREF was first sampled 2 ns after each clock edge. At edge 45 that sample fell just after the bench opened FBSW, so it carried the kick of the opening itself. The bench now opens FBSW 1.5 ns after the edge, as the SYNC register and its level shifter do, and samples VREF 0.1 ns before that.

## Level spread and VREF after the slew

The ramp bench reads each coarse level of its ramp 0.1 ns before the next clock edge and compares it with the tap of an ideal string between the voltages at the string's VRT and VRB pins at the same instant, level i being VRB + (31 − i)·(VRT − VRB)/33. It prints the error of every level and `level_spread_lsb`, the largest minus the smallest error in LSB of 1/1024 V. The reference impedance of the bench therefore does not enter the figure.

The bench also runs the slew of a conversion at edge 56, from level 31 up to fine level 0 (tap code with bit 6 set and Gray code 0), with FBSW still open as it would be after the coarse decision. It prints `vref_recovery_lsb`, the distance of VREF from its quiet value before the parking jump at the instant where SADC1 opens, 1.5 ns after edge 60. SADC1 stays closed in the bench, since VREF up to that instant does not depend on it. FBSW closes 2 ns after edge 60 for the single steps, and the bus moves to the parking level at edge 61. It moved at edge 60 until the tap delay was shortened, when the parking step started within 1.5 ns of that edge at ff_hot and vref_recovery read 0.079 LSB there; a conversion holds fine level 0 over edge 60. VCOMP then reaches the bus 1.5 cycles before the single step at edge 63.

The loop bench now prints `loop_gain_db`, the ramp buffer's loop gain at 10 Hz.

| Corner | Level spread (LSB) | VREF recovery (LSB) |
|---|---|---|
| tt | 0.59 | 0.007 |
| ss_cold | 0.49 | 0.007 |
| ss_hot | 0.67 | 0.008 |
| ff_hot | 0.52 | 0.011 |

These are `signoff sim` runs of the ramp bench on the schematic slice of commit 003e9f9 with the ramp generator of commit 912ea21. VREF is back within 0.011 LSB at every corner, well inside the 0.05 LSB line. The level spread misses the 0.15 LSB line at every corner, for the reasons in the design note on the ramp buffers.

## Single-step deck

Most of the design work on the tap path used a plain ngspice deck that is not part of the project. It holds the real tap delays, string, buffers and one slice with FBSW and SADC1 closed, starts on the parking level and steps to levels 0, 1, 2, 3 and 4, then 8, 16 and 31 from the level below, 60 ns apart. It prints the settling of the buffer's input, the bus and VCOMP for each step and the bus 19.9 ns after each edge. A run takes about 40 s of CPU against 95 s for the ramp bench, and its settling times come within about 1 ns of the bench's.

## VCOMP level spread

CH keeps VCOMP, not the bus, so the ramp bench also reads VCOMP 0.1 ns before each next edge of the coarse ramp against the same ideal taps and prints `vcomp_level_spread_lsb`, the largest minus the smallest error, beside `level_spread_lsb`. For that FBSW now opens 1.5 ns after edge 56, as in a column that never trips, instead of after edge 45, so VCOMP follows all 32 levels and FBSW is still open over the slew. The bench also sets the latches of the seven tap delays and the bus, the buffer's input and VREF by `.nodeset` for the operating point. Without them a string of other resistor sizes failed its operating point at tt ("timestep too small") where the present one converged.

The bench's VCOMP lags the bus by a time constant of FBSW and SADC1 with CH. We measured that floor by replacing the ramp buffer with an ideal stepped source in a copy of the bench (analysis only, not part of the project). With each level arriving 3 ns after its edge in 1 ns, VCOMP trails the bus by 0.04 to 0.05 LSB at tt (0.012 LSB of spread) and by 0.30 to 0.39 LSB at ss_hot (0.093 LSB of spread), because FBSW's resistance rises with the level. VCOMP's time constant is about 2.6 ns at tt and 3.8 ns at ss_hot, so at ss_hot every nanosecond that the bus arrives later multiplies the lag by 1.3.

The loop bench keeps its 1 Tohm leak. Without it the operating point converges on the extracted slice at all four corners and every figure moves by less than 0.001 LSB or 0.002 degree (`signoff sim` of the loop bench with and without the leak, `--samples 0`, working tree on top of commit c47a13e).

## Operating point with the half-resistance string

In the clean-clone CI run of commit 1dfd932 the ramp bench stopped at ff_hot with VREF 12.9 mV off
its tap before the ramp, so ramp_settling, vcomp_level_spread and vref_recovery had no value
there. The operating point had found the matrix singular at a node of the string
(xstring.coarse11_1), and gmin stepping ended on a point that is not a solution: in the
transient the VREF tap moved by 11 mV within 10 ns, and VREF, held by the buffer's slow offset
loop, stayed 13 mV above it. A 1 Tohm leak on every node gives the operating point its solution
(VREF 0.08 mV from its tap at t = 0), and the four corners then gave 14.5, 18.4, 21.7 and 18.8 ns
of settling and 0.006, 0.001, 0 and 0.004 LSB of VREF recovery (`signoff sim signoff/adc.toml
ramp --corner C`, the bench of commit f498c56; the same in the CI run of commit 9cfd909).

## First step of the start-up run

The start-up run (`make startup`, the datasheet's time from power-up) first took a 10 ns first
step. At ss_cold it stopped 23 ns in, while the supplies rise, with the timestep too small at
node vrt, and printed no figure. With a 1 ns first step it runs to its end at all four corners
(`make startup` on commit 22381c8).
