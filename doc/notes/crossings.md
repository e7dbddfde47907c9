# Crossings beyond the sign-off corners

Each block's shortest bench, once, at the crossings of the specification's ranges that the four
sign-off corners leave out. Slow and cold is ss_cold, which CI runs. The corners are defined in
sweeps/crossings.toml, which includes signoff/adc.toml:

| Corner | Process | Analog supply (V) | Logic supply (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 | 1.08 | 85 | bcs |
| ff_cold_high | ff | 3.6 | 1.32 | −20 | bcs |
| ss_hot_bcs | ss | 3.0 | 1.08 | 85 | bcs |
| ff_hot_wcs | ff | 3.6 | 1.32 | 85 | wcs |

Command: `make crossings`, which runs `signoff sim sweeps/crossings.toml ramp loop noise hold
comparator sampler --corner ff_hot_low,ff_cold_high,ss_hot_bcs,ff_hot_wcs --samples 0 -j 4`, on
the working tree on top of commit b6f95ff (the slice extracted from `make layout`; no mismatch).
The run exits non-zero because rows miss, as listed below.

## Figures

| Bench, figure | ff_hot_low | ff_cold_high | ss_hot_bcs | ff_hot_wcs | Row |
|---|---|---|---|---|---|
| sampler, SFDR (dB) | 78.91 | 83.44 | 77.75 | 79.02 | ≥ 68, met |
| sampler, column line's own SFDR (dB) | 52.35 | 53.91 | 52.39 | 52.13 | information |
| noise, comparator input noise (uV) | 217.1 | 181.0 | 227.6 | 202.7 | ≤ 250, met |
| ramp, settling (ns) | 21.52 | 13.72 | 22.57 | 17.98 | ≤ 20, missed twice |
| ramp, tap delay δ (ns) | 2.71 | 2.37 | 3.12 | 2.93 | information |
| ramp, bus level spread (LSB) | 0.94 | 0.15 | 1.37 | 0.36 | information |
| ramp, VCOMP level spread (LSB) | 0.72 | 0.16 | 0.50 | 0.61 | ≤ 0.2, missed three times |
| ramp, VREF recovery (LSB) | 0.010 | 0.002 | 0.005 | 0.003 | ≤ 0.05, met |
| loop, ramp buffer phase margin (deg) | 60.06 | 64.35 | 60.84 | 71.73 | ≥ 60, met with no margin at ff_hot_low |
| loop, VREF buffer phase margin (deg) | 81.13 | 78.92 | 81.29 | 82.55 | ≥ 60, met |
| loop, loop gain (dB) | 76.6 | 77.8 | 77.7 | 76.6 | information |
| loop, nominal fine-window shift (LSB) | −0.03 | −0.16 | 0.23 | −0.03 | ±3 with mismatch; nominal only here |
| hold, spread without mismatch (LSB) | 0.57 | 0.87 | 1.32 | 1.01 | ≤ 0.5 with mismatch; missed already without |
| comparator, decision error, worst of levels 0, 15, 31 (LSB) | 4.26 | 3.53 | 5.08 | 4.56 | ≤ 8 with mismatch; nominal only here |
| comparator, fine un-trip at the fine start | 1 | 1 | 1 | 1 | checked |
| comparator, fine gain error (LSB) | −0.149 | −0.145 | −0.145 | 0.044 | information |

Every block converges and works at every crossing: no bench stopped, and the comparator
un-trips at the fine start everywhere.

## What misses there

- ramp_settling misses at ff_hot_low (21.5 ns) and ss_hot_bcs (22.6 ns), as it does at ss_hot.
  The low analog supply raises the tree's resistance near the top of the string.
- vcomp_level_spread misses at three crossings, as it does at every sign-off corner.
- hold_spread misses without mismatch at all four, worst at ss_hot_bcs (1.32 LSB).
- The ramp buffer's phase margin at ff_hot_low is 60.06 degrees, on its limit.

These rows are open at the sign-off corners already (design note on the open rows). The cases
are listed in signoff/pending under crossings:ramp_settling, crossings:vcomp_level_spread and
crossings:hold_spread; none is yet a row of the project's own configuration.
