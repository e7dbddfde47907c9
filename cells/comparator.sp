* Auto-zeroed two-stage comparator of the column slice
.subckt comparator gi gr az az_b nbias out1 out2 cmp vdda vddl vss

* PMOS bias
* 5 uA, the nbias density of 2.5 uA per um
xmnb pb nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 uA per square, so the tail copy needs only 0.2 V at the slow corner
xmpb pb pb vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* First stage
* nine diode copies, 22.5 uA per side
xmpt tail pb vdda vdda sg13_hv_pmos w=22.5u l=1u ng=9 as=4.65p ad=4.65p ps=28.72u pd=28.72u
* Wells on vdda, not on the tail. At coarse level 31 the gates sit 0.53 V below out1, and with
* the wells on the tail the pair left saturation at ff_hot. The body effect lifts the tail by
* about 0.6 V there and by little at level 0, where the tail source has the least headroom.
* Short and wide for gm at 22.5 uA. The gate capacitance at gr (about 22 fF) is part of C_VCOMP,
* so the gate area is kept at that of a 16u/0.75u pair.
xmp1 out1 gi tail vdda sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmp2 out3 gr tail vdda sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* Minimum length holds the first-stage gain near 30, so out1 recovers from a coarse step within
* the cycle; 0.6 um halved xmn4's offset and the flicker noise but cost 0.9 LSB of decision error
* at ss_hot. Four fingers, to interleave with the pair in groups of eight.
xmn3 out3 out3 vss vss sg13_hv_nmos w=3u l=0.45u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u
xmn4 out1 out3 vss vss sg13_hv_nmos w=3u l=0.45u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u

* Auto-zero switches
* small, with 2 V of overdrive at the 0.8 V auto-zero level
xmaz1 gi az out1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmaz2 gr az out3 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* half-size dummies take back half of the channel charge
xmdz1 gi az_b gi vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdz2 gr az_b gr vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Second stage
* 10 uA, so xmn5 can be wide enough that its threshold mismatch over the first-stage gain stays
* near 0.3 mV. Fingers as narrow as the mirror's, so that it tracks their narrow-width threshold.
* Its width is trimmed, not scaled from the mirror, to hold the static offset within 0.25 mV of
* zero at every corner (the drains of xmn5 and xmp5 sit at other voltages than the diodes).
xmn5 out2 out1 vss vss sg13_hv_nmos w=1.45u l=0.45u ng=2 as=0.493p ad=0.2755p ps=4.26u pd=2.21u
* two diode copies
xmp5 out2 pb vdda vdda sg13_hv_pmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* Output inverter on the logic rail
* NMOS-heavy, so CMP falls fast on a trip; CMP only has to rise again over the slew to the fine
* ramp, which takes eight cycles
xmn6 cmp out2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 cmp out2 vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
