Falling trip of the comparator after a real auto-zero at one input, on two slow ramps
.include cells/slice.sp

* The sampling phase of a conversion from an operating point in auto-zero with MR closed: MR
* opens at edge 0, MS tracks from edge 1, AZ opens at 15.5 (the sampling instant), MS opens at 16
* and MR closes at 17. VCOMP, driven directly through its flattened node name with FBSW open, then
* sits at d = center + span until edge 18 and falls to d = center - span twice, first at four
* times the slope and then, after a recovery at the top, at the slope itself, where d = 0 is the
* trip of an ideal comparator. The two falling trips give the lag of the slower one.
.param vin=1.5 center=0 span=3m slope=12.5u/1n ratio=4 recovery=40n
.param period=20n lag=0.22n edge_rise=0.1n
.param vaz=1.03125 vrefl=1.46875
.param vtrip={vaz + vrefl - vin + center}
.param t_fast={18*period} t_fast_end={t_fast + 2*span/(ratio*slope)}
.param t_slow={t_fast_end + recovery} t_slow_end={t_slow + 2*span/slope}
.csparam period={period}
.csparam lag={lag}
.csparam t_fast={t_fast}
.csparam t_fast_end={t_fast_end}
.csparam t_slow={t_slow}
.csparam t_slow_end={t_slow_end}
.csparam vlogic={vdd_logic}

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* IBIAS from the chip's bias generator
ibias vdda nbias 10u
xbias nbias 0 bias

* column line behind 2 kohm
vinput input_source 0 {vin}
rinput input_source vin 2k
cline vin 0 2p

* VREF buffer stand-in, 100 ohm into its decoupling
vvref vref_source 0 {vrefl}
rvref vref_source vref 100
cvref vref 0 20p

* VCOMP at the auto-zero level, then the two ramps about the nominal trip
vbus ramp 0 {vaz}
vvcomp xslice.vcomp 0 pwl(0 {vaz} {16*period + 3n} {vaz} {16*period + 3n + edge_rise} {vtrip + span}
+ {t_fast} {vtrip + span} {t_fast_end} {vtrip - span} {t_fast_end + 1n} {vtrip + span}
+ {t_slow} {vtrip + span} {t_slow_end} {vtrip - span})

* Phases at the logic rail through the sequencer's 1 kohm output and the level shifters
vaz az_source 0 pwl(0 {vdd_logic} {15.5*period + lag} {vdd_logic} {15.5*period + lag + edge_rise} 0)
vms ms_source 0 pwl(0 0 {period + lag} 0 {period + lag + edge_rise} {vdd_logic}
+ {16*period + lag} {vdd_logic} {16*period + lag + edge_rise} 0)
vmr mr_source 0 pwl(0 {vdd_logic} {lag} {vdd_logic} {lag + edge_rise} 0
+ {17*period + lag} 0 {17*period + lag + edge_rise} {vdd_logic})
raz az_source az 1k
rms ms_source ms 1k
rmr mr_source mr 1k
xshift_az az az_h az_hb vddl vdda 0 level_shifter
xshift_ms ms ms_h ms_hb vddl vdda 0 level_shifter
xshift_mr mr mr_h mr_hb vddl vdda 0 level_shifter
cw_az az_h 0 30f
cw_azb az_hb 0 30f
cw_ms ms_h 0 30f
cw_msb ms_hb 0 30f
cw_mr mr_h 0 30f
cw_mrb mr_hb 0 30f

* FBSW open, SADC1 closed and SADC2 open throughout
vfbsw fbsw_h 0 0
vfbsw_b fbsw_hb 0 {vdd}
vsadc1 sadc1_h 0 {vdd}
vsadc1_b sadc1_hb 0 0
vsadc2 sadc2_h 0 0
vsadc2_b sadc2_hb 0 {vdd}

* device under test, CMP loaded by the SYNC register and its wire
xslice vin ramp vref nbias ms_h ms_hb mr_h mr_hb az_h az_hb fbsw_h fbsw_hb sadc1_h sadc1_hb
+ sadc2_h sadc2_hb cmp vdda vddl 0 slice
ccmp cmp 0 10f

.option rshunt=1e12

* latches at the operating point
.nodeset v(az_h)={vdd} v(az_hb)=0 v(xshift_az.q_b)=0 v(xshift_az.in_b)=0
.nodeset v(ms_h)=0 v(ms_hb)={vdd} v(xshift_ms.q_b)={vdd} v(xshift_ms.in_b)={vdd_logic}
.nodeset v(mr_h)={vdd} v(mr_hb)=0 v(xshift_mr.q_b)=0 v(xshift_mr.in_b)=0

* simulator settings of the hold bench's resolution study
.param reltol_run=1e-4 chgtol_run=1e-14 step_run=0.2n
.csparam reltol_run={reltol_run}
.csparam chgtol_run={chgtol_run}
.csparam step_run={step_run}

.control
set num_threads=1
set numdgt=10
option reltol=$&reltol_run chgtol=$&chgtol_run
save v(vref) v(cmp) v(xslice.vcomp)
tran 0.1n $&t_slow_end 0 $&step_run

* VCOMP and VREF where CMP falls through half the logic rail on each ramp; CMP must be high at the
* top of each ramp and low at its bottom
let half = vlogic/2
meas tran cmp_fast_top find v(cmp) at=$&t_fast > /dev/null
meas tran cmp_fast_bottom find v(cmp) at=$&t_fast_end > /dev/null
meas tran cmp_slow_top find v(cmp) at=$&t_slow > /dev/null
meas tran cmp_slow_bottom find v(cmp) at=$&t_slow_end > /dev/null
let tripped = 0
if cmp_fast_top > half & cmp_fast_bottom < half & cmp_slow_top > half & cmp_slow_bottom < half
  let tripped = 1
  meas tran fast_at when v(cmp)=$&half fall=1 from=$&t_fast to=$&t_fast_end > /dev/null
  meas tran slow_at when v(cmp)=$&half fall=1 from=$&t_slow to=$&t_slow_end > /dev/null
  meas tran vcomp_fast find v(xslice.vcomp) at=$&fast_at > /dev/null
  meas tran vref_fast find v(vref) at=$&fast_at > /dev/null
  meas tran vcomp_slow find v(xslice.vcomp) at=$&slow_at > /dev/null
  meas tran vref_slow find v(vref) at=$&slow_at > /dev/null
  print vcomp_fast vref_fast vcomp_slow vref_slow
end
print tripped
.endc
.end
