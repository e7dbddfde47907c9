* Auto-zeroed two-stage comparator of the column slice
.subckt comparator gi gr az az_b nbias out1 out2 cmp vdda vddl vss

* PMOS bias
* 5 uA, the nbias density of 2.5 uA per um
xmnb pb nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 uA per square, so the tail copy needs only 0.2 V at the slow corner
xmpb pb pb vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* First stage
* twelve diode copies, 30 uA per side. out1 recovers from the previous coarse level with the
* output conductance of the first stage, so the drawn load on out1 is paid for in current.
xmpt tail pb vdda vdda sg13_hv_pmos w=30u l=1u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
* Wells on vdda, not on the tail. At coarse level 31 the gates sit 0.53 V below out1, and with
* the wells on the tail the pair left saturation at ff_hot. The body effect lifts the tail by
* about 0.6 V there and by little at level 0, where the tail source has the least headroom.
* Short and wide for gm at 30 uA. The gate capacitance at gr (about 23 fF) is part of C_VCOMP,
* so the gate area is kept at that of a 16u/0.75u pair.
xmp1 out1 gi tail vdda sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmp2 out3 gr tail vdda sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* Minimum length holds the first-stage gain near 30, so out1 recovers from a coarse step within
* the cycle; 0.6 um halved xmn4's offset and the flicker noise but cost 0.9 LSB of decision error
* at ss_hot. Narrow, to keep the drain and the second-stage gate off out1. Four fingers, to
* interleave with the pair in groups of eight.
xmn3 out3 out3 vss vss sg13_hv_nmos w=2u l=0.45u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xmn4 out1 out3 vss vss sg13_hv_nmos w=2u l=0.45u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u

* Auto-zero switches
* small, with 2 V of overdrive at the 0.8 V auto-zero level
xmaz1 gi az out1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmaz2 gr az out3 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* half-size dummies take back half of the channel charge
xmdz1 gi az_b gi vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdz2 gr az_b gr vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Second stage
* 15 uA, because out2 swings 0.8 V to the inverter's threshold into its drawn wiring. Fingers about
* as narrow as the mirror's, so that xmn5 tracks their narrow-width threshold. Its width is
* trimmed, not scaled from the mirror, to hold the static offset within 0.25 mV of zero at every
* corner (the drains of xmn5 and xmp5 sit at other voltages than the diodes).
xmn5 out2 out1 vss vss sg13_hv_nmos w=1.1u l=0.45u ng=2 as=0.374p ad=0.209p ps=3.56u pd=1.86u
* three diode copies in two fingers, so out2 stays on the middle strip
xmp5 out2 pb vdda vdda sg13_hv_pmos w=7.5u l=1u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u

* Output inverter on the logic rail
* NMOS-heavy, so CMP falls fast on a trip; CMP only has to rise again over the slew to the fine
* ramp, which takes eight cycles
xmn6 cmp out2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 cmp out2 vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
