Level held on CH at five coarse levels of one column, with one mismatch draw
.include cells/slice.sp
.include cells/adc.sp

* One column on the real ramp generator holds the five levels in five segments of 16 cycles, back
* to back in one transient, so that they share one mismatch draw and one operating point. Each
* segment is a short conversion: SADC2 opens at edge 0 and AZ, FBSW and SADC1 close at 0.5, AZ
* opens at 1.5, the bus sits on the level above until edge 3, steps to the level and opens FBSW at
* edge 4 as the SYNC register would, while the bus moves on to the next level. At edge 5 the bus
* jumps to level 31, so that every level sees the same slew to fine level 0 at edge 8, and SADC1
* opens at 12 and SADC2 closes at 13, 4 and 5 cycles after the slew as at edges 56, 60 and 61 of a
* conversion. VCOMP is read at 15.9 with the fine-phase offset of 47 LSB common to every level.
* The phases are PWL sources at the logic rail through the real level shifters and tap delays,
* because d_cosim runs once per ngspice run.
.param period=20n segment={16*period}
* the logic outputs move 0.22 ns after the clock edge, as the sequencer's do in d_cosim
.param lag=0.22n edge_rise=0.1n
.csparam period={period} segment={segment} lag={lag} edge_rise={edge_rise} vlogic={vdd_logic}

* simulator settings, tightened one at a time by `make hold-resolution`
.param reltol_run=1e-4 chgtol_run=1e-14 step_run=0.2n
.csparam reltol_run={reltol_run} chgtol_run={chgtol_run} step_run={step_run}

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

* Switch phases at the logic rail, through the sequencer's 1 kohm output, the same in every segment
* FBSW and the tap bits also carry the routed sequencer's delays
.include benches/routed_delays.inc
.csparam tap_extra={tap_extra}
.param t_half={0.5*period + lag} t_az={1.5*period + lag} t_open={4*period + lag + fbsw_extra}
.param t_sadc1={12*period + lag} t_sadc2={13*period + lag}
vaz az_source 0 pwl(0 0 {t_half} 0 {t_half + edge_rise} {vdd_logic} {t_az} {vdd_logic}
+ {t_az + edge_rise} 0 {segment} 0) r=0
vms ms_source 0 0
vmr mr_source 0 {vdd_logic}
vfbsw fbsw_source 0 pwl(0 0 {t_half} 0 {t_half + edge_rise} {vdd_logic} {t_open} {vdd_logic}
+ {t_open + edge_rise} 0 {segment} 0) r=0
vsadc1 sadc1_source 0 pwl(0 0 {t_half} 0 {t_half + edge_rise} {vdd_logic} {t_sadc1} {vdd_logic}
+ {t_sadc1 + edge_rise} 0 {segment} 0) r=0
vsadc2 sadc2_source 0 pwl(0 {vdd_logic} {lag} {vdd_logic} {lag + edge_rise} 0 {t_sadc2} 0
+ {t_sadc2 + edge_rise} {vdd_logic} {segment} {vdd_logic}) r=0
raz az_source az 1k
rms ms_source ms 1k
rmr mr_source mr 1k
rfbsw fbsw_source fbsw 1k
rsadc1 sadc1_source sadc1 1k
rsadc2 sadc2_source sadc2 1k

* Tap bits, written by the control section: bit 6 selects the fine tree, bits 5 to 0 are the
* Gray code of the level
vtap0 tap0_source 0 pwl(0 0 1 0)
vtap1 tap1_source 0 pwl(0 0 1 0)
vtap2 tap2_source 0 pwl(0 0 1 0)
vtap3 tap3_source 0 pwl(0 0 1 0)
vtap4 tap4_source 0 pwl(0 0 1 0)
vtap5 tap5_source 0 pwl(0 0 1 0)
vtap6 tap6_source 0 pwl(0 0 1 0)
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

