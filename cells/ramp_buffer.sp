* Ramp buffer, Miller two-stage unity-gain follower
* The amplifier is its own subcircuit so that the loop bench can break the feedback at inn.
.subckt ramp_buffer_core inp inn out nbias vdda vss

* bias, 5 uA from nbias into the PMOS reference
xmn_bias pbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_bias pbias pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, 32 times the reference for 160 uA
xmp_tail tail pbias vdda vdda sg13_hv_pmos w=128u l=1u ng=8 as=27.2p ad=21.76p ps=163.4u pd=130.7u

* Input pair, 120 um2 a side, with the body on the tail so that the well follows the input
* and the tap tree does not charge it. Each side is four instances, because the kit draws
* one length error per instance and the 1 um pair is sensitive to it.
xmp_inn1 mirror inn tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmp_inn2 mirror inn tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmp_inn3 mirror inn tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmp_inn4 mirror inn tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmp_inp1 first inp tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmp_inp2 first inp tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmp_inp3 first inp tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmp_inp4 first inp tail tail sg13_hv_pmos w=30u l=1u ng=2 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* Mirror load, 80u x 3u. It is wide so that its gate sits near 0.9 V, which leaves the pair
* enough drain voltage at the 0.5 V bus level. A narrower mirror drops the pair out of
* saturation there and bends the lowest levels by up to 1 LSB.
* The output side is 0.45 % wider. The output stage holds first about 0.13 V below mirror,
* and the extra width cancels the systematic offset of -0.55 mV that this leaves.
xmn_diode mirror mirror vss vss sg13_hv_nmos w=80u l=3u ng=4 as=20.4p ad=13.6p ps=122u pd=81.36u
xmn_mirror first mirror vss vss sg13_hv_nmos w=80.36u l=3u ng=4 as=20.49p ad=13.66p ps=122.5u pd=81.72u

* output stage, 150 times the reference for 780 uA and about 9 mS
xmp_load out pbias vdda vdda sg13_hv_pmos w=600u l=1u ng=30 as=108.8p ad=102p ps=650.9u pd=610.2u
xmn_out out first vss vss sg13_hv_nmos w=300u l=0.45u ng=30 as=54.4p ad=51p ps=330.9u pd=310.2u

* Miller compensation, 1.35 pF and 1.6 kohm. The zero sits near the output pole. A larger
* resistor lifts the crossover and the margin but leaves a closed-loop doublet whose tail
* costs several ns of settling.
xr_null first miller vss rppd w=2u l=12.1u
xc_miller miller out cap_cmim w=30u l=30u

* wire estimates
cw_first first vss 10f
cw_tail tail vss 10f
cw_out out vss 30f
.ends ramp_buffer_core

.subckt ramp_buffer inp out nbias vdda vss
xcore inp out out nbias vdda vss ramp_buffer_core
.ends ramp_buffer
