Level held on CH at five coarse levels of one column, with one mismatch draw
.include cells/slice.sp
.include cells/adc.sp

* One column on the real ramp generator holds each level in a short run of its own. The run
* starts from an operating point on the level above it, steps to the level at edge 3 and opens
* FBSW at edge 4, as the SYNC register would, while the bus moves on to the next level. At edge 5
* the bus jumps to level 31, so that every level sees the same slew to fine level 0 at edge 8.
* SADC1 opens 4 cycles and SADC2 closes 5 cycles after the slew, as at edges 56, 60 and 61 of a
* conversion, and VCOMP is read 2.9 cycles after SADC2 closes, with the fine-phase offset of
* 47 LSB common to every level. Level 31 opens FBSW and slews at edge 4, as at edge 56. The
* phases are PWL sources at the logic rail through the real level shifters and tap delays,
* because d_cosim runs once per ngspice run and the five levels must share one mismatch draw.
.param level=0 period=20n
* the logic outputs move 0.22 ns after the clock edge, as the sequencer's do in d_cosim
.param lag=0.22n edge_rise=0.1n
.param last_coarse={level > 30.5 ? 1 : 0}
.param slew_edge={last_coarse > 0.5 ? 4 : 8}
.csparam period={period}
* simulator settings, tightened one at a time by `make hold-resolution`
.param reltol_run=1e-4 chgtol_run=1e-14 step_run=0.2n
.csparam reltol_run={reltol_run} chgtol_run={chgtol_run} step_run={step_run}

* Tap codes: bit 6 selects the fine tree, bits 5 to 0 are the Gray code of the level
.func binary_bit(n, k) {floor(n/pwr(2, k)) - 2*floor(n/pwr(2, k + 1))}
.func gray_bit(n, k) {abs(binary_bit(n, k) - binary_bit(n, k + 1))}
* address of the level above: the parking level (Gray 100000 = 63) above level 0
.param above={level < 0.5 ? 63 : level - 1}
.param below={level + 1}

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* string references from the chip's reference buffer
vvrt vrt_source 0 1.53125
rvrt vrt_source vrt 5
xcvrt vrt 0 cap_cmim w=40u l=40u
vvrb vrb_source 0 0.5
rvrb vrb_source vrb 5
xcvrb vrb 0 cap_cmim w=40u l=40u

* IBIAS from the chip's bias generator
ibias vdda ibias 10u

* column line, idle because MS stays open
vinput input_source 0 1.5
rinput input_source vin 2k
cline vin 0 2p

* Switch phases at the logic rail, through the sequencer's 1 kohm output
* AZ, MR and SADC1 start closed and FBSW open, so that the operating point has one floating node
.param t_az={1.5*period + lag} t_fbsw_close={0.5*period + lag} t_fbsw_open={4*period + lag}
.param t_sadc1={(slew_edge + 4)*period + lag} t_sadc2={(slew_edge + 5)*period + lag}
vaz az_source 0 pwl(0 {vdd_logic} {t_az} {vdd_logic} {t_az + edge_rise} 0)
vms ms_source 0 0
vmr mr_source 0 {vdd_logic}
vfbsw fbsw_source 0 pwl(0 0 {t_fbsw_close} 0 {t_fbsw_close + edge_rise} {vdd_logic}
+ {t_fbsw_open} {vdd_logic} {t_fbsw_open + edge_rise} 0)
vsadc1 sadc1_source 0 pwl(0 {vdd_logic} {t_sadc1} {vdd_logic} {t_sadc1 + edge_rise} 0)
vsadc2 sadc2_source 0 pwl(0 0 {t_sadc2} 0 {t_sadc2 + edge_rise} {vdd_logic})
raz az_source az 1k
rms ms_source ms 1k
rmr mr_source mr 1k
rfbsw fbsw_source fbsw 1k
rsadc1 sadc1_source sadc1 1k
rsadc2 sadc2_source sadc2 1k

* Tap bits: the level above until edge 3, the level until edge 4, the level below until edge 5,
* level 31 until edge 8, then fine level 0 (Gray 0). Level 31 is followed by fine level 0 at once.
.subckt tap_bit out bit=0
.param at_above={gray_bit(above, bit)} at_level={gray_bit(level, bit)}
.param at_below={last_coarse > 0.5 ? 0 : gray_bit(below, bit)}
.param at_bottom={last_coarse > 0.5 ? 0 : gray_bit(31, bit)}
vtap source 0 pwl(0 {at_above*vdd_logic} {3*period + lag} {at_above*vdd_logic}
+ {3*period + lag + edge_rise} {at_level*vdd_logic} {4*period + lag} {at_level*vdd_logic}
+ {4*period + lag + edge_rise} {at_below*vdd_logic} {5*period + lag} {at_below*vdd_logic}
+ {5*period + lag + edge_rise} {at_bottom*vdd_logic} {8*period + lag} {at_bottom*vdd_logic}
+ {8*period + lag + edge_rise} 0)
rtap source out 1k
.ends tap_bit
xtap0 tap0 tap_bit bit=0
xtap1 tap1 tap_bit bit=1
xtap2 tap2 tap_bit bit=2
xtap3 tap3 tap_bit bit=3
xtap4 tap4 tap_bit bit=4
xtap5 tap5 tap_bit bit=5
* the fine tree from the slew edge on
vtap6 tap6_source 0 pwl(0 0 {slew_edge*period + lag} 0 {slew_edge*period + lag + edge_rise} {vdd_logic})
rtap6 tap6_source tap6 1k

