* Sequencer in ngspice, run by Icarus through d_cosim
* FBSW and the tap bits take the parameters of benches/routed_delays.inc, which the deck includes
.subckt sequencer_cosim clk rst_n cmp az ms mr fbsw sadc1 sadc2
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddl vss

* input pins, split between the logic rails
cpin_clk_n clk vss 2f
cpin_clk_p clk vddl 2f
cpin_rst_n rst_n vss 1f
cpin_rst_p rst_n vddl 1f
cpin_cmp_n cmp vss 1f
cpin_cmp_p cmp vddl 1f

* inputs switch at half the logic rail, so the Verilog never sees x on a clock edge
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [clk_d rst_n_d cmp_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
+ rise_delay=20p fall_delay=20p

* the compiled sequencer, built into build/rtl by tb/run.py
alogic [clk_d rst_n_d cmp_d]
+ [az_d ms_d mr_d fbsw_d sadc1_d sadc2_d
+ tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+ delay=100p

* routed delays of FBSW and the tap bits
abuffer_fbsw fbsw_d fbsw_routed_d routed_fbsw
abuffer_tap0 tap0_d tap0_routed_d routed_tap
abuffer_tap1 tap1_d tap1_routed_d routed_tap
abuffer_tap2 tap2_d tap2_routed_d routed_tap
abuffer_tap3 tap3_d tap3_routed_d routed_tap
abuffer_tap4 tap4_d tap4_routed_d routed_tap
abuffer_tap5 tap5_d tap5_routed_d routed_tap
abuffer_tap6 tap6_d tap6_routed_d routed_tap
.model routed_fbsw d_buffer rise_delay={fbsw_extra} fall_delay={fbsw_extra}
.model routed_tap d_buffer rise_delay={tap_extra} fall_delay={tap_extra}

* outputs at the logic rail
abridge_out [az_d ms_d mr_d fbsw_routed_d sadc1_d sadc2_d
+ tap0_routed_d tap1_routed_d tap2_routed_d tap3_routed_d tap4_routed_d tap5_routed_d tap6_routed_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d valid_d]
+ [%vd(az_o vss) %vd(ms_o vss) %vd(mr_o vss) %vd(fbsw_o vss) %vd(sadc1_o vss) %vd(sadc2_o vss)
+ %vd(tap0_o vss) %vd(tap1_o vss) %vd(tap2_o vss) %vd(tap3_o vss) %vd(tap4_o vss) %vd(tap5_o vss)
+ %vd(tap6_o vss) %vd(code0_o vss) %vd(code1_o vss) %vd(code2_o vss) %vd(code3_o vss)
+ %vd(code4_o vss) %vd(code5_o vss) %vd(code6_o vss) %vd(code7_o vss) %vd(code8_o vss)
+ %vd(code9_o vss) %vd(valid_o vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ t_rise=100p t_fall=100p

* output resistance of a small logic driver
rout_az az_o az 1k
rout_ms ms_o ms 1k
rout_mr mr_o mr 1k
rout_fbsw fbsw_o fbsw 1k
rout_sadc1 sadc1_o sadc1 1k
rout_sadc2 sadc2_o sadc2 1k
rout_tap0 tap0_o tap0 1k
rout_tap1 tap1_o tap1 1k
rout_tap2 tap2_o tap2 1k
rout_tap3 tap3_o tap3 1k
rout_tap4 tap4_o tap4 1k
rout_tap5 tap5_o tap5 1k
rout_tap6 tap6_o tap6 1k
rout_code0 code0_o code0 1k
rout_code1 code1_o code1 1k
rout_code2 code2_o code2 1k
rout_code3 code3_o code3 1k
rout_code4 code4_o code4 1k
rout_code5 code5_o code5 1k
rout_code6 code6_o code6 1k
rout_code7 code7_o code7 1k
rout_code8 code8_o code8 1k
rout_code9 code9_o code9 1k
rout_valid valid_o valid 1k
.ends sequencer_cosim
