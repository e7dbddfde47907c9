* Tap-select level shifter with the delay δ
.subckt tap_delay in out out_b vddl vdda vss

* input inverter on VDDL
* same sizes as in level_shifter, so both paths start alike over the corners
xmn_inv in_b in vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_inv in_b in vddl vddl sg13_hv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* latch
* 12u pull-downs beat the 1u pmos with 1.08 V of gate drive at sf, 3.6 V, -20 C
xmn_q q in_b vss vss sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn_qb q_b in vss vss sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 1u, about 5 kohm at tt against the 26 kohm below, so q and q_b drive the RC almost alike
xmp_q q q_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_qb q_b q vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay RC, 26 kohm into 20 fF of cmim and the driver gates on each side. Each ns of delay costs
* the coarse decision about 2 LSB at ss_hot, so the RC is as short as keeps the select lines
* behind FBSW's opening (0.07 ns at the slowest of the corners run, design note on the level
* shifter and tap delay).
xr_q q slow vss rppd w=0.5u l=12u b=3
xr_qb q_b slow_b vss rppd w=0.5u l=12u b=3
* The caps go to the output of the opposite driver instead of vss. Both outputs are
* static while slow and slow_b ramp, and whichever driver trips first pushes the other
* RC node past its trip point. Two drivers on two separate RC edges would otherwise
* switch 0.2 to 1.4 ns apart, because a trip point off mid-rail moves one crossing
* earlier and the other later.
xc_q slow out cap_cmim w=3.7u l=3.7u
xc_qb slow_b out_b cap_cmim w=3.7u l=3.7u

* Select-line drivers, 6u/12u for edges near 0.4 ns at tt into 100 fF of tree gates and wire.
* A tree switch near the top of the string turns on only when its gate is within a threshold
* of VDDA, so the rising edge sets when the new tap reaches the buffer.
xmn_out out slow_b vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp_out out slow_b vdda vdda sg13_hv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn_outb out_b slow vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp_outb out_b slow vdda vdda sg13_hv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends tap_delay
