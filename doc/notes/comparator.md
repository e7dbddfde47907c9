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
| xmp1, xmp2 | 24u/0.4u, 4 fingers, wells on VDDA | 22.5 uA each | gm for noise and for the sampler's SFDR, with the gate area of a 16u/0.75u pair |
| xmn3, xmn4 | 3u/0.45u, 4 fingers | 22.5 uA | minimum length keeps the first stage fast enough to recover within a coarse step |
| xmpt | 22.5u/1u, 9 fingers | 45 uA | nine copies of the bias diode |
| xmn5 | 1.45u/0.45u, 2 fingers | 10 uA | width trimmed for a static offset within 0.25 mV of zero at every corner |
| xmp5 | 5u/1u, 2 fingers | 10 uA | two copies of the bias diode |
| xmn6, xmp6 | 2u/0.45u and 1u/0.4u | | NMOS-heavy, so CMP falls quickly on a trip |

The comparator draws 60 uA from VDDA, which is 198 uW at 3.3 V and 231 uW with IBIAS, against the 0.25 mW that the plan gives the comparator and its bias.

The pair's wells are on VDDA. At coarse level 31 (x near 992) the gates sit 0.53 V below their auto-zero level while out1 returns to it, so each pair device has only its threshold voltage between gate and drain. With the wells on the tail, the earlier 16u/0.75u pair was at the edge of saturation at ff_hot (0.27 V of drain-source voltage against a saturation voltage of 0.24 V), and a shorter pair fell into triode there. The body effect lifts the tail by about 0.6 V at level 31 and by little at level 0, where the tail source has the least headroom. At level 0 and ss_cold the tail source now keeps 0.34 V above its saturation voltage, and at level 31 and ff_hot the pair keeps 0.57 V. The auto-zero level is 0.74 V at ff_hot, 0.82 V at tt and 0.89 V at ss_cold and ss_hot.

The pair and the mirror use four fingers each, so that they can be drawn in the layout's groups of eight. xmn5 has fingers as narrow as the mirror's, because the model's narrow-width terms follow the finger width (one to two fingers on a 0.6 um mirror moved the static trip by 0.9 mV at tt).

## Results

Decision error, 3 sigma of 16 mismatch samples about the mean, worst of coarse levels 0, 15 and 31 in each sample:

| Corner | decision_error (LSB) | Sigma at level 0 | at level 15 | at level 31 | fine_untrip | γ | fine_gain_error (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 4.48 | 0.68 | 0.62 | 0.79 | 1 | 0.9673 to 0.9679 | −0.048 to −0.028 |
| ss_cold | 4.40 | 0.67 | 0.57 | 0.77 | 1 | 0.9695 to 0.9700 | 0.026 to 0.042 |
| ss_hot | 4.95 | 0.66 | 0.56 | 0.74 | 1 | 0.9699 to 0.9703 | 0.036 to 0.051 |
| ff_hot | 4.82 | 0.69 | 0.72 | 0.87 | 1 | 0.9646 to 0.9652 | −0.138 to −0.117 |

The earlier comparator (16u/0.75u pair with its wells on the tail, 4u/0.45u mirror, 5 uA second stage) gave 5.77 LSB at tt and 8.14 LSB at ff_hot in the same testbench, its level 31 at ff_hot having a sigma of 1.85 LSB.

Noise after auto-zero, an estimate from .noise (the comparator noise weighted by the double sampling of the auto-zero, plus the kT/C of CS and CR):

| Corner | noise_uv | Comparator alone | kT/C of each capacitor |
|---|---|---|---|
| tt | 188.1 | 164.5 | 64.5 |
| ss_cold | 186.4 | 168.4 | 56.5 |
| ss_hot | 205.5 | 182.2 | 67.2 |
| ff_hot | 196.4 | 166.0 | 74.2 |

The earlier comparator gave 218.0, 225.2, 260.5 and 203.2 uV. The sampler testbench at tt gives an SFDR of 83.2 dB (79.9 dB for the earlier comparator, CI run of commit 785e7d9).

The gate capacitance seen at GR with GI held, from an AC run of the comparator alone at its trip point, is 22.3 to 22.8 fF over the corners, against 21.4 to 22.6 fF for the earlier comparator. This is the comparator's share of C_VCOMP, in series with CR. It grows by at most 0.9 fF (at ss_hot), about 0.02 LSB of fine gain.

All of these figures are from the schematic: this comparator with the sampler, ramp-hold network and slice of commit 003e9f9 (CH of six units, wire estimates in place), in a scratch copy of signoff/adc.toml, working tree on top of commit 0f1301e. They come from `signoff sim CONFIG comparator --corner C --samples 16 -j 2`, `signoff sim CONFIG noise --corner C` and `signoff sim CONFIG sampler --corner tt`, one corner at a time. The offsets, gate capacitances and headroom figures come from plain ngspice decks of the comparator alone, kept out of the project. The drawn slice still holds the earlier comparator, so nothing here was run on an extracted layout.

## Where the decision error comes from

Most of the decision error is the bus. The testbench drives the bus through 450 Ω into 5 pF and CH, which settles a coarse step to 0.5 LSB in about 16 ns, close to the limit of the ramp settling row. With a 45 Ω drive instead, a run kept out of the testbench, the decision error without mismatch at ss_hot falls from 2.77 to 1.03 LSB. The comparator needs about 5 ns from the input crossing to a low CMP, so it decides on the bus as it was about 5 ns before the SYNC edge, and every nanosecond of delay costs the bus's settling over that nanosecond. A 0.6 um mirror, which halves the offset from xmn4 and the flicker noise, cost 0.9 LSB at ss_hot for this reason.

The sigma at level 15 (0.56 to 0.72 LSB) is mostly the second stage. A threshold shift of one sigma on each device, applied to the comparator alone after an ideal auto-zero at ss_hot, moves the trip by 0.31 mV for xmn5 and 0.25 mV for xmn4, and by 0.41 mV for all devices together. At levels 0 and 31 the sigma is 0.1 to 0.2 LSB larger. There VIN lies 0.45 to 0.53 V from VREF, and a mismatch of CS against CR scales that difference.

## Load of the drawn slice

The extracted slice of the present layout puts about 16 fF of wiring on out1, 9 fF on out2, 23 fF on the tail and 21 fF on out3. With the earlier comparator, the testbench without mismatch at tt gives 8.0 LSB on the extracted slice (`signoff sim signoff/adc.toml comparator --corner tt --samples 0`, 8.0 LSB at level 15 with this testbench as well), against 3.0 LSB on its schematic. The same loads placed as capacitors on this comparator's schematic raise its figure at tt from 1.98 to 3.83 LSB. Of that, out1 alone accounts for 1.0 LSB and out2 for 0.5 LSB, while the tail costs nothing. Each fF on out1 or out2 costs about 0.06 LSB at tt, so the layout must keep both nets short.

## Kickback

When FBSW opens after a coarse trip, the comparator is overdriven by up to 32 LSB, and its tail sits up to 15 mV below its level at the trip point while out3 sits 14 mV above it. The charge on GR and VCOMP is then frozen, so GR moves by the coupling of these two nets through xmp2 when the comparator returns to its trip point in the fine phase. With about 12 fF to the tail and 5 fF to out3 against the 0.58 pF of CR in series with CH, that is about 0.2 LSB, and it depends on where VIN lies in the coarse bin. This is an estimate from operating points, not a measurement. The un-trip at the fine start held in every sample at every corner.

## Design failures

**The decision error at level 31 failed at ff_hot.** The earlier comparator gave 3.2 LSB without mismatch at level 15, but 8.1 LSB over 16 samples, set by level 31, because the pair was almost out of saturation with its gates 0.53 V below out1. The wells now sit on VDDA (see Sizes).

**A leak on every node moved the fine gain.** The testbench used rshunt = 100 Gohm to give the operating point a DC path, and it acted in the transient as well. Without mismatch at tt, γ reads 0.96749 without the leak and 0.96977 with it (0.075 LSB of fine gain), while the decision error moves by 0.003 LSB. The one floating node at time zero is FBSW's bootstrapped gate, which is now held by .ic for the operating point alone. No sample at any corner fell back to a transient operating point.

**The noise row failed at ss_hot** (260.5 uV). Split by device, the weighted noise of the earlier comparator came from the mirror (191 uV, thermal and flicker) ahead of the pair (143 uV). The wider, shorter pair raises gm at the same current and gate area.

**A change of finger count moved the static offset.** See Sizes. xmn5 was trimmed again on the final finger counts, and the layout must keep them.

## Testbench

The comparator testbench bisects VIN at coarse levels 0, 15 and 31 in one run, so that all three see one mismatch draw, with eight runs on a 32 LSB bracket (0.125 LSB). It prints each level's figure and the worst of them, by magnitude, as decision_error_lsb, then converts once in the middle of a level-15 bin for fine_untrip, γ and the slice power. A run takes about 34 s of CPU, against about 19 s with level 15 alone.