* the column, its ramp generator and level shifters, and the rest of the array
xadc vin vrt vrb ibias az ms mr fbsw sadc1 sadc2 tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ cmp ramp vref vdda vddl 0 adc
xcolumns ramp vref cap_cmim w=57.74u l=57.74u
ccmp cmp 0 10f

* Floating node
* With FBSW open in the operating point, VCOMP has no DC path. .ic (without uic, so only the
* operating point sees it) puts it at the level above, where the bus sits. P, GI, GR and B are
* driven through closed switches, but without their own .ic the operating point failed in 2 of
* 15 mismatch samples at tt; the first cycles let the switches settle them.
.ic v(xadc.xslice.vcomp)={above > 62.5 ? 1.5 : 1.5 - (above + 1)/32}
.ic v(xadc.xslice.p)=1.46875 v(xadc.xslice.b)=1.46875 v(xadc.xslice.gi)=0.8 v(xadc.xslice.gr)=0.8

* Latch states for the operating point
* A failed operating point falls back to a transient one, which left a level shifter's latch in
* the wrong state in one run at ss_hot (SADC2 closed in the coarse phase). The latches of the
* level shifters and tap delays are hinted at the states of their inputs at time zero.
.nodeset v(xadc.az_h)={vdd} v(xadc.az_hb)=0 v(xadc.xshift_az.q_b)=0 v(xadc.xshift_az.in_b)=0
.nodeset v(xadc.ms_h)=0 v(xadc.ms_hb)={vdd} v(xadc.xshift_ms.q_b)={vdd} v(xadc.xshift_ms.in_b)={vdd_logic}
.nodeset v(xadc.mr_h)={vdd} v(xadc.mr_hb)=0 v(xadc.xshift_mr.q_b)=0 v(xadc.xshift_mr.in_b)=0
.nodeset v(xadc.fbsw_h)=0 v(xadc.fbsw_hb)={vdd} v(xadc.xshift_fbsw.q_b)={vdd} v(xadc.xshift_fbsw.in_b)={vdd_logic}
.nodeset v(xadc.sadc1_h)={vdd} v(xadc.sadc1_hb)=0 v(xadc.xshift_sadc1.q_b)=0 v(xadc.xshift_sadc1.in_b)=0
.nodeset v(xadc.sadc2_h)=0 v(xadc.sadc2_hb)={vdd} v(xadc.xshift_sadc2.q_b)={vdd} v(xadc.xshift_sadc2.in_b)={vdd_logic}
.nodeset v(xadc.xgenerator.xdelay_tap0.q)={gray_bit(above, 0)*vdd} v(xadc.xgenerator.xdelay_tap0.q_b)={(1 - gray_bit(above, 0))*vdd}
+ v(xadc.xgenerator.xdelay_tap0.slow)={gray_bit(above, 0)*vdd} v(xadc.xgenerator.xdelay_tap0.slow_b)={(1 - gray_bit(above, 0))*vdd}
+ v(xadc.xgenerator.sel0)={gray_bit(above, 0)*vdd} v(xadc.xgenerator.sel0_b)={(1 - gray_bit(above, 0))*vdd}
.nodeset v(xadc.xgenerator.xdelay_tap1.q)={gray_bit(above, 1)*vdd} v(xadc.xgenerator.xdelay_tap1.q_b)={(1 - gray_bit(above, 1))*vdd}
+ v(xadc.xgenerator.xdelay_tap1.slow)={gray_bit(above, 1)*vdd} v(xadc.xgenerator.xdelay_tap1.slow_b)={(1 - gray_bit(above, 1))*vdd}
+ v(xadc.xgenerator.sel1)={gray_bit(above, 1)*vdd} v(xadc.xgenerator.sel1_b)={(1 - gray_bit(above, 1))*vdd}
.nodeset v(xadc.xgenerator.xdelay_tap2.q)={gray_bit(above, 2)*vdd} v(xadc.xgenerator.xdelay_tap2.q_b)={(1 - gray_bit(above, 2))*vdd}
+ v(xadc.xgenerator.xdelay_tap2.slow)={gray_bit(above, 2)*vdd} v(xadc.xgenerator.xdelay_tap2.slow_b)={(1 - gray_bit(above, 2))*vdd}
+ v(xadc.xgenerator.sel2)={gray_bit(above, 2)*vdd} v(xadc.xgenerator.sel2_b)={(1 - gray_bit(above, 2))*vdd}
.nodeset v(xadc.xgenerator.xdelay_tap3.q)={gray_bit(above, 3)*vdd} v(xadc.xgenerator.xdelay_tap3.q_b)={(1 - gray_bit(above, 3))*vdd}
+ v(xadc.xgenerator.xdelay_tap3.slow)={gray_bit(above, 3)*vdd} v(xadc.xgenerator.xdelay_tap3.slow_b)={(1 - gray_bit(above, 3))*vdd}
+ v(xadc.xgenerator.sel3)={gray_bit(above, 3)*vdd} v(xadc.xgenerator.sel3_b)={(1 - gray_bit(above, 3))*vdd}
.nodeset v(xadc.xgenerator.xdelay_tap4.q)={gray_bit(above, 4)*vdd} v(xadc.xgenerator.xdelay_tap4.q_b)={(1 - gray_bit(above, 4))*vdd}
+ v(xadc.xgenerator.xdelay_tap4.slow)={gray_bit(above, 4)*vdd} v(xadc.xgenerator.xdelay_tap4.slow_b)={(1 - gray_bit(above, 4))*vdd}
+ v(xadc.xgenerator.sel4)={gray_bit(above, 4)*vdd} v(xadc.xgenerator.sel4_b)={(1 - gray_bit(above, 4))*vdd}
.nodeset v(xadc.xgenerator.xdelay_tap5.q)={gray_bit(above, 5)*vdd} v(xadc.xgenerator.xdelay_tap5.q_b)={(1 - gray_bit(above, 5))*vdd}
+ v(xadc.xgenerator.xdelay_tap5.slow)={gray_bit(above, 5)*vdd} v(xadc.xgenerator.xdelay_tap5.slow_b)={(1 - gray_bit(above, 5))*vdd}
+ v(xadc.xgenerator.sel5)={gray_bit(above, 5)*vdd} v(xadc.xgenerator.sel5_b)={(1 - gray_bit(above, 5))*vdd}
.nodeset v(xadc.xgenerator.xdelay_tap6.q)={0*vdd} v(xadc.xgenerator.xdelay_tap6.q_b)={(1 - 0)*vdd}
+ v(xadc.xgenerator.xdelay_tap6.slow)={0*vdd} v(xadc.xgenerator.xdelay_tap6.slow_b)={(1 - 0)*vdd}
+ v(xadc.xgenerator.sel6)={0*vdd} v(xadc.xgenerator.sel6_b)={(1 - 0)*vdd}

