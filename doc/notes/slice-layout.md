# Column slice layout

The slice is drawn by one Magic Tcl script, layout/slice.tcl, from the kit's own generators (sg13_hv_nmos, sg13_hv_pmos and cap_cmim of the sg13g2 device library). `make layout` runs it in batch and writes build/layout/slice.gds. The script places the devices and draws every wire itself; there is no router. The capacitor array sits on top, and three rows of transistors sit below it: the two bootstrap networks with their capacitors at the bottom, the comparator and the two inverters that make late and late_b in the middle, and the switches that touch the array's nets at the top, right under the array.

![Slice layout](../slice_layout.png)

The picture is made by layout/render.py from the built GDS (`klayout -zz -r layout/render.py`). The slice is 169 um by 176 um, 29,643 um2 (slice.area_um2).

## Wiring

Every transistor has its own guard ring, tied to its body, so wells and substrate ties need no further thought. Gates come out at the top of a row and strips and rings at the bottom, each on a Metal2 stub to a Metal3 track of its net in the channel above or below the row. A net that appears in more than one channel gets one Metal4 trunk, placed as near the middle of its pins as the other Metal4 verticals allow. The array's plates come down on Metal5 lines and Metal4 drops into a channel of their own below the array.

Track order is set by hand where it matters. VCOMP runs between B and GR and away from the ramp, GR and GI are kept a track apart and off B and the first stage's outputs, and GI sits beside P as GR sits beside VCOMP. The VCOMP track below the array lies over a Metal2 strip on B, which stops short of the GR drops. A few trunks are placed by hand: GR and GI over their AZ dummies with no other trunk within 3 um, VCOMP at the left edge, and B, the ramp, VIN and the first stage's outputs clear of all three. In the channels of the comparator row, out1 and out2 take the tracks next to the row.

The switches on the quiet nets are drawn with short contacts and single vias (xmf, the pair, xmaz1 and xmaz2), so that their drain and source strips do not face each other over their whole width. The pair's and the AZ switches' strips on out1 and out3 go down to their tracks on Metal4, and FBSW has a Metal2 stub on B between its two strips.

## Couplings

The layout of commit ec91716 took the bus off VCOMP and B off the comparator inputs. The table compares it with the layout of commit 0301c3d before it, both with the earlier comparator, with the layout of commit 62fda64 (each extracted by `signoff extract` of the slice configuration, working tree on top of commit 94a0df4), and with the present layout and its larger comparator (the same command on a scratch copy, working tree on top of commit 85f247a):

| Coupling (fF) | 0301c3d | ec91716 | 62fda64 | Now |
|---|---|---|---|---|
| bus (ramp) to VCOMP | 1.96 | 0.11 | 0.11 | 0.11 |
| B to GI | 6.75 | 0.43 | 0.43 | 0.43 |
| B to GR | 4.57 | 0.41 | 0.41 | 0.41 |
| GI to out1, GR to out1 | 1.22, 1.01 | 0.25, 0.02 | 0.24, 0.03 | 0.24, 0.03 |
| GI to out3, GR to out3 | 0.38, 1.78 | 0.31, 0.45 | 0.31, 0.55 | 0.29, 0.43 |
| GI to tail, GR to tail | 3.40, 3.01 | 2.50, 2.38 | 0.41, 0.27 | 0.41, 0.27 |
| GI and GR to other nets (other than P, VCOMP and each other) | 30.4, 28.8 | 19.5, 20.3 | 18.8, 19.1 | 18.5, 18.7 |
| total wiring | 720 | 676 | 695 | 700 |

That pass swapped the strips of FBSW and of xmaz2, split FBSW's strips with a Metal2 stub on B, gave the quiet switches short contacts and raised strips, tied the pair's dummy gates in place, reordered the tracks as described above, ran B's track on beside VCOMP's over its whole length, and fixed the trunks by hand. The Metal4 shield under the CR bottom plates now stays within the Metal5 above it, because B in the gaps between units faced the GR top plates. The CH unit drawn the other way up (B on top) beside CR became an ordinary unit in the second column, and its place went to a dummy. With less on VCOMP, the trim grew from 6 um square to a full unit width over two sites. Since commit 62fda64 the tail couplings are lower again, because the pair's wells moved from the tail to VDDA. The larger comparator of the present layout moved no coupling between two nets by more than 0.12 fF and the inputs' other loads by about 0.3 fF each, and GR's load stays 0.21 fF above GI's.

