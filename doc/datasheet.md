# desslope column ADC on IHP SG13G2

The IP is a 10-bit two-step single-slope ADC for one column of a CMOS image sensor, with a ramp
generator shared by the columns of the array. A column converts at 390.6 kS/s, 128 cycles of a
50 MHz clock. A 5-bit coarse ramp of 32 steps finds the coarse count D1. When it trips, the hold
capacitor CH keeps the ramp level of that step, and a 6-bit fine ramp of 64 steps, twice the range
of a coarse step, is then added on top of it through CH. The fine count D2 gives the code
32·D1 + D2 − 16, clamped to 0..1023, with half a coarse step (16 LSB) of redundancy on each side
of the coarse decision. The analog part runs on sg13_hv devices, the sequencer on the core logic.

```
            VRT VRB                        IBIAS
             |   |                           |
   +---------v---v---------+   ramp bus      |
   | ramp_string (rppd)    |--sel--[ramp_buffer]--+----> other columns' CH (5 pF to VREF)
   | Gray tap trees        |                      |
   +----+------------------+                      |
        +--vreftap--[vref_buffer]-- VREF          |
                                                  |
   VIN --[sampler: MS, CS, MR]-- GI -->+----------+--+
                                       |  comparator |--> CMP (VDDL)
   RAMP --FBSW-- VCOMP --CR------ GR -->|  auto-zero  |
                   |                   +-------------+
                   CH
                   |
          B --SADC1-- VREF,  B --SADC2-- RAMP

   sequencer (SystemVerilog, VDDL) --> level shifters --> switches
                                   --> tap delay (δ) --> tap trees
```

| Block | Source | Contents |
|---|---|---|
| Column slice (drawn) | cells/slice.sp, layout/slice.tcl | Bootstrapped NMOS sampler MS with a 1 pF cmim CS, auto-zeroed two-stage comparator (PMOS pair, common-source second stage, thick-oxide inverter on VDDL), CH with FBSW, SADC1 and SADC2, CR as the twin of CS |
| Ramp string | cells/ramp_string.py | rppd string of 30 coarse units of 900 um² and 93 fine units of 1/31 coarse, Gray-coded coarse and fine tap trees, VREF tap |
| Ramp buffer | cells/ramp_buffer.sp | Miller two-stage unity-gain buffer, PMOS input pair, rppd nulling resistor |
| VREF buffer | cells/vref_buffer.sp | Unity-gain buffer of the VREF tap with its cmim decoupling |
| Level shifters, tap delay | cells/level_shifter.sp, cells/tap_delay.sp | 1.2 V to 3.3 V shifters; the tap select lines pass a delay δ so that FBSW opens before the bus moves |
| Sequencer | rtl/sequencer.sv | Phases, Gray tap codes, SYNC register with coarse and fine flags, D1 and D2 counters, code and VALID |

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | Analog rail |
| VDDL | supply | 1.08 to 1.32 V | Logic rail, comparator's output inverter, level shifters' inputs |
| VSS | supply | 0 V | Ground |
| VRT, VRB | input | 1.53125 V, 0.5 V | String references from the chip's reference buffer; the string draws about 228 uA |
| IBIAS | input | 10 uA into the IP | Bias of the comparator and both buffers |
| VIN | input | 1.0 to 2.0 V | Column line |
| CLK | input | 50 MHz, VDDL | Conversion clock |
| RST_N | input | VDDL | Asynchronous reset, active low; the sequencer leaves reset on the second rising edge after its release |
| CODE[9:0] | output | VDDL | Code of the last conversion |
| VALID | output | VDDL | One-cycle strobe at the first edge of the next conversion, with CODE |

## Operating conditions

| Quantity | Range |
|---|---|
| Analog supply VDDA | 3.0 to 3.6 V |
| Logic supply VDDL | 1.08 to 1.32 V |
| Temperature | −20 to 85 C |
| Input span | 1.0 to 2.0 V (1 LSB = 0.977 mV) |
| Clock | 50 MHz, 128 cycles a conversion |
| Load on the ramp bus | 5 pF to VREF standing for the other columns, plus each column's CH |

