* VREF buffer, flipped voltage follower under a slow offset loop
* The amplifier is its own subcircuit so that the loop bench can open either loop.
.subckt vref_buffer_core inp inn out follower_drain shunt_gate nbias vdda vss

* bias, 5 uA from nbias into the PMOS reference
xmn_bias pbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_bias pbias pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* offset loop tail, 1/40 of the reference (0.125 uA) to hold the loop near 10 kHz
xmp_tail tail pbias vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, weakly inverted, 1200 um2 each, so that this buffer takes about a tenth of the
* offset budget and the ramp buffer keeps the rest. Its gate sits on the fine section of the
* string, where the tap impedance is lowest.
xmp_inp mirror inp tail tail sg13_hv_pmos w=120u l=10u ng=12 as=23.8p ad=20.4p ps=153.4u pd=132.7u
xmp_inn gate inn tail tail sg13_hv_pmos w=120u l=10u ng=12 as=23.8p ad=20.4p ps=153.4u pd=132.7u

* Mirror load, 80 um long so that its gm and its share of the offset stay small. Its pole
* sits near 50 kHz, five times the offset loop's crossover.
xmn_diode mirror mirror vss vss sg13_hv_nmos w=8u l=80u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.34u
xmn_mirror gate mirror vss vss sg13_hv_nmos w=8u l=80u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.34u

* 20 pF integrator. The offset loop must be far slower than a coarse ramp (640 ns), or it
* would chase the follower's droop during the ramp and spread the held levels.
xc_integrate gate vss cap_cmim w=115u l=115u

* follower supply, 24 times the reference for 120 uA
xmp_source out pbias vdda vdda sg13_hv_pmos w=96u l=1u ng=8 as=20.4p ad=16.32p ps=123.4u pd=98.72u

* flipped follower: the sensing device is wide for gm at about 30 uA, the shunt device carries
* the other 90 uA and returns every load step to out. The shunt current must stay well above
* the 60 uA that a coarse step draws at its peak, or the shunt's gm collapses and VREF recovers late.
xmp_follower follower_drain gate out out sg13_hv_pmos w=64u l=0.45u ng=4 as=16.32p ad=10.88p ps=98.04u pd=65.36u
xmn_shunt out shunt_gate vss vss sg13_hv_nmos w=24u l=0.45u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* drain load of the follower: 10 uA sink and 36 kohm, low enough to keep the shunt gate pole
* above the inner crossover
xmn_sink follower_drain nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_drain follower_drain vss vss rppd w=0.5u l=70u

* decoupling, 50 pF in ten cmim units (33,300 um2). A coarse step pulls about 3 mV out of
* it through the columns' capacitance, and the follower returns it within 15 ns.
xc_decouple1 out vss cap_cmim w=57.7u l=57.7u
xc_decouple2 out vss cap_cmim w=57.7u l=57.7u
xc_decouple3 out vss cap_cmim w=57.7u l=57.7u
xc_decouple4 out vss cap_cmim w=57.7u l=57.7u
xc_decouple5 out vss cap_cmim w=57.7u l=57.7u
xc_decouple6 out vss cap_cmim w=57.7u l=57.7u
xc_decouple7 out vss cap_cmim w=57.7u l=57.7u
xc_decouple8 out vss cap_cmim w=57.7u l=57.7u
xc_decouple9 out vss cap_cmim w=57.7u l=57.7u
xc_decouple10 out vss cap_cmim w=57.7u l=57.7u

* wire estimates
cw_gate gate vss 5f
cw_follower_drain follower_drain vss 3f
cw_out out vss 30f
.ends vref_buffer_core

.subckt vref_buffer inp out nbias vdda vss
xcore inp out out drain drain nbias vdda vss vref_buffer_core
.ends vref_buffer