The input couplings matter beyond the fine gain. GI and GR each load CS and CR with everything they see other than their own bottom-plate net, and a difference between the two loads is a gain difference between the sampled input and the ramp. Each fF of difference tilts the coarse decision by about 1 LSB between coarse levels 0 and 31. The dummy that took the old unit's place was on VSS and put GR 0.76 fF above GI. It is now a dummy on VCOMP (C below), so that GR faces its own bottom-plate net there just as GI faces P over the P dummy, and the two loads are 0.29 fF apart.

## Capacitor array

CS, CR and CH are 11.49 um by 11.49 um cmim units (about 0.2 pF) of one array of three rows and eight columns, top row first:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| row 0 | D | H | R | S | P | C | D | U |
| row 1 | D | H | R | S | S | R | H | T |
| row 2 | H | H | R | S | S | R | H | H |

S is a unit of CS (GI on the top plate, P on the bottom one), R of CR (GR, VCOMP) and H of CH (VCOMP, B). T is the site of the CH trim, which runs on into the site above it (U) and is at present 11.49 um by 25.38 um. P is a MIM dummy with both plates on P, C one with both plates on VCOMP and B under it as under CR, and D a pair of plates on B without a MIM.

CS and CR fill the four middle columns, interleaved by column, so that both have their centroid within 0.2 of a unit pitch of the other's (0.1 and 0.3 pitches left of the array's centre, 0.2 below it). CH takes the outer columns. MIM dummy units, shorted and tied to vss through a ring of Metal5 and TopMetal1, sit above and below CS and CR, and the CH columns flank them. Beside and beyond CH the dummies are plates on B, so that the CH top plates (VCOMP) face B and not ground.

The units of a column are joined plate to plate, top plate to top plate and bottom to bottom, and only the lowest unit takes its plates out, into the channels beside its column. Every channel line is Metal5. A top plate reaches its line through TopVia1 in the channel gap, because a TopMetal1 line costs about as much capacitance to substrate as it would on bare field, even over Metal5 and Metal4. A CR column shares its channel with a CH column, so VCOMP's line runs next to B's. Metal4 on B lies under the CR bottom plates and their VCOMP lines.

The two bootstrap capacitors stay in the bottom row next to their switches, away from the array, because their plates swing by volts.

## Matching in the transistor rows

The comparator's input pair and its mirror are each drawn as one generator device of ten fingers, dummy, A, A, B, B, B, B, A, A, dummy. A and B then share a centroid, and each device keeps its own drain strips. The outer strips are the common source, so a dummy has drain, source and gate on one net and drops out of the match. In the pair the dummy gates are tied to the outer strips in place. The pair's fingers are 6u/0.4u with the wells on VDDA, four for each of xmp1 (A, out1) and xmp2, and the mirror's are 0.5u/0.45u, four for xmn4 (A, out1) and four for the diode. The second stage has two fingers in each device with out2 on the middle strip. The finger counts are the schematic's, because they move the static offset. The comparator's sizes are one table at the top of the script, in the schematic's terms of total width, length and fingers.

FBSW (xmf) and its dummy (xmfd) sit side by side with the charge-compensation cmim next to them, under the array's VCOMP lines.

## Comparator loads

Each fF on out1 or out2 costs about 0.09 LSB of decision error at ss_hot (Comparator note, section Load of the drawn slice), so both nets take the tracks next to the comparator row in their channels, xmn5's gates reach out1 on the track above out2's, and the out1 trunk runs between the mirror and xmn5. Magic's wiring capacitance on the first stage's nets:

| Net (fF) | ec91716, earlier comparator | 62fda64 | Now |
|---|---|---|---|
| out1 | 15.7 | 11.3 | 11.0 |
| out2 | 8.7 | 6.8 | 6.9 |
| tail | 23.2 | 21.1 | 25.2 |
| out3 | 21.5 | 21.7 | 22.1 |

