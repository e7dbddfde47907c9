Level held on CH at five coarse levels, through the ramp generator, level shifters and phases
.include cells/slice.sp
.include cells/adc.sp

* One transient a level, each from its own operating point (alterparam and reset). The bus sits
* on the level above, steps to the level at edge LEAD, where FBSW still follows it, and FBSW
* opens one cycle later as the SYNC register would, while the bus moves to the level below. Level
* 31 follows a cycle later and fine level 0 three cycles after that, which is the slew of edge
* 56. VCOMP is read four cycles after the slew, where SADC1 would open. At the fit level the bus
* starts two levels above and steps to the level above at edge 1, which gives the tap-path fit.
.param level=0 lead=1 fit_level=16
.param above={level > 0.5 ? level - 1 : 63}
.param start={lead > 1.5 ? (level > 1.5 ? level - 2 : 63) : above}
.param below={level < 30.5 ? level + 1 : 31}
.param period=20n lag=0.22n edge_rise=0.1n
.param t1={lead > 1.5 ? (lead - 2)*period + lag : lag} t_level={lead*period + lag}
.param t_open={(lead + 1)*period + lag} t_last={(lead + 2)*period + lag} t_fine={(lead + 5)*period + lag}
.csparam period={period}
.csparam lag={lag}
.csparam edge_rise={edge_rise}
.csparam fit_level={fit_level}

* Gray bit of a level; 63 gives the parking address 100000
.func graybit(code, bit) {abs(floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit + 1))
+ - floor(code/pow(2, bit + 1)) + 2*floor(code/pow(2, bit + 2)))}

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

* Phases at the logic rail through the sequencer's 1 kohm output
* AZ stays open, because the comparator plays no part in the held level. FBSW closes right after
* the operating point, so that its bootstrap capacitor starts charged.
vaz az_source 0 0
vms ms_source 0 0
vmr mr_source 0 {vdd_logic}
vfbsw fbsw_source 0 pwl(0 0 {lag} 0 {lag + edge_rise} {vdd_logic} {t_open} {vdd_logic}
+ {t_open + edge_rise} 0)
vsadc1 sadc1_source 0 {vdd_logic}
vsadc2 sadc2_source 0 0
raz az_source az 1k
rms ms_source ms 1k
rmr mr_source mr 1k
rfbsw fbsw_source fbsw 1k
rsadc1 sadc1_source sadc1 1k
rsadc2 sadc2_source sadc2 1k