The sign-off corners are tt (3.3 V, 27 C, logic 1.2 V), ss_cold (3.0 V, −20 C, 1.08 V, resistors
and capacitors at their worst case), ss_hot (3.0 V, 85 C, 1.08 V, worst case) and ff_hot (3.6 V,
85 C, 1.32 V, best case).

After power-up a conversion is valid only once VREF has settled on the VREF buffer's offset loop,
which takes up to 230 us from the rise of the supplies (VREF within 0.5 LSB of its final value
after 216, 207, 230 and 220 us at tt, ss_cold, ss_hot and ff_hot; schematic of the ramp generator
with the tap code at its reset value, `make startup` on commit 22381c8), and VALID does not wait
for it.

## Conversion timing

Cycle n starts at rising edge n of the conversion. Switches that act at n.5 act on the falling edge.

| Cycles | Ramp bus | Switches and logic |
|---|---|---|
| 0 | Auto-zero level (1.03125 V) | SADC2 and MR open; CODE and VALID of the previous conversion |
| 0.5 | | AZ, FBSW and SADC1 close |
| 1 to 15 | | MS tracks VIN |
| 15.5 | | AZ opens: the sampling instant |
| 16 | Parking level, 1.5 V | MS opens |
| 17 | | MR ties P to VREF until cycle 127 |
| 24 to 55 | Coarse level i in cycle 24 + i, 31.25 mV a step | SYNC samples CMP from edge 25; the first trip opens FBSW and stops D1 |
| 56 | Slews to fine level 0 | An untripped column opens FBSW with D1 = 31 |
| 60, 61 | | SADC1 opens, SADC2 closes |
| 64 to 127 | Fine level j in cycle 64 + j, LSB/γ a step | The first trip sampled from edge 65 stops D2; no trip gives D2 = 63 |