Most of out1 is the Metal4 trunk up to xmaz1 in the switch row, the 22 um of its track under the row from the pair to the trunk, and the raised strips of the pair and of xmaz1. Every wire of 0.2 to 0.4 um costs about 65 aF per um there, nearly all of it fringe, whatever its metal. The tail grew with the tail device's twelve fingers, and the comparator row now reaches 4.1 um further right, so the fixed out1 trunk (x = 62.3 um) lies just left of xmn5 instead of just right of it. A shorter out1 needs xmaz1 nearer the comparator row, which would bring GI down beside out1, the tail and out3, so the route was kept. Moving xmaz1's strip straight down to the gate track of out1 instead of through the trunk saves no length.

Decision error of the extracted slice of commit 62fda64 without mismatch (`signoff sim` of the comparator testbench, `--samples 0 -j 1`, one corner a run, from a scratch copy of the ADC configuration that reads this layout, working tree on top of commit 94a0df4):

| Corner | decision_error (LSB) | Level 0 | Level 15 | Level 31 | γ | fine_gain_error (LSB) |
|---|---|---|---|---|---|---|
| tt | 4.73 | 4.58 | 4.71 | 4.73 | 0.96716 | −0.052 |
| ss_hot | 6.70 | 6.62 | 6.70 | 6.40 | 0.96962 | +0.029 |
| ff_hot | 4.93 | 4.52 | 4.69 | 4.93 | 0.96446 | −0.142 |

With mismatch that layout missed the row, 8.68 LSB at ss_hot over 16 samples. The present layout with the larger comparator gives 5.70 LSB at ss_hot without mismatch, and 6.77, 6.86, 7.995 and 7.07 LSB at tt, ss_cold, ss_hot and ff_hot over 16 samples (same command, working tree on top of commit 85f247a). The Comparator note gives the rest of those runs.

## Ports and labels

Every port and every net that a bench probes is labelled on Metal3, on the lowest track of the net, because the extracted netlist is flat.

| Kind | Nets |
|---|---|
| Ports | vin ramp vref nbias ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b cmp vdda vddl vss |
| Probed inner nets | p gi gr vcomp b fbsw_gate out1 out2 |

## Fine gain after extraction

benches/slice_gamma.sp samples 1 V, auto-zeroes, holds VCOMP at the middle coarse level (1.5 V), opens FBSW and hands B from SADC1 to SADC2 as in the fine phase. It then steps the bus by 32 fine steps, from 16 above VREF to 16 below, so that the trip falls between the two settled levels, and prints γ = ΔV(VCOMP)/ΔV(B) and fine_gain_error_lsb = 32(γ/(31/32) − 1). On the schematic of commit 003e9f9 with its wire estimates it gives −0.008 LSB at tt, +0.078 at ss_cold and −0.116 at ff_hot (`signoff sim` of the slice configuration with `--schematic`, one run per corner, working tree on top of commit 003e9f9). The comparator testbench measures γ closer to its trip, and its 0.97045 at tt on the same schematic (+0.056 LSB, Column slice note, section A dummy that cancels) agrees within 0.07 LSB.

Extraction adds much more than the schematic's allowance of about 11 fF on VCOMP. Magic gives every TopMetal1 top plate about 1.3 fF to substrate and every shielded Metal5 bottom plate about 1 fF, so the CH top plates and the CR bottom plates alone put about 15 fF on VCOMP and 7 fF on GR. CH therefore grows from six units to seven and the trim.

| Layout (extracted, `signoff sim` of slice_gamma, working tree on top of commit 003e9f9) | CH | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| First cut, tracks to a spine of trunks at one side | 6 units | −2.31 | | |
| Local trunks, CR shared channels with CH, B under CR | 6 units | −0.65 | | |
| Metal5 lines only, units joined down their columns | 7 units | −0.27 | −0.17 | −0.38 |
| Final array of commit 003e9f9, shield and spacing rules as then | 7 units and a 6 um trim | +0.046 | +0.117 | −0.059 |

The layout of commit ec91716 with its trim of 11.49 um by 25.38 um gives −0.072 LSB at tt (`signoff sim` of the slice configuration on a copy of that layout, working tree on top of commit 94a0df4). The layout of commit 62fda64, with the redesigned comparator, the C dummy and the 0.2 um FBSW dummy and the same trim, gives −0.044 at tt, +0.031 at ss_cold and −0.137 at ff_hot (same command, one run per corner). The present layout with the larger comparator gives −0.041 at tt, +0.035 at ss_cold and −0.134 at ff_hot. `signoff run` of the slice configuration on it, working tree on top of commit 85f247a, passes: DRC clean in the kit's KLayout deck, LVS matched, 700 fF of extracted wiring, fine_gain from −0.134 to +0.035 LSB over the three corners, and the planted fault caught. The trim fills its two sites and stays as it is. The C dummy puts about 2 fF more from VCOMP to ground and 12 fF more to B (its shield), which nearly cancel in γ.

