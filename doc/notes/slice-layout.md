# Column slice layout

The slice is drawn by one Magic Tcl script, layout/slice.tcl, from the kit's own generators (sg13_hv_nmos, sg13_hv_pmos and cap_cmim of the sg13g2 device library). `make layout` runs it in batch and writes build/layout/slice.gds. The script places the devices and draws every wire itself; there is no router. The capacitor array sits on top, and three rows of transistors sit below it: the two bootstrap networks with their capacitors at the bottom, the comparator and the two inverters that make late and late_b in the middle, and the switches that touch the array's nets at the top, right under the array.

![Slice layout](../slice_layout.png)

The picture is made by layout/render.py from the built GDS (`klayout -zz -r layout/render.py`). The slice is 166 um by 176 um, 29,194 um2 (slice.area_um2).

## Wiring

Every transistor has its own guard ring, tied to its body, so wells and substrate ties need no further thought. Gates come out at the top of a row and strips and rings at the bottom, each on a Metal2 stub to a Metal3 track of its net in the channel above or below the row. A net that appears in more than one channel gets one Metal4 trunk, placed as near the middle of its pins as the other Metal4 verticals allow. The array's plates come down on Metal5 lines and Metal4 drops into a channel of their own below the array.

Track order is set by hand where it matters. VCOMP and GR run beside B, the ramp or each other, and GR and GI are kept a track apart. The VCOMP track below the array lies over a Metal2 strip on B.

## Capacitor array

CS, CR and CH are 11.49 um by 11.49 um cmim units (about 0.2 pF) of one array of three rows and eight columns, top row first:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| row 0 | D | D | R | S | P | K | D | D |
| row 1 | D | H | R | S | S | R | H | T |
| row 2 | H | H | R | S | S | R | H | H |

S is a unit of CS (GI on the top plate, P on the bottom one), R of CR (GR, VCOMP) and H of CH (VCOMP, B). K is a unit of CH drawn the other way up, with B on top and VCOMP at the bottom like the CR units below it. T is the spare site of the CH trim, at present a 6 um by 6 um cmim. P is a MIM dummy with both plates on P, and D a pair of plates on B without a MIM.

CS and CR fill the four middle columns, interleaved by column, so that both have their centroid within 0.2 of a unit pitch of the other's (0.1 and 0.3 pitches left of the array's centre, 0.2 below it). CH takes the outer columns. MIM dummy units, shorted and tied to vss through a ring of Metal5 and TopMetal1, sit above and below CS and CR, and the CH columns flank them. Beside and beyond CH the dummies are plates on B, so that the CH top plates (VCOMP) face B and not ground.

The units of a column are joined plate to plate, top plate to top plate and bottom to bottom, and only the lowest unit takes its plates out, into the channels beside its column. Every channel line is Metal5. A top plate reaches its line through TopVia1 in the channel gap, because a TopMetal1 line costs about as much capacitance to substrate as it would on bare field, even over Metal5 and Metal4. A CR column shares its channel with a CH column, so VCOMP's line runs next to B's. Metal4 on B lies under the CR bottom plates and their VCOMP lines.

The two bootstrap capacitors stay in the bottom row next to their switches, away from the array, because their plates swing by volts.

## Matching in the transistor rows

The comparator's input pair and its mirror are each drawn as one generator device of ten fingers, dummy, A, A, B, B, B, B, A, A, dummy. A and B then share a centroid, and each device keeps its own drain strips. The outer strips are the common source, so a dummy has drain, source and gate on one net and drops out of the match. The pair's fingers are 4u/0.75u (four for each of xmp1 and xmp2) and the mirror's 1u/0.45u, where the schematic has two 8 um fingers and one 4 um device; netgen adds parallel widths, so the match holds. The comparator's sizes are one table at the top of the script, in the schematic's terms of total width, length and fingers.

FBSW (xmf) and its dummy (xmfd) sit side by side with the charge-compensation cmim next to them, under the array's VCOMP lines.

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
| Final array above, shield and spacing rules as described | 7 units and a 6 um trim | +0.046 | +0.117 | −0.059 |