The tap code reaches the bus through the tap delay δ (3.1 ns to the start of the bus's move at
tt, from the model bench's step fit), so FBSW, which the routed sequencer drives within 1.22 ns of
the edge at its slow corner, opens before the bus moves.

## Results

Every figure is from the CI run of commit c983ba9 (`signoff run signoff/adc.toml` on a clean
clone), with the column slice drawn and extracted and the ramp generator, level shifters and tap
delays as schematics, and the sequencer's routed output delays. Mismatch rows give 3 sigma of 16
samples about the mean. The noise is an estimate from .noise, as ngspice has no periodic noise
analysis.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Boundary conversions against ideal after the mid-scale offset, LSB | ±1 | 1.123 | 1.077 | 0.962 | 0.779 | extracted slice |
| Coarse decision error on the generator's bus, LSB, with mismatch | ≤ 8 | 5.06 | 5.73 | 8.34 | 4.98 | extracted slice |
| Level held on CH, spread over five levels, LSB, with mismatch | ≤ 0.5 | 0.70 | 0.69 | 1.07 | 1.18 | extracted slice |
| Sampler SFDR, 195 kHz full-span sine, dB | ≥ 68 (74 stretch) | 79.6 | 79.5 | 76.4 | 82.2 | extracted slice |
| Comparator input noise after auto-zero, uV rms | ≤ 250 | 197.9 | 194.0 | 223.2 | 207.5 | comparator schematic, .noise estimate |
| Ramp settling of a coarse step to 0.5 LSB, ns | ≤ 20 | 14.2 | 17.9 | 21.0 | 16.1 | extracted slice |
| Ramp buffer phase margin, deg (coarse tree) | ≥ 60 | 68.8 | 75.6 | 72.0 | 60.8 | schematic |
| VREF buffer phase margin, deg | ≥ 60 | 81.1 | 80.9 | 82.7 | 81.1 | schematic |
| Power, ramp generator and one column, mW | ≤ 5 | 4.32 | | | | extracted slice |
| DNL, LSB | ±0.5 | 0.127 | 0.055 | 0.098 | 0.222 | model |
| Missing codes | 0 | 0 | 0 | 0 | 0 | model |
| INL against the end-point line, LSB | ±1 | 0.330 | 0.155 | 0.437 | 0.286 | model |
| SNDR, 500 LSB sine at 194.7 kHz, dB | ≥ 58 (stretch) | 59.86 | 60.09 | 59.28 | 59.69 | model |
| Model against transistors on the boundary conversions, LSB | ≤ 1 | 0.075 | 0.569 | 0.046 | 0.058 | model and extracted slice |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL in Icarus |
| Setup and hold slack, ns; routing violations | ≥ 0; 0 | 0.079, 0.069; 0 | | | | routed sequencer, slow and fast Liberty, 5 % derate |
| Column slice area, um² | reported | 29,643 | | | | drawn slice (slice configuration, CI run of commit 674d410) |

The coarse decision error is measured on the ramp generator's own bus and VREF and misses its row at ss_hot (design note on the comparator).

## Curves

The curves are drawn by doc/plots.py from the model bench's records and parameter files, one
folder a corner (`python3 doc/plots.py FOLDER --source RUN`, for example on
build/signoff/adc/spec/model after a sign-off run), and each names the runs it was drawn from. The
layout is drawn by layout/render.py. The PNG files are generated and committed with their
generators.

The model's DNL and INL at tt, from its transition levels with the noise off. The INL is taken
against the end-point line, so the range compression that the string's current makes in the
reference pins (a gain error of about 2 LSB over the span) is not in it.

![DNL and INL of the model at tt](plots/linearity.png)

The spectrum of the model's 2048 conversions of a 500 LSB sine at 194.7 kHz, with the comparator's
noise estimate and the kT/C noise on.

![Spectrum of the model at tt](plots/spectrum.png)

The level held on CH against the ideal coarse level at each corner, as the model takes it from the
block simulations (DC bus level plus the hold deck's error at five levels), less its mean. The
slope is the same range compression; the string's random error is not drawn here.

![Held level against the coarse level](plots/held_level.png)

A coarse step of 32 LSB at VCOMP from the clock edge, the first-order fit of the model's step
simulation at each corner. The dashed line is the 0.5 LSB of the ramp_settling row.

![Coarse step settling](plots/settling.png)

The drawn column slice (sampler, comparator and ramp-hold network), 168.5 um × 175.9 um.

![Column slice layout](slice_layout.png)

## Not met

The figures below miss their limits in the runs named above. The design notes on the open rows
record three attempts at each, and signoff/pending lists them.

- Boundary conversions: 1.123 LSB at tt and 1.077 LSB at ss_cold against ±1 LSB. About 1.0 LSB of
  it is the string's 228 uA in the 5 ohm that the benches give each reference pin, a gain error
  common to coarse and fine levels.
- Level held on CH: 0.69 to 1.18 LSB against 0.5 LSB. At ss_hot VCOMP still trails the bus when
  FBSW opens.
- Ramp settling: 21.0 ns at ss_hot against 20 ns.
- VCOMP level spread (a line of the hold budget): 0.204 LSB at ss_cold and 0.403 LSB at ss_hot
  against 0.2 LSB.
- Fine-window shift (a line of the redundancy budget): −3.008 LSB at ff_hot against ±3 LSB.
- The ramp buffer's phase margin with the fine tree selected is 57.6 degrees at ff_hot; the
  stability row is measured with the coarse tree.
- Coarse decision error: 8.34 LSB at ss_hot against 8 LSB, with mismatch. A coarse step near the
  top of the string reaches the column late at that corner, through the tree and the ramp buffer
  (design note on the comparator). It lies within the fine window's 16 LSB of redundancy, but
  above the 8 LSB line that the redundancy budget gives it.