All values in the table are fine_gain_error_lsb in LSB. Its last row is also the result of `signoff run` of the slice configuration with the changed cells below (working tree on top of commit 003e9f9): DRC clean in the kit's KLayout deck, LVS matched, 720 fF of extracted wiring, and the fine_gain row met at all three corners. Each further unit of CH is worth about 0.1 LSB.

The direct coupling of B to GR and GI moves the comparator's inputs without passing through VCOMP, so the row does not see it. At 4.6 and 6.7 fF before commit ec91716 it lowered the fine gain seen by the comparator by about 0.07 LSB, and at 0.41 and 0.43 fF now it is negligible.

## Schematic for LVS

The schematic that LVS compares must hold no ideal element, so the wire estimates go, and CH gains the units drawn:

| File | Change |
|---|---|
| cells/sampler.sp | remove cw_p and its comment |
| cells/ramp_hold.sp | remove cw_vcomp, cw_b, cw_late, cw_late_b and their comment; add `xch7 vcomp b cap_cmim w=11.49u l=11.49u` and `xch8 vcomp b cap_cmim w=11.49u l=25.38u` after xch6 |
| cells/slice.sp | remove cw_gi, cw_gr, cw_ramp, cw_vref, cw_vin and their comment |

## FBSW's dummy on the extracted slice

