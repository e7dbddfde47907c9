Ramp bus and VREF of the ramp generator through a coarse ramp, loaded by the array and one column
.include cells/slice.sp
.include cells/adc.sp
.include benches/pixel.sp
.include benches/routed_delays.inc

* Same time base as the comparator testbench, which replays the recorded bus and VREF
.param tck=20n t0=20n tr=0.1n
.param logic_delay=0.1n
.csparam tck={tck}
.csparam t0={t0}
.csparam tr={tr}
.csparam logic_delay={logic_delay}
.csparam tap_time={tap_routed}
.csparam vlogic={vdd_logic}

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
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* Sequencer outputs on VDDL through a small driver's 1 kohm
* The switch phases are those of the comparator testbench: the run starts in cycle -1 with MR, AZ,
* FBSW and SADC1 closed, and FBSW stays closed through the whole coarse ramp, as in a column that
* trips on level 31. The tap bits are written in the control section, with the routed delay.
vaz az_source 0 pwl(0 {vdd_logic} {t0+15.5*tck+logic_delay} {vdd_logic} {t0+15.5*tck+logic_delay+tr} 0)
vms ms_source 0 pwl(0 0 {t0+tck+logic_delay} 0 {t0+tck+logic_delay+tr} {vdd_logic}
+ {t0+16*tck+logic_delay} {vdd_logic} {t0+16*tck+logic_delay+tr} 0)
vmr mr_source 0 pwl(0 {vdd_logic} {t0+logic_delay} {vdd_logic} {t0+logic_delay+tr} 0
+ {t0+17*tck+logic_delay} 0 {t0+17*tck+logic_delay+tr} {vdd_logic})
vfbsw fbsw_source 0 pwl(0 {vdd_logic} 1n {vdd_logic} {1n+tr} 0 {t0+0.5*tck+fbsw_routed} 0
+ {t0+0.5*tck+fbsw_routed+tr} {vdd_logic})
vsadc1 sadc1_source 0 {vdd_logic}
vsadc2 sadc2_source 0 0
vtap0 tap0_source 0 0
vtap1 tap1_source 0 0
vtap2 tap2_source 0 0
vtap3 tap3_source 0 0
vtap4 tap4_source 0 0
vtap5 tap5_source 0 0
vtap6 tap6_source 0 0
rout_az az_source az 1k
rout_ms ms_source ms 1k
rout_mr mr_source mr 1k
rout_fbsw fbsw_source fbsw 1k
rout_sadc1 sadc1_source sadc1 1k
rout_sadc2 sadc2_source sadc2 1k
rout_tap0 tap0_source tap0 1k
rout_tap1 tap1_source tap1 1k
rout_tap2 tap2_source tap2 1k
rout_tap3 tap3_source tap3 1k
rout_tap4 tap4_source tap4 1k
rout_tap5 tap5_source tap5 1k
rout_tap6 tap6_source tap6 1k

* Pixel at the top of the span, so that the column stays untripped up to level 31
vpixel gate 0 3.19
xpixel gate vin vdda 0 pixel

* the generator, one column with its level shifters, and the rest of the array between the bus
* and VREF
xadc vin vrt vrb ibias az ms mr fbsw sadc1 sadc2 tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ cmp ramp vref vdda vddl 0 adc
xcolumns ramp vref cap_cmim w=57.74u l=57.74u
ccmp cmp 0 10f

* Floating node
* FBSW's bootstrapped gate has no DC path until the switch first opens, so the operating point
* holds it through .ic (without uic).
.ic v(xadc.xslice.fbsw_gate)={vdd}