* Tap bits, bit 6 selecting the fine tree
vtap0 tap0_source 0 pwl(0 {vdd_logic*graybit(start, 0)} {t1} {vdd_logic*graybit(start, 0)}
+ {t1 + edge_rise} {vdd_logic*graybit(above, 0)} {t_level} {vdd_logic*graybit(above, 0)}
+ {t_level + edge_rise} {vdd_logic*graybit(level, 0)} {t_open} {vdd_logic*graybit(level, 0)}
+ {t_open + edge_rise} {vdd_logic*graybit(below, 0)} {t_last} {vdd_logic*graybit(below, 0)}
+ {t_last + edge_rise} {vdd_logic*graybit(31, 0)} {t_fine} {vdd_logic*graybit(31, 0)} {t_fine + edge_rise} 0)
vtap1 tap1_source 0 pwl(0 {vdd_logic*graybit(start, 1)} {t1} {vdd_logic*graybit(start, 1)}
+ {t1 + edge_rise} {vdd_logic*graybit(above, 1)} {t_level} {vdd_logic*graybit(above, 1)}
+ {t_level + edge_rise} {vdd_logic*graybit(level, 1)} {t_open} {vdd_logic*graybit(level, 1)}
+ {t_open + edge_rise} {vdd_logic*graybit(below, 1)} {t_last} {vdd_logic*graybit(below, 1)}
+ {t_last + edge_rise} {vdd_logic*graybit(31, 1)} {t_fine} {vdd_logic*graybit(31, 1)} {t_fine + edge_rise} 0)
vtap2 tap2_source 0 pwl(0 {vdd_logic*graybit(start, 2)} {t1} {vdd_logic*graybit(start, 2)}
+ {t1 + edge_rise} {vdd_logic*graybit(above, 2)} {t_level} {vdd_logic*graybit(above, 2)}
+ {t_level + edge_rise} {vdd_logic*graybit(level, 2)} {t_open} {vdd_logic*graybit(level, 2)}
+ {t_open + edge_rise} {vdd_logic*graybit(below, 2)} {t_last} {vdd_logic*graybit(below, 2)}
+ {t_last + edge_rise} {vdd_logic*graybit(31, 2)} {t_fine} {vdd_logic*graybit(31, 2)} {t_fine + edge_rise} 0)
vtap3 tap3_source 0 pwl(0 {vdd_logic*graybit(start, 3)} {t1} {vdd_logic*graybit(start, 3)}
+ {t1 + edge_rise} {vdd_logic*graybit(above, 3)} {t_level} {vdd_logic*graybit(above, 3)}
+ {t_level + edge_rise} {vdd_logic*graybit(level, 3)} {t_open} {vdd_logic*graybit(level, 3)}
+ {t_open + edge_rise} {vdd_logic*graybit(below, 3)} {t_last} {vdd_logic*graybit(below, 3)}
+ {t_last + edge_rise} {vdd_logic*graybit(31, 3)} {t_fine} {vdd_logic*graybit(31, 3)} {t_fine + edge_rise} 0)
vtap4 tap4_source 0 pwl(0 {vdd_logic*graybit(start, 4)} {t1} {vdd_logic*graybit(start, 4)}
+ {t1 + edge_rise} {vdd_logic*graybit(above, 4)} {t_level} {vdd_logic*graybit(above, 4)}
+ {t_level + edge_rise} {vdd_logic*graybit(level, 4)} {t_open} {vdd_logic*graybit(level, 4)}
+ {t_open + edge_rise} {vdd_logic*graybit(below, 4)} {t_last} {vdd_logic*graybit(below, 4)}
+ {t_last + edge_rise} {vdd_logic*graybit(31, 4)} {t_fine} {vdd_logic*graybit(31, 4)} {t_fine + edge_rise} 0)
vtap5 tap5_source 0 pwl(0 {vdd_logic*graybit(start, 5)} {t1} {vdd_logic*graybit(start, 5)}
+ {t1 + edge_rise} {vdd_logic*graybit(above, 5)} {t_level} {vdd_logic*graybit(above, 5)}
+ {t_level + edge_rise} {vdd_logic*graybit(level, 5)} {t_open} {vdd_logic*graybit(level, 5)}
+ {t_open + edge_rise} {vdd_logic*graybit(below, 5)} {t_last} {vdd_logic*graybit(below, 5)}
+ {t_last + edge_rise} {vdd_logic*graybit(31, 5)} {t_fine} {vdd_logic*graybit(31, 5)} {t_fine + edge_rise} 0)
vtap6 tap6_source 0 pwl(0 0 {t_fine} 0 {t_fine + edge_rise} {vdd_logic})
rtap0 tap0_source tap0 1k
rtap1 tap1_source tap1 1k
rtap2 tap2_source tap2 1k
rtap3 tap3_source tap3 1k
rtap4 tap4_source tap4 1k
rtap5 tap5_source tap5 1k
rtap6 tap6_source tap6 1k

* the column, its ramp generator and level shifters, and the rest of the array
xadc vin vrt vrb ibias az ms mr fbsw sadc1 sadc2 tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ cmp ramp vref vdda vddl 0 adc
xcolumns ramp vref cap_cmim w=57.74u l=57.74u
ccmp cmp 0 10f

* A 1 Tohm leak on every node, without which the string's nodes can be singular at the operating
* point. KLU takes a fifth off the run time with the string and gives the same levels to 0.1 uV.
.option rshunt=1e12 klu

