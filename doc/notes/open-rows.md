# Open rows and their attempts

The transistor rows that still miss their limits on the extracted slice, with the best figure,
what sets it and the attempts made so far. Every one stands in signoff/pending. None is
declared out of reach: the rows with three recorded attempts stay open until the whole
specification is built.

## hold_spread (at most 0.5 LSB, 3 sigma of 16 samples)

0.67 LSB at tt, 0.84 at ss_cold, 1.87 at ss_hot and 1.07 at ff_hot (clean-clone CI run of commit
674d410, with the tap trees' dummies; 0.67, 0.83, 2.60 and 1.08 before them). Without mismatch tt
gave 0.53 LSB, mostly a fall of about 0.016 LSB a level from level 7 to level 31 (table in the
design note on the whole-circuit benches). At ss_hot VCOMP still trails the bus by about 2 mV where
FBSW opens, the same lag that keeps ramp_settling open.

1. An FBSW dummy that turns off with FBSW, driven late from fbsw_b, so that its charge cancels
   FBSW's own level dependence (design note on the column slice, section A dummy that cancels).
2. The dummy narrowed to 0.2 um from the held levels of the extracted slice on a stiff bus
   (commit 62fda64): 0.025 LSB of spread at tt and 0.27 at ff_hot on that bus.
3. The ramp path: the buffer's mirror at 80 um × 3 um for its level bow, 78 dB of loop gain,
   and the string at half its resistance so that its taps recover from each Gray step (design
   notes on the ramp buffers, section Level error of the ramp path, and on the ramp string,
   section Half the string resistance).

## ramp_settling (at most 20 ns)

21.8 ns at ss_hot; 14.6 at tt, 18.5 at ss_cold and 18.2 at ff_hot (clean-clone CI run of commit
674d410; 21.7 ns at ss_hot before the tap trees' dummies). VCOMP trails the bus through FBSW and
SADC1 into about 1.8 pF of CH, with a time constant of 3.8 ns at ss_hot.

1. A faster buffer (200 uA first stage): 17.5 ns at ss_hot, but 52 degrees of phase margin at
   ff_hot, below ramp_stability.
2. A larger nulling resistor: the zero below the crossover left a doublet tail of 21.6 to
   25.8 ns at ss_hot.
3. Select lines skewed for make-before-break: 20.7 ns at tt and 28.1 ns at ss_hot.

(Design note on the ramp buffers, sections A faster ramp buffer, Level error of the ramp path
and Settling of the tap path.) A wider SADC1 (16u/32u in place of 4u/8u) cut ss_hot from 21.5
to 19.8 ns on the schematic slice in a copy of the bench; it is not drawn, and its effect on
the fine gain and the decision error is not run.

## vcomp_level_spread (at most 0.2 LSB, project row)

0.073 LSB at tt, 0.205 at ss_cold, 0.741 at ss_hot and 0.158 at ff_hot (clean-clone CI run of
commit 674d410). The dummies at the tap trees' upper Gray bits mended the outlier at the coarse
tree's root carry (0.23, 0.27, 1.03 and 0.33 LSB before them, design note on the fine trip at the
carries). Three earlier changes to the tap tree failed: switches twice as wide, switches half as
wide, and dummy gates that give every select line the load of bit 0 (design note on the ramp
string, section Half the string resistance). At ss_hot VCOMP lags the bus through FBSW and SADC1.

## fine_window_shift (within ±3 LSB, 3 sigma of 16 samples, project row)

−3.008 LSB at ff_hot and within ±2.89 LSB at tt, ss_cold and ss_hot, mean and 3 sigma (clean-clone
CI run of commit 674d410); the same buffers gave 3.46 to 3.74 LSB over the corners in the CI run of
commit a5f247c, whose netlist, without the tap trees' dummies, drew other samples. 200 seeds in
plain ngspice give 2.75 LSB. The pair in four instances with a wide mirror, the mirror trimmed for
the systematic offset, and a larger VREF pair and mirror are the three attempts (design note on the
ramp buffers, section Fine-window shift). The overage goes into the redundancy budget's margin line
(design note on the redundancy budget).

## function_typ and boundary_error (within ±1 LSB)

1.116 LSB at tt, 1.087 at ss_cold, 0.858 at ss_hot and 0.806 at ff_hot (clean-clone CI run of
commit 674d410); 1.41 LSB at tt and 0.96 to 2.03 LSB over the corners before the tap trees' dummies
(CI run of commit a5f247c). Two things set it. About 1.0 LSB at tt is the ramp generator's reference, not the slice: the string
draws 228 uA through the 5 ohm that the benches give the chip's reference buffer at each pin, and
against ideal codes at the pin voltages the same conversions are within 0.41 LSB. At ss_hot a
second whole LSB comes from a fine trip that SYNC took one edge late: the conversion at x = 992.45
crossed its threshold at fine level 24, where Gray bit 3 changes, and was taken at level 25
(`signoff sim signoff/adc.toml conversion --corner ss_hot --samples 0` on the working tree on top
of commit bdf0f15, the CI's figure of 2.029 LSB again). That is the late trip at a Gray carry of
the design note on the fine trip at the carries, which the tap trees' dummies now mend
(0.858 LSB at ss_hot in the CI run of commit 674d410).

The pin drop is the string's current times 5 ohm at each end, a span short by 2·5 ohm/R_string.
Only a string of higher resistance lowers it, and the string's taps then recover more slowly from
each Gray step (design note on the ramp string, section Half the string resistance). Three attempts,
each a conversion bench at tt and ss_hot on the extracted slice without mismatch:

| Attempt | tt (LSB) | ss_hot (LSB) | Cost | Run |
|---|---|---|---|---|
| 1. Gain trim on GI | 0.21 to 0.78 over the corners | | decision_error 9.03 LSB at ss_hot (limit 8) | design note on the comparator, section Design failures; reverted |
| 2. String at the plan's resistance (30u × 5u segments, 114 uA) | 1.088 | 0.324 | VCOMP level spread 0.79 LSB at tt and 1.03 at ss_hot, bus spread 0.58 LSB at tt (the string before commit 145bb47, ramp-string note) | working tree on top of commit bdf0f15 with the string regenerated by `cells/ramp_string.py --width 30 --length 5` |
| 3. String at twice that (21.4u × 7u segments, 59 uA) | 0.872 | 0.880 | at ff_hot ramp_settling 27.9 ns (limit 20, 18.8 with the present string) and VCOMP level spread 2.29 LSB (0.33); ramp_stability 62.5 degrees | the same, `--width 21.4 --length 7`; ramp and loop benches at ff_hot with `--samples 0` |

Attempt 3 meets both rows at tt and ss_hot (ss_cold and ff_hot were not run) and breaks the ramp
settling and level rows, which feed hold_spread, so the string stays at half the plan's resistance.
The ss_hot figure of attempt 2 is not a cure of the late trip: its column offset puts that
conversion's crossing at fine level 23, a step of bit 0. With three attempts recorded the rows stay
open until the whole specification is built; what is left is mostly the pin drop, which only a
stiffer reference at the pins than the benches' 5 ohm would remove, and that is outside this IP.

## Conversion bench time (aim of 5 minutes of CPU at tt)

9.1 minutes of CPU at tt (design note on the whole-circuit benches, section Run time).
