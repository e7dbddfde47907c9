# Real-number model of the column

model/adc_model.sv is one column and its share of the ramp generator, written as the equations
of the design in volts, around the product's own sequencer (rtl/sequencer.sv, instance
logic_block). The testbench model/model_tb.sv drives it at 50 MHz and records what the model bench
needs. Its parameters come from block simulations at one corner, made by model/characterise.py
with the decks in model/decks/ and the noise bench's deck.

## Equations

The sequencer's tap code reaches the bus a tap delay after the clock edge, and the bus then moves
to the new level as a first-order step:

    bus(t) = Vnew + (Vold - Vnew) exp(-(t - t_edge - tap_delay) / tau)

Vnew is the level that the string and ramp buffer give for that code at DC (coarse_level_v,
fine_level_v, park_level_v and az_level_v), plus the string's random error. That error is a
seeded draw of every unit of the string (30 coarse units and 93 fine units of 1/31 coarse), each
with the relative sigma that the kit's rppd mismatch gives its drawn area, so a tap moves with the
units below and above it. VREF is the VREF tap's level, with the same draw.

After auto-zero the comparator sees

    d = (VCOMP - VAZ) - (VREF - VIN_s)

the change of its ramp-side gate less that of its input-side gate, and it trips once d falls below
its offset. While FBSW is closed VCOMP is the bus. When FBSW opens at coarse level i, CH keeps

    held = coarse_level(i) + hold_error(i)

where hold_error holds FBSW's charge and what is left of the settling, interpolated between the
five levels of the hold deck. Once SADC2 has closed, VCOMP = held + γ (bus − VREF), so the fine
ramp reaches VCOMP scaled by γ. The offset and the delay of the comparator are tables against the
input (levels 0, 15 and 31) and the overdrive (0.25 to 8 mV), one for the coarse ramp, taken on a
step of 31.25 mV, and one for the fine ramp, taken on a step of one LSB. The delay runs from the
moment d crosses the offset, and the SYNC register sees the trip at the first rising edge after
it. VIN_s is
the input at the sampling instant plus the sampler's departure from a straight line and, for the
sine alone, a seeded noise draw of the noise bench's figure.

## The sampler's error counted twice

The first run of the model bench at tt put every boundary code about 8 LSB above the transistor
run's. The sampler deck reads V(P) − V(GI) before MR closes, about −8 mV at tt, and the model added
it to the input. That charge does not reach the trip in full: about 4 mV of it is the parking step
kicking GI through the unbalanced comparator, which returns when the comparator balances, and the
comparator's offset is measured through the whole sampling sequence, so it holds what does reach
the trip. The model now adds only the sampler's departure from a straight line between the
comparator's three inputs (about 0.24 mV of curvature and slope over the span at tt is left to
the offset table).

## The fine trip one LSB late

With the sampler mended, the model's resolved inputs at tt were still 0.93 to 1.05 LSB above the
transistors' (agreement 1.053 LSB against the 1 LSB row, `signoff sim` of the model bench at tt,
working tree on top of commit 26d2905). The transistors' fine trips agreed on a threshold 0.04 mV
from the comparator's auto-zeroed value, while the model needed 1.6 mV past its offset to trip
within a cycle. Its only delay table had been taken on steps of a whole coarse step, from which
the comparator needs 12 ns to answer 1 mV. In the fine ramp each step is one LSB and the
comparator arrives near its balance, so it answers sooner. The delay deck now takes a second
table on steps of one LSB, which the model uses once SADC2 has closed.

## A sine clipped by the column's offset

The first SNDR was 50.9 dB at tt. The column's codes sit about 5.6 LSB above the input, so a sine
of 511 LSB about mid-span clipped at code 1023. The bench's sine is now 500 LSB, 12 LSB inside
each end of the span.

## Records

The bench takes DNL, INL and missing codes from transition levels with the noise off. Each level
T[k], the least input that gives code k or more, is found by a scan in 1/4 LSB steps from −48 to
1072 LSB and bisected eight times to 1/1024 LSB. The INL's reference is the end-point line through
T[1] and T[1023], so offset and gain are removed, and its step is the LSB of both figures. A code
narrower than 2/1024 LSB is missing. The SNDR is taken from 2048 conversions of a 500 LSB sine with
1021 cycles, with the noise on. The agreement compares the resolved inputs (fractional fine trips,
as measure/boundary.py reads them) of the model and of a transistor run of the conversion bench's
three boundary inputs (x = 980.5, 992.5 and 1004.5, without its mid-scale conversion), at the
inputs that the transistor run sampled.

## The d_cosim image under a path with capitals

The first clean-clone CI of the model bench (commit b2529a2, cloned under /tmp/ci.G22J) lost its
transistor run at every corner: ngspice lowercases the path in a d_cosim model line, so the
sequencer's image was not found and VALID never rose. The bench now copies the image into the
transistor run's folder and names it there, as signoff does for its own decks (commit 4eeca09).

## One LSB late at ss_hot in an earlier generator

In the CI run of commit 4eeca09 the model agreed with the transistors within 0.070 LSB at tt and
0.046 LSB at ff_hot, but within 1.0009 LSB at ss_hot against the 1 LSB row. There its three
boundary conversions resolved 0.98 to 1.00 LSB above the transistors', and its fine trips needed
1.46 mV past the comparator's auto-zeroed value where the transistors' needed 0.08 mV, the same
signature as at tt before the fine delay table. The model was not changed. With the shorter tap
delay and the wider top-half tree switches of the ramp generator (design note on the comparator),
the CI run of commit c983ba9 gives 0.046 LSB at ss_hot and 0.569 LSB at ss_cold, and the row is met
at every corner. Why ss_hot moved was not analysed, and ss_cold rose from 0.072 LSB, so the fine
delay table taken after 200 ns one LSB above the trip stays the first suspect if the row moves
again.

## Figures

| Corner | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) | Agreement (LSB) |
|---|---|---|---|---|---|
| tt | 0.127 | 0.330 | 0 | 59.86 | 0.075 |
| ss_cold | 0.055 | 0.155 | 0 | 60.09 | 0.569 |
| ss_hot | 0.098 | 0.437 | 0 | 59.28 | 0.046 |
| ff_hot | 0.222 | 0.286 | 0 | 59.69 | 0.058 |

These are the model bench's figures in the CI run of commit c983ba9 on a clean clone.

`make model-records` (a ramp histogram of 64 hits a code and a sine of 16384 samples at each
corner) has not produced a record yet: a run of model/records.py on the parameter files of the CI
run of commit 4eeca09 was stopped before its first histogram finished, to leave the cores to CI.
