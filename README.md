# desslope column ADC

A 10-bit two-step single-slope column ADC for CMOS image sensors on IHP SG13G2. Each column
converts at 390.6 kS/s, 128 cycles of a 50 MHz clock: a 5-bit coarse ramp of 32 steps, then a
6-bit fine ramp of 64 steps that spans two coarse steps. When the coarse comparison trips, the
hold capacitor CH keeps the ramp level of that step, and the fine ramp is then added on top of
it through CH, with half a coarse step of redundancy on each side. The code is
32·D1 + D2 − 16, clamped to 0..1023. The analog part runs on sg13_hv devices at 3.0 to 3.6 V and
the logic at 1.08 to 1.32 V. The input spans 1.0 to 2.0 V.

```
            VRT VRB                        IBIAS
             |   |                           |
   +---------v---v---------+   ramp bus      |
   | ramp_string (rppd)    |--sel--[ramp_buffer]--+----> 5 pF to VREF (other columns)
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

   sequencer (SystemVerilog, VDDL) --> level_shifter --> switches
                                   --> tap_delay (δ) --> tap trees
```

## Results

The rows of `signoff run signoff/adc.toml` in the CI run of commit c983ba9 on a clean clone
(2026-12-24, 5067 s for its spec check; the logic and flow benches run no corner). Its spec check
failed only on the open items, and on the open item for model_agreement, under which nothing failed
any more; that item was removed in the commit after it. Sampler, comparator and ramp-hold network
run as the drawn column slice, extracted with its capacitances; the ramp generator, bias, level
shifters and tap delays run as schematics (signoff's table labels every row "on the schematic" for
that reason). The comparator bench runs the slice on the ramp generator's own bus and VREF. The
comparator noise is an estimate from .noise on the comparator's schematic. Mismatch rows give 3
sigma of 16 samples about the mean, the end farther from zero shown (both ends for the fine-window
shift). Corners: tt (27 C, 3.3 V), ss_cold (−20 C, 3.0 V), ss_hot (85 C, 3.0 V), ff_hot (85 C, 3.6 V).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typ: boundary conversions against ideal, LSB (extracted) | ≤ 1 | 1.123 | | | | open |
| boundary_error, LSB (extracted) | ≤ 1 | 1.123 | 1.077 | 0.962 | 0.779 | open |
| power, mW (extracted) | ≤ 5 | 4.32 | | | | met |
| decision_error, LSB, 3 sigma (extracted) | ≤ 8 | 5.06 | 5.73 | 8.34 | 4.98 | open |
| hold_spread, LSB, 3 sigma (extracted) | ≤ 0.5 | 0.70 | 0.69 | 1.07 | 1.18 | open |
| sampler_sfdr, dB (extracted) | ≥ 68 (stretch 74) | 79.6 | 79.5 | 76.4 | 82.2 | met |
| comparator_noise, uV (comparator schematic) | ≤ 250 | 197.9 | 194.0 | 223.2 | 207.5 | met |
| ramp_settling, ns (extracted) | ≤ 20 | 14.2 | 17.9 | 21.0 | 16.1 | open |
| ramp_stability, deg (coarse tree; see below) | ≥ 60 | 68.8 | 75.6 | 72.0 | 60.8 | met |
| vref_stability, deg | ≥ 60 | 81.1 | 80.9 | 82.7 | 81.1 | met |
| fine_window_shift, LSB, 3 sigma (project row, extracted) | within ±3 | −2.89, +2.52 | −2.78, +2.55 | −2.74, +2.77 | −3.008, +2.48 | open |
| vcomp_level_spread, LSB (project row, extracted) | ≤ 0.2 | 0.149 | 0.204 | 0.403 | 0.151 | open |
| vref_recovery, LSB (project row, extracted) | ≤ 0.05 | 0.015 | 0.011 | 0.007 | 0.025 | met |

The model, logic and flow rows of the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| model_dnl, LSB (model) | ≤ 0.5 | 0.127 | 0.055 | 0.098 | 0.222 | met |
| model_missing_codes (model) | 0 | 0 | 0 | 0 | 0 | met |
| model_inl, LSB, end-point line (model) | ≤ 1 | 0.330 | 0.155 | 0.437 | 0.286 | met |
| model_sndr, dB (model, stretch) | ≥ 58 | 59.86 | 60.09 | 59.28 | 59.69 | met |
| model_agreement, LSB (model against transistors) | ≤ 1 | 0.075 | 0.569 | 0.046 | 0.058 | met |
| logic_bench, failures (Icarus) | 0 | 0 | | | | met |
| logic_reset, unknown outputs (Icarus) | 0 | 0 | | | | met |
| flow_setup, ns (routed, slow and fast Liberty, 5 % derate) | ≥ 0 | 0.079 | | | | met |
| flow_hold, ns (same) | ≥ 0 | 0.069 | | | | met |
| flow_drc, violations (routed) | 0 | 0 | | | | met |

