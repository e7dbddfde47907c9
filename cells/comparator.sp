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
* wide for gm and low noise, short to keep C_VCOMP near 35 fF; wells on the tail
xmp1 out1 gi tail tail sg13_hv_pmos w=16u l=0.75u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmp2 out3 gr tail tail sg13_hv_pmos w=16u l=0.75u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* minimum length holds the first-stage gain near 25, so out1 never saturates on a coarse step
xmn3 out3 out3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 out1 out3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Auto-zero switches
* small, with 2 V of overdrive at the 0.8 V auto-zero level
xmaz1 gi az out1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmaz2 gr az out3 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* half-size dummies take back half of the channel charge
xmdz1 gi az_b gi vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdz2 gr az_b gr vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Second stage
* the mirror's current density, so it balances at the auto-zero level of out1
xmn5 out2 out1 vss vss sg13_hv_nmos w=0.9u l=0.45u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
* one diode copy, 5 uA
xmp5 out2 pb vdda vdda sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Output inverter on the logic rail
* out2 rises into it on a trip, so it is small
xmn6 cmp out2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* only 1.08 V of gate drive at the slow corner, so wider than the NMOS
xmp6 cmp out2 vddl vddl sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends comparator