The dummy xmfd was sized on the schematic, where the held level on a stiff ideal bus spread by 0.11 LSB. On the extracted slice of commit ec91716 the same 1u/0.45u dummy left a straight line falling with the level by 0.74 LSB, because the bus no longer reaches VCOMP (the earlier layout's 1.96 fF made the line rise instead). The dummy's channel charge grows by about W·L·Cox per volt as the held level falls, so a narrower dummy flattens the line. We read the held level with a diagnostic copy of the hold testbench that drives the bus and VREF from ideal sources, kept out of the project, through `signoff sim` of a scratch copy of the ADC configuration, `-j 1`, one corner a run, working tree on top of commit 94a0df4, on the extracted layout:

| xmfd | Corner | Levels 0, 7, 16, 24, 31 (LSB) | Spread (LSB) |
|---|---|---|---|
| 1u/0.45u, ec91716 layout, earlier comparator | tt | 48.87, 48.68, 48.46, 48.27, 48.12 | 0.74 |
| 1u/0.45u, ec91716 layout, earlier comparator | ff_hot | 47.86, 47.64, 47.38, 47.14, 46.82 | 1.04 |
| 1u/0.45u, layout of 62fda64 | tt | 48.85, 48.66, 48.44, 48.26, 48.10 | 0.75 |
| 0.5u/0.45u, layout of 62fda64 | tt | 49.59, 49.51, 49.42, 49.36, 49.31 | 0.29 |
| 0.3u/0.45u, layout of 62fda64 | tt | 49.89, 49.84, 49.81, 49.79, 49.78 | 0.10 |
| 0.15u/0.45u, layout of 62fda64 | tt | 50.09, 50.08, 50.09, 50.10, 50.12 | 0.04 |
| 0.2u/0.45u, layout of 62fda64 | tt | 50.06, 50.04, 50.04, 50.04, 50.05 | 0.025 |
| 0.2u/0.45u, layout of 62fda64 | ss_cold | 50.46, 50.44, 50.44, 50.44, 50.46 | 0.023 |
| 0.2u/0.45u, layout of 62fda64 | ff_hot | 49.56, 49.53, 49.52, 49.48, 49.29 | 0.27 |
| 0.2u/0.45u, present layout, larger comparator | tt | 50.06, 50.04, 50.04, 50.04, 50.05 | 0.026 |

The 0.5, 0.3 and 0.15 um rows changed only the dummy's width in the extracted netlist and the schematic. The last row is the same diagnostic without mismatch on the layout that `make layout` now writes, working tree on top of commit 85f247a. The dummy is now 0.2u/0.45u. At ff_hot levels 0 to 24 still lie within 0.08 LSB, but level 31 falls 0.19 LSB below level 24. The earlier layout shows the same bend at ff_hot on top of its slope, and it does not move when the bus reaches fine level 0 one cycle later, so it is not the bus's feedthrough. Its cause is still open. The common offset rose by about 1.2 LSB, which the mid-scale conversion takes out.

## Design failures

**VCOMP far above its estimate.** The first cut took every net to a spine of Metal4 trunks at the left edge, along Metal3 tracks up to 140 um long, and ran the array's top plates down on TopMetal1 lines. VCOMP had 45 fF to vss, 12 fF to P and 7 fF to late, and γ was 0.899 (−2.31 LSB). Trunks now sit near the middle of their pins, CR shares its channels with CH so that VCOMP runs beside B, B on Metal4 shields the CR bottom plates, all channel lines are Metal5 and the units of a column are joined plate to plate. With seven units and the trim, γ is 0.970 at tt.

**Implant rules at the guard ring.** With no bottom gate contact the generator put the ring within pSD.i, pSD.i1, pSD.j and pSD.j1 of the thick-oxide gates, and with 0.3 um strips it left too little Metal1 (M1.d) and a poly contact 0.16 um from the strip (M1.b). The generator now gets diff_gate_space 0.32, diff_tap_space 0.5 and gate_to_polycont 0.3, and a 0.3 um strip gets a Metal1 patch.

**Cuts missing from vias.** Vias placed at a label's position, off the 10 nm grid, came out of the GDS writer with no cut, and the layout had 97 nets where the schematic has 42. Via centres are now rounded to 10 nm.

**Dummies that stayed in the match.** Dummy fingers at the ends of dummy-A-B-B-A-dummy shared a strip with A's drain, so their drain and source were one net but their gate another, and netgen kept them. The order is now dummy-A-A-B-B-B-B-A-A-dummy with the common source outermost.

**A cmim below the generator's minimum.** The 1.14 um by 2.15 um charge-compensation cmim is under the generator's 2 um limit, which comes from its 0.2 um inset of the TopVia1 contact. It is drawn with the inset set to zero, which leaves one 0.42 um cut with 0.36 um around it.

**Notches and small shapes.** Odd widths after snapping (M2.a), the TopMetal1 tab of a bootstrap capacitor 1.4 um from its own plate (TM1.b), lone Metal3 pads (M3.d) and via pads beside a trunk (M3.b) failed DRC until wires were snapped by their edge, the tab moved out and tracks drawn 0.4 um wide.

**Bootstrap not charged in the testbench.** FBSW's bootstrap capacitor is discharged by a 0.3u/4u device, and a 9 ns open phase left its gate too low to pass the coarse step. The testbench opens FBSW for 29 ns first, as the comparator testbench does.

**Dummy gates too near the next strip.** With 0.4 um gates the strips of the pair are 0.77 um apart, and the Metal2 that tied each dummy gate to its outer strip came within 0.17 um of the next strip's via (M2.b). The tie now runs up the outer strip and across at the height of the gate contact, 0.3 um deep so that it leaves no notch at the gate's pad.

**Gate contacts below the row.** Contacting the gates of xmn5 and of the output inverter at the bottom, so that out1 and out2 would need no track above the row, took the drain stubs over the gate bars. out1 to out2 rose from 0.2 to 2.5 fF and out2 to CMP to 4 fF, and both nets grew. The gates stay contacted at the top.

**GI on the inner fingers.** Swapping the pair so that xmp1 (GI, out1) took the inner fingers of the group saved 0.8 fF on out1, but raised GR's load over GI's from 0.94 to 1.94 fF (with the VSS dummy still in place). On the extracted slice the decision error then rose from 3.71 LSB at coarse level 0 to 5.23 LSB at level 31 at tt, and adding 1.95 fF from GI to ground in the netlist flattened it to 4.58, 4.46 and 4.23 LSB. xmp1 keeps the outer fingers, and the C dummy took the rest of the difference.

## Planted fault

tests/faults/shield_on_vcomp.patch puts the via of the B shield under CR and the C dummy on the VCOMP line next to the B line. LVS still matches, since the shield is only wiring, but the shield then loads VCOMP, and the fine_gain row reads −0.37 LSB at tt, −0.26 at ss_cold and −0.50 at ff_hot (the faults check of the `signoff run` above, present layout). ss_cold alone stays inside the row.