* Latch states for the operating point: AZ, MR, FBSW and SADC1 closed, tap code of the
* auto-zero level (Gray 001001)
.nodeset v(xadc.az_h)={vdd} v(xadc.az_hb)=0 v(xadc.ms_h)=0 v(xadc.ms_hb)={vdd}
.nodeset v(xadc.mr_h)={vdd} v(xadc.mr_hb)=0 v(xadc.fbsw_h)={vdd} v(xadc.fbsw_hb)=0
.nodeset v(xadc.sadc1_h)={vdd} v(xadc.sadc1_hb)=0 v(xadc.sadc2_h)=0 v(xadc.sadc2_hb)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap0.q)={vdd} v(xadc.xgenerator.xdelay_tap0.q_b)=0
+ v(xadc.xgenerator.sel0)={vdd} v(xadc.xgenerator.sel0_b)=0
.nodeset v(xadc.xgenerator.xdelay_tap1.q)=0 v(xadc.xgenerator.xdelay_tap1.q_b)={vdd}
+ v(xadc.xgenerator.sel1)=0 v(xadc.xgenerator.sel1_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap2.q)=0 v(xadc.xgenerator.xdelay_tap2.q_b)={vdd}
+ v(xadc.xgenerator.sel2)=0 v(xadc.xgenerator.sel2_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap3.q)={vdd} v(xadc.xgenerator.xdelay_tap3.q_b)=0
+ v(xadc.xgenerator.sel3)={vdd} v(xadc.xgenerator.sel3_b)=0
.nodeset v(xadc.xgenerator.xdelay_tap4.q)=0 v(xadc.xgenerator.xdelay_tap4.q_b)={vdd}
+ v(xadc.xgenerator.sel4)=0 v(xadc.xgenerator.sel4_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap5.q)=0 v(xadc.xgenerator.xdelay_tap5.q_b)={vdd}
+ v(xadc.xgenerator.sel5)=0 v(xadc.xgenerator.sel5_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap6.q)=0 v(xadc.xgenerator.xdelay_tap6.q_b)={vdd}
+ v(xadc.xgenerator.sel6)=0 v(xadc.xgenerator.sel6_b)={vdd}

.control
set num_threads=1
save v(ramp) v(vref) v(xadc.xgenerator.vreftap)

* Tap bits of the sequencer from edge 0 to edge 56: the auto-zero level (14) up to edge 15, the
* parking level (63) from edge 16, coarse level n - 24 from edge n. Six Gray bits, bit 6 low.
let cycles = 57
let stride = 4*cycles + 2
let waves = vector(7*stride)
let previous = vector(7)
let code = vector(7)
let n = 0
while n < cycles
  let level = 14
  if n ge 16
    let level = 63
  end
  if n ge 24
    let level = n - 24
  end
  let bit = 0
  while bit < 6
    let code[bit] = floor(level/2^bit) - 2*floor(level/2^(bit + 1))
    let bit = bit + 1
  end
  let bit = 0
  while bit < 5
    let code[bit] = abs(code[bit] - code[bit + 1])
    let bit = bit + 1
  end
  let code[6] = 0
  if n eq 0
    let previous = code
  end
  let edge = t0 + n*tck + tap_time
  let bit = 0
  while bit < 7
    let waves[bit*stride + 4*n] = edge
    let waves[bit*stride + 4*n + 1] = previous[bit]*vlogic
    let waves[bit*stride + 4*n + 2] = edge + tr
    let waves[bit*stride + 4*n + 3] = code[bit]*vlogic
    let bit = bit + 1
  end
  let previous = code
  let n = n + 1
end
let bit = 0
while bit < 7
  let waves[bit*stride + 4*cycles] = t0 + cycles*tck + 10n
  let waves[bit*stride + 4*cycles + 1] = previous[bit]*vlogic
  let bit = bit + 1
end
let wave0 = waves[0, stride - 1]
let wave1 = waves[stride, 2*stride - 1]
let wave2 = waves[2*stride, 3*stride - 1]
let wave3 = waves[3*stride, 4*stride - 1]
let wave4 = waves[4*stride, 5*stride - 1]
let wave5 = waves[5*stride, 6*stride - 1]
let wave6 = waves[6*stride, 7*stride - 1]
alter @vtap0[pwl] = wave0
alter @vtap1[pwl] = wave1
alter @vtap2[pwl] = wave2
alter @vtap3[pwl] = wave3
alter @vtap4[pwl] = wave4
alter @vtap5[pwl] = wave5
alter @vtap6[pwl] = wave6

* up to the SYNC edge of level 31
let stop = t0 + 56*tck + 1n
tran 0.05n $&stop 0 0.2n

* A failed operating point falls back to a transient one, which leaves the VREF buffer's slow
* offset loop far from its tap, so stop unless VREF sits within 5 mV of it before the ramp.
let quiet = t0 + 15*tck
meas tran vref_start find v(vref) at=$&quiet
meas tran vreftap_start find v(xadc.xgenerator.vreftap) at=$&quiet
let vref_start_error = abs(vref_start - vreftap_start)
if vref_start_error > 5m
  echo "error: VREF is $&vref_start_error V off its tap before the ramp"
  quit 1
end

* time, bus and VREF for the testbench's file source
set wr_singlescale
set numdgt=12
wrdata bus.txt v(ramp) v(vref)
let points = length(time)
echo "bus_points = $&points"
.endc
.end