The datasheet (doc/datasheet.md) describes the IP as a user picks it up, with its curves.

The planted bias fault (the IBIAS diode drawn 1 um long) is caught by ramp_stability at ff_hot
(55.8 degrees). The drawn slice signs off on its own (`signoff run signoff/slice.toml`: zero DRC
errors in the kit's KLayout deck, LVS match, fine gain within ±0.3 LSB at tt, ss_cold and ff_hot,
and its layout fault caught). It measures 168.5 um × 175.9 um, **29,643 um²**.

![Column slice as drawn by layout/slice.tcl](doc/slice_layout.png)

About 1.0 LSB of the boundary error at tt is the ramp string's 228 uA through the 5 ohm that the
benches give the chip's reference buffer at each pin; against ideal codes at the pin voltages the
conversions of an earlier run were within 0.41 LSB at the top boundary (tt, working tree on top of
commit fd0a440) and 0.09 LSB at the bottom one (ss_cold, `make boundaries` on top of commit
b6f95ff), both on the extracted slice. The tap trees now carry half-width dummies at the switches
of Gray bits 4 and 5 (and bit 3 in the fine tree): without them the fine trip at those carries came
one edge late, which had put 2.03 LSB into boundary_error at ss_hot (design note on the fine trip at
the carries). The buffers did not change, but the fine-window shift moved from
3.46 to 3.74 LSB over the corners (CI run of commit a5f247c) to the figures above: the dummies added
19 devices to the string's netlist, and the 16 samples, drawn in the order of the netlist, are other
draws. Its samples at ff_hot still reach −3.008 LSB. The stability row holds the loop at coarse level 16; with fine level 32 selected a copy
of the loop bench gives 57.6 degrees at ff_hot (`signoff sim` of that copy with `--samples 0`,
working tree on top of commit bdf0f15 with the present string; buffer and string are schematics),
which is listed in `signoff/pending`.

The open rows, their best figures and the attempts made are in the design note on the open rows;
the crossings beyond the four corners are in the design note on the crossings (run before the
dummies). The conversion bench takes about 9 minutes of CPU at tt, against an aim of 5
(`signoff sim` of that bench at tt, working tree on top of commit 0301c3d). Study runs outside
CI are make targets with their notes: `make boundaries`, `make carries`, `make load-cut`,
`make redundancy`, `make hold-resolution`, `make crossings`, `make model-records` and `make startup`
(VREF after power-up, in the datasheet).

The model (model/adc_model.sv) is one column and its share of the ramp generator, written as the
design's equations and run by the product's sequencer; the model bench (model/bench.py) takes its
parameters from block simulations at each corner and compares it with a transistor run of the
boundary conversions (design note on the model). The sequencer's bench and reset test run around
the model (tb/), and flow/run.py takes the sequencer through the kit's OpenROAD flow; its routed
delays of FBSW and the tap bits are the sequencer wrapper's output delays in the conversion and
hold benches (benches/routed_delays.inc). The planted faults are a slip in the bias cell
(ramp_stability), a slip in the sequencer's coarse window (logic_bench), one segment of the ramp
string drawn too long (model_dnl) and the slice's layout fault (signoff/slice.toml).

## Set-up

    make          # one whole conversion at typical, its codes against the ideal ones
    make check    # build from source, pytest, the sequencer cases, then signoff run on every configuration

`make check` is the test command, and `.ci/run` installs what it needs and calls it.

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45,
Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (flow/run.py looks in /opt/orfs/flow when it is unset, and says so) and the IHP
SG13G2 kit under `$PDK_ROOT`. doc/plots.py also needs matplotlib, which CI does not run. A run of
`signoff run signoff/adc.toml` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the generator of the ramp string |
| rtl/ | The sequencer |
| tb/ | Its Icarus testbench and runner |
| benches/ | ngspice testbenches, the pixel model and the d_cosim wrapper of the sequencer |
| measure/ | Measurements that a deck cannot make (SFDR, hold spread, boundary error) |
| tests/ | pytest cases of the measurements |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| model/ | The real-number model, its testbench, its bench and the block characterisation decks |
| flow/ | The sequencer's OpenROAD flow: script, configuration and constraints |
| doc/ | Datasheet and its plots, review table of the plan and the design notes |
