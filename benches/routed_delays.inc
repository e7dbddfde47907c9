* Output delays of the routed sequencer, from the clock pin's rising edge to the port
* FBSW takes its latest arrival and the tap bits their earliest, the order that FBSW must win.
* Figures of flow/run.py on rtl/sequencer.sv (build/flow/output_delays.txt): FBSW 1.221 ns
* and the earliest tap bit 1.022 ns at the slow Liberty corner (1.08 V), 0.500 and 0.419 ns at
* the fast one (1.32 V). Corners between them take a straight line in the logic rail, an
* estimate for tt, which has no Liberty corner in the flow.
.param routed_share={(1.32 - vdd_logic)/0.24}
.param fbsw_routed={0.500n + routed_share*(1.221n - 0.500n)}
.param tap_routed={0.419n + routed_share*(1.022n - 0.419n)}

* what the routing adds to the 0.1 ns that the benches give every logic output
.param fbsw_extra={fbsw_routed - 0.1n} tap_extra={tap_routed - 0.1n}