All values are fine_gain_error_lsb in LSB. The final row is also the result of `signoff run` of the slice configuration with the changed cells below (working tree on top of commit 003e9f9): DRC clean in the kit's KLayout deck, LVS matched, 720 fF of extracted wiring, and the fine_gain row met at all three corners. Each further unit of CH is worth about 0.1 LSB now and the 6 um trim about 0.02 LSB, so the trim site covers a later shift from about −0.02 LSB (no trim) to +0.08 LSB (a full unit).

The direct coupling of B to GR (4.6 fF) and to GI (6.7 fF) moves the comparator's inputs without passing through VCOMP, so the row does not see it. Together they lower the fine gain seen by the comparator by about 0.2 %, which is 0.07 LSB. The extracted GR and GI carry about 29 fF and 31 fF to nets other than VCOMP and P.

## Schematic for LVS

The schematic that LVS compares must hold no ideal element, so the wire estimates go, and CH gains the units drawn:

| File | Change |
|---|---|
| cells/sampler.sp | remove cw_p and its comment |
| cells/ramp_hold.sp | remove cw_vcomp, cw_b, cw_late, cw_late_b and their comment; add `xch7 b vcomp cap_cmim w=11.49u l=11.49u` (top plate on B) and `xch8 vcomp b cap_cmim w=6u l=6u` after xch6 |
| cells/slice.sp | remove cw_gi, cw_gr, cw_ramp, cw_vref, cw_vin and their comment |

## Design failures

**VCOMP far above its estimate.** The first cut took every net to a spine of Metal4 trunks at the left edge, along Metal3 tracks up to 140 um long, and ran the array's top plates down on TopMetal1 lines. VCOMP had 45 fF to vss, 12 fF to P and 7 fF to late, and γ was 0.899 (−2.31 LSB). Trunks now sit near the middle of their pins, CR shares its channels with CH so that VCOMP runs beside B, B on Metal4 shields the CR bottom plates, all channel lines are Metal5 and the units of a column are joined plate to plate. With seven units and the trim, γ is 0.970 at tt.

**Implant rules at the guard ring.** With no bottom gate contact the generator put the ring within pSD.i, pSD.i1, pSD.j and pSD.j1 of the thick-oxide gates, and with 0.3 um strips it left too little Metal1 (M1.d) and a poly contact 0.16 um from the strip (M1.b). The generator now gets diff_gate_space 0.32, diff_tap_space 0.5 and gate_to_polycont 0.3, and a 0.3 um strip gets a Metal1 patch.

**Cuts missing from vias.** Vias placed at a label's position, off the 10 nm grid, came out of the GDS writer with no cut, and the layout had 97 nets where the schematic has 42. Via centres are now rounded to 10 nm.

**Dummies that stayed in the match.** Dummy fingers at the ends of dummy-A-B-B-A-dummy shared a strip with A's drain, so their drain and source were one net but their gate another, and netgen kept them. The order is now dummy-A-A-B-B-B-B-A-A-dummy with the common source outermost.

**A cmim below the generator's minimum.** The 1.14 um by 2.15 um charge-compensation cmim is under the generator's 2 um limit, which comes from its 0.2 um inset of the TopVia1 contact. It is drawn with the inset set to zero, which leaves one 0.42 um cut with 0.36 um around it.

**Notches and small shapes.** Odd widths after snapping (M2.a), the TopMetal1 tab of a bootstrap capacitor 1.4 um from its own plate (TM1.b), lone Metal3 pads (M3.d) and via pads beside a trunk (M3.b) failed DRC until wires were snapped by their edge, the tab moved out and tracks drawn 0.4 um wide.

**Bootstrap not charged in the testbench.** FBSW's bootstrap capacitor is discharged by a 0.3u/4u device, and a 9 ns open phase left its gate too low to pass the coarse step. The testbench opens FBSW for 29 ns first, as the comparator testbench does.

## Planted fault

tests/faults/shield_on_vcomp.patch puts the via of the B shield under CR on the VCOMP line next to the B line. LVS still matches, since the shield is only wiring, but the shield then loads VCOMP, and the fine_gain row reads −0.39 to −0.67 LSB over the three corners (the faults check of the `signoff run` above).