.option rshunt=1e12
* A leak of 1 Tohm from every node to ground. Without it 5 of 16 mismatch samples at tt found
* the string's nodes singular at the operating point. It moved the nominal spread at tt by
* 0.005 LSB (0.532 to 0.527), and at 1.5 V draws 1.5 pA, about 3 uV over a 4 us hold on the 1.8 pF of CH.
* Floating nodes
* At time zero AZ, FBSW and SADC1 are open, so GI, GR and VCOMP have no DC path. .ic (without
* uic, so only the operating point sees them) puts them near their levels, and the first cycle
* sets them. The operating point starts on the parking level, above level 0.
.ic v(xadc.xslice.vcomp)=1.5 v(xadc.xslice.gi)=0.8 v(xadc.xslice.gr)=0.8
+ v(xadc.xslice.p)=1.46875 v(xadc.xslice.b)=1.5

* Latch states for the operating point
* A failed operating point falls back to a transient one, which can leave a latch in the wrong
* state. The latches of the level shifters and tap delays are hinted at the states of their
* inputs at time zero (SADC2 and MR closed, the parking level's Gray code 100000).
.nodeset v(xadc.az_h)=0 v(xadc.az_hb)={vdd} v(xadc.xshift_az.q_b)={vdd} v(xadc.xshift_az.in_b)={vdd_logic}
.nodeset v(xadc.ms_h)=0 v(xadc.ms_hb)={vdd} v(xadc.xshift_ms.q_b)={vdd} v(xadc.xshift_ms.in_b)={vdd_logic}
.nodeset v(xadc.mr_h)={vdd} v(xadc.mr_hb)=0 v(xadc.xshift_mr.q_b)=0 v(xadc.xshift_mr.in_b)=0
.nodeset v(xadc.fbsw_h)=0 v(xadc.fbsw_hb)={vdd} v(xadc.xshift_fbsw.q_b)={vdd} v(xadc.xshift_fbsw.in_b)={vdd_logic}
.nodeset v(xadc.sadc1_h)=0 v(xadc.sadc1_hb)={vdd} v(xadc.xshift_sadc1.q_b)={vdd} v(xadc.xshift_sadc1.in_b)={vdd_logic}
.nodeset v(xadc.sadc2_h)={vdd} v(xadc.sadc2_hb)=0 v(xadc.xshift_sadc2.q_b)=0 v(xadc.xshift_sadc2.in_b)=0
.nodeset v(xadc.xgenerator.xdelay_tap0.q)=0 v(xadc.xgenerator.xdelay_tap0.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap0.slow)=0 v(xadc.xgenerator.xdelay_tap0.slow_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap1.q)=0 v(xadc.xgenerator.xdelay_tap1.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap1.slow)=0 v(xadc.xgenerator.xdelay_tap1.slow_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap2.q)=0 v(xadc.xgenerator.xdelay_tap2.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap2.slow)=0 v(xadc.xgenerator.xdelay_tap2.slow_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap3.q)=0 v(xadc.xgenerator.xdelay_tap3.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap3.slow)=0 v(xadc.xgenerator.xdelay_tap3.slow_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap4.q)=0 v(xadc.xgenerator.xdelay_tap4.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap4.slow)=0 v(xadc.xgenerator.xdelay_tap4.slow_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap5.q)={vdd} v(xadc.xgenerator.xdelay_tap5.q_b)=0
+ v(xadc.xgenerator.xdelay_tap5.slow)={vdd} v(xadc.xgenerator.xdelay_tap5.slow_b)=0
.nodeset v(xadc.xgenerator.xdelay_tap6.q)=0 v(xadc.xgenerator.xdelay_tap6.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap6.slow)=0 v(xadc.xgenerator.xdelay_tap6.slow_b)={vdd}
.nodeset v(ramp)=1.5 v(xadc.xgenerator.tapout)=1.5 v(vref)=1.46875 v(xadc.xgenerator.vreftap)=1.46875

.save v(xadc.xslice.vcomp) v(xadc.xslice.b) v(ramp) v(vref) v(vrt) v(vrb)

.control
option reltol=$&reltol_run chgtol=$&chgtol_run

* Tap codes of each segment: the level above (parking, Gray 100000, above level 0) until edge 3,
* the level until edge 4, the level below until edge 5, level 31 until edge 8, then fine level 0
* with bit 6 set and Gray 000000. Level 31 stays on level 31 until edge 8.
let levels = vector(5)
let levels[0] = 0
let levels[1] = 7
let levels[2] = 16
let levels[3] = 24
let levels[4] = 31
let points = 5*5*4 + 2
foreach bitname 0 1 2 3 4 5 6
  let bit = $bitname
  let wave = vector(2*points)
  let point = 0
  let segment_index = 0
  let previous = 0
  while segment_index < 5
    let level = levels[segment_index]
    let start = segment_index*segment
    let codes = vector(5)
    let above = level - 1
    if level < 0.5
      let above = 63
    end
    let below = level + 1
    if level > 30.5
      let below = 31
    end
    let codes[0] = above
    let codes[1] = level
    let codes[2] = below
    let codes[3] = 31
    let codes[4] = 0
    let edges = vector(5)
    let edges[0] = 0
    let edges[1] = 3
    let edges[2] = 4
    let edges[3] = 5
    let edges[4] = 8
    let step_index = 0
    while step_index < 5
      let code = codes[step_index]
      let value = abs((floor(code/2^bit) - 2*floor(code/2^(bit + 1))) - (floor(code/2^(bit + 1)) - 2*floor(code/2^(bit + 2))))
      if bit > 5.5
        let value = 0
        if step_index > 3.5
          let value = 1
        end
      end
      let value = value*vlogic
      let time_at = start + edges[step_index]*period + lag + tap_extra
      if segment_index + step_index < 0.5
        let time_at = 0
        let previous = value
      end
      let wave[2*point] = time_at
      let wave[2*point + 1] = previous
      let wave[2*point + 2] = time_at + edge_rise
      let wave[2*point + 3] = value
      let previous = value
      let point = point + 2
      let step_index = step_index + 1
    end
    let segment_index = segment_index + 1
  end
  let wave[2*point] = 5*segment
  let wave[2*point + 1] = previous
  let point = point + 1
  let wave = wave[0, 2*point - 1]
  let wave$bitname = wave
end
* alter takes no variable inside its device name, so one line a bit
alter @vtap0[pwl] = wave0
alter @vtap1[pwl] = wave1
alter @vtap2[pwl] = wave2
alter @vtap3[pwl] = wave3
alter @vtap4[pwl] = wave4
alter @vtap5[pwl] = wave5
alter @vtap6[pwl] = wave6

let stop = 5*segment
tran 0.1n $&stop 0 $&step_run

shell rm -f hold.txt
let segment_index = 0
while segment_index < 5
  let level = levels[segment_index]
  let start = segment_index*segment
  let read_at = start + 15.9*period
  let held_volts = -1
  meas tran held_volts find v(xadc.xslice.vcomp) at=$&read_at
  meas tran vrt_volts find v(vrt) at=$&read_at
  meas tran vrb_volts find v(vrb) at=$&read_at
  if held_volts < 0
    echo "error: no held level at level $&level"
    quit 1
  end

  * switch states: VCOMP on the bus before FBSW opens, B on VREF before SADC1 opens, B on the
  * bus at the read. A switch in the wrong state leaves tens of mV; at ss_hot VCOMP still trails
  * the bus by about 2 mV where FBSW opens (the open settling row), which belongs in the figure,
  * so the check allows 10 mV.
  let before_open = start + 4*period
  let before_release = start + 12*period
  meas tran vcomp_open find v(xadc.xslice.vcomp) at=$&before_open
  meas tran bus_open find v(ramp) at=$&before_open
  meas tran b_release find v(xadc.xslice.b) at=$&before_release
  meas tran vref_release find v(vref) at=$&before_release
  meas tran b_read find v(xadc.xslice.b) at=$&read_at
  meas tran bus_read find v(ramp) at=$&read_at
  if abs(vcomp_open - bus_open) > 10m | abs(b_release - vref_release) > 10m | abs(b_read - bus_read) > 10m
    echo "error: a switch of the slice is in the wrong state at level $&level"
    quit 1
  end
  if abs(bus_open - 1.5 + (level + 1)/32) > 5m
    echo "error: the bus is not on level $&level when FBSW opens"
    quit 1
  end

  * deviations from the nominal values in uV, because echo prints six digits
  let held_uv = (held_volts - 1.5 + (level + 1)/32)*1e6
  let vrt_uv = (vrt_volts - 1.53125)*1e6
  let vrb_uv = (vrb_volts - 0.5)*1e6
  echo $&level $&held_uv $&vrt_uv $&vrb_uv >> hold.txt
  let segment_index = segment_index + 1
end
.endc
.end