.save v(xadc.xslice.vcomp) v(vrt) v(vrb) v(ramp) v(vref) v(xadc.xslice.b)

.control
shell rm -f hold.txt
foreach held 0 7 16 24 31
  alterparam level = $held
  reset
  option reltol=$&reltol_run chgtol=$&chgtol_run
  let slew_edge = 8
  if $held > 30
    let slew_edge = 4
  end
  let read_at = (slew_edge + 7.9)*period
  let stop = read_at + 0.5n
  tran 0.1n $&stop 0 $&step_run
  let held_volts = -1
  meas tran held_volts find v(xadc.xslice.vcomp) at=$&read_at
  meas tran vrt_volts find v(vrt) at=$&read_at
  meas tran vrb_volts find v(vrb) at=$&read_at
  if held_volts < 0
    echo "error: no held level at level $held"
    quit 1
  end

  * switch states: VCOMP on the bus before FBSW opens, B on VREF before SADC1 opens, B on the
  * bus at the read
  let before_open = 4*period
  let before_release = (slew_edge + 4)*period
  meas tran vcomp_open find v(xadc.xslice.vcomp) at=$&before_open
  meas tran bus_open find v(ramp) at=$&before_open
  meas tran b_release find v(xadc.xslice.b) at=$&before_release
  meas tran vref_release find v(vref) at=$&before_release
  meas tran b_read find v(xadc.xslice.b) at=$&read_at
  meas tran bus_read find v(ramp) at=$&read_at
  if abs(vcomp_open - bus_open) > 2m | abs(b_release - vref_release) > 2m | abs(b_read - bus_read) > 2m
    echo "error: a switch of the slice is in the wrong state at level $held (a failed operating point leaves latches so)"
    quit 1
  end
  * deviations from the nominal values in uV, because echo prints six digits
  let held_uv = (held_volts - 1.5 + ($held + 1)/32)*1e6
  let vrt_uv = (vrt_volts - 1.53125)*1e6
  let vrb_uv = (vrb_volts - 0.5)*1e6
  echo $held $&held_uv $&vrt_uv $&vrb_uv >> hold.txt
  destroy all
end
.endc
.end