* Floating nodes and latches at the operating point
* FBSW and AZ are open at time zero, so VCOMP, GI and GR have no DC path. The latches of the
* level shifters and tap delays are hinted at the states of their inputs, because a failed
* operating point falls back to a transient one that can leave a latch in the wrong state.
.ic v(xadc.xslice.vcomp)={start > 62.5 ? 1.5 : 1.5 - (start + 1)/32} v(xadc.xslice.gi)=0.8
+ v(xadc.xslice.gr)=0.8 v(xadc.xslice.p)=1.46875 v(xadc.xslice.b)=1.46875
.nodeset v(xadc.az_h)=0 v(xadc.az_hb)={vdd} v(xadc.xshift_az.q_b)={vdd} v(xadc.xshift_az.in_b)={vdd_logic}
.nodeset v(xadc.ms_h)=0 v(xadc.ms_hb)={vdd} v(xadc.xshift_ms.q_b)={vdd} v(xadc.xshift_ms.in_b)={vdd_logic}
.nodeset v(xadc.mr_h)={vdd} v(xadc.mr_hb)=0 v(xadc.xshift_mr.q_b)=0 v(xadc.xshift_mr.in_b)=0
.nodeset v(xadc.fbsw_h)=0 v(xadc.fbsw_hb)={vdd} v(xadc.xshift_fbsw.q_b)={vdd} v(xadc.xshift_fbsw.in_b)={vdd_logic}
.nodeset v(xadc.sadc1_h)={vdd} v(xadc.sadc1_hb)=0 v(xadc.xshift_sadc1.q_b)=0 v(xadc.xshift_sadc1.in_b)=0
.nodeset v(xadc.sadc2_h)=0 v(xadc.sadc2_hb)={vdd} v(xadc.xshift_sadc2.q_b)={vdd} v(xadc.xshift_sadc2.in_b)={vdd_logic}
.nodeset v(xadc.xgenerator.xdelay_tap0.q)={vdd*graybit(start, 0)} v(xadc.xgenerator.xdelay_tap0.q_b)={vdd*(1 - graybit(start, 0))}
+ v(xadc.xgenerator.xdelay_tap0.slow)={vdd*graybit(start, 0)} v(xadc.xgenerator.xdelay_tap0.slow_b)={vdd*(1 - graybit(start, 0))}
.nodeset v(xadc.xgenerator.xdelay_tap1.q)={vdd*graybit(start, 1)} v(xadc.xgenerator.xdelay_tap1.q_b)={vdd*(1 - graybit(start, 1))}
+ v(xadc.xgenerator.xdelay_tap1.slow)={vdd*graybit(start, 1)} v(xadc.xgenerator.xdelay_tap1.slow_b)={vdd*(1 - graybit(start, 1))}
.nodeset v(xadc.xgenerator.xdelay_tap2.q)={vdd*graybit(start, 2)} v(xadc.xgenerator.xdelay_tap2.q_b)={vdd*(1 - graybit(start, 2))}
+ v(xadc.xgenerator.xdelay_tap2.slow)={vdd*graybit(start, 2)} v(xadc.xgenerator.xdelay_tap2.slow_b)={vdd*(1 - graybit(start, 2))}
.nodeset v(xadc.xgenerator.xdelay_tap3.q)={vdd*graybit(start, 3)} v(xadc.xgenerator.xdelay_tap3.q_b)={vdd*(1 - graybit(start, 3))}
+ v(xadc.xgenerator.xdelay_tap3.slow)={vdd*graybit(start, 3)} v(xadc.xgenerator.xdelay_tap3.slow_b)={vdd*(1 - graybit(start, 3))}
.nodeset v(xadc.xgenerator.xdelay_tap4.q)={vdd*graybit(start, 4)} v(xadc.xgenerator.xdelay_tap4.q_b)={vdd*(1 - graybit(start, 4))}
+ v(xadc.xgenerator.xdelay_tap4.slow)={vdd*graybit(start, 4)} v(xadc.xgenerator.xdelay_tap4.slow_b)={vdd*(1 - graybit(start, 4))}
.nodeset v(xadc.xgenerator.xdelay_tap5.q)={vdd*graybit(start, 5)} v(xadc.xgenerator.xdelay_tap5.q_b)={vdd*(1 - graybit(start, 5))}
+ v(xadc.xgenerator.xdelay_tap5.slow)={vdd*graybit(start, 5)} v(xadc.xgenerator.xdelay_tap5.slow_b)={vdd*(1 - graybit(start, 5))}
.nodeset v(xadc.xgenerator.xdelay_tap6.q)=0 v(xadc.xgenerator.xdelay_tap6.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap6.slow)=0 v(xadc.xgenerator.xdelay_tap6.slow_b)={vdd}

* simulator settings of the hold bench's resolution study
.param reltol_run=1e-4 chgtol_run=1e-14 step_run=0.2n
.csparam reltol_run={reltol_run}
.csparam chgtol_run={chgtol_run}
.csparam step_run={step_run}

.control
set num_threads=1
set numdgt=10
option reltol=$&reltol_run chgtol=$&chgtol_run
save v(xadc.xslice.vcomp) v(xadc.xslice.b) v(ramp) v(vref)
foreach level 0 7 16 24 31
  let lead = 1
  if $level eq fit_level
    let lead = 3
  end
  alterparam level = $level
  alterparam lead = $&lead
  reset
  let stop = (lead + 9)*period + 0.5n
  tran 0.1n $&stop 0 $&step_run

  * held level before SADC1 opens, and the switch states before FBSW opens
  let read_at = (lead + 9)*period
  let open_at = (lead + 1)*period
  meas tran held_$level find v(xadc.xslice.vcomp) at=$&read_at > /dev/null
  meas tran b_read_$level find v(xadc.xslice.b) at=$&read_at > /dev/null
  meas tran vref_read_$level find v(vref) at=$&read_at > /dev/null
  meas tran vcomp_open_$level find v(xadc.xslice.vcomp) at=$&open_at > /dev/null
  meas tran bus_open_$level find v(ramp) at=$&open_at > /dev/null
  print held_$level b_read_$level vref_read_$level vcomp_open_$level bus_open_$level

  * VCOMP over the step into the level above, from the tap input's edge at half the logic rail
  * to the next tap edge
  if lead > 1.5
    wrdata step.txt v(xadc.xslice.vcomp)
    let step_edge = period + lag + edge_rise/2
    let step_end = lead*period + lag
    let step_level = $level - 1
    print step_edge step_end step_level
  end
end
.endc
.end
