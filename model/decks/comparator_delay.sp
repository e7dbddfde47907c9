Comparator delay after a real auto-zero at one input, for sharp steps of VCOMP at six overdrives
.include cells/slice.sp

* The sampling phase of a conversion from an operating point in auto-zero with MR closed: MR
* opens at edge 0, MS tracks from edge 1, AZ opens at 15.5 (the sampling instant), MS opens at 16
* and MR closes at 17. VCOMP, driven directly through its flattened node name with FBSW open, then
* sits a step above the trip, at d = offset + step_above, and from edge 18 steps down to
* d = offset - overdrive for each overdrive in turn, for a window, and back up for a recovery. A
* coarse step (31.25 mV) stands for the coarse ramp, one LSB for the fine one.
.param vin=1.5 offset=0
.param overdrive0=0.25m overdrive1=0.5m overdrive2=1m overdrive3=2m overdrive4=4m overdrive5=8m
.param period=20n lag=0.22n edge_rise=0.1n step_rise=50p
.param recovery=20n window=60n
.param vaz=1.03125 vrefl=1.46875
.param step_above=31.25m
.param vtrip={vaz + vrefl - vin + offset} vabove={vtrip + step_above}
.param t_steps={18*period} spacing={recovery + window}
.csparam period={period}
.csparam lag={lag}
.csparam t_steps={t_steps}
.csparam spacing={spacing}
.csparam recovery={recovery}
.csparam window={window}
.csparam step_rise={step_rise}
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

* VCOMP at the auto-zero level, then a step above the trip with the six steps
vbus ramp 0 {vaz}
vvcomp xslice.vcomp 0 pwl(0 {vaz} {16*period + 3n} {vaz} {16*period + 3n + edge_rise} {vabove}
+ {t_steps + recovery} {vabove} {t_steps + recovery + step_rise} {vtrip - overdrive0}
+ {t_steps + spacing} {vtrip - overdrive0} {t_steps + spacing + step_rise} {vabove}
+ {t_steps + spacing + recovery} {vabove} {t_steps + spacing + recovery + step_rise} {vtrip - overdrive1}
+ {t_steps + 2*spacing} {vtrip - overdrive1} {t_steps + 2*spacing + step_rise} {vabove}
+ {t_steps + 2*spacing + recovery} {vabove} {t_steps + 2*spacing + recovery + step_rise} {vtrip - overdrive2}
+ {t_steps + 3*spacing} {vtrip - overdrive2} {t_steps + 3*spacing + step_rise} {vabove}
+ {t_steps + 3*spacing + recovery} {vabove} {t_steps + 3*spacing + recovery + step_rise} {vtrip - overdrive3}
+ {t_steps + 4*spacing} {vtrip - overdrive3} {t_steps + 4*spacing + step_rise} {vabove}
+ {t_steps + 4*spacing + recovery} {vabove} {t_steps + 4*spacing + recovery + step_rise} {vtrip - overdrive4}
+ {t_steps + 5*spacing} {vtrip - overdrive4} {t_steps + 5*spacing + step_rise} {vabove}
+ {t_steps + 5*spacing + recovery} {vabove} {t_steps + 5*spacing + recovery + step_rise} {vtrip - overdrive5}
+ {t_steps + 6*spacing} {vtrip - overdrive5})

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
save v(cmp)
let stop = t_steps + 6*spacing
tran 0.1n $&stop 0 $&step_run

* From the middle of each step to CMP at half the logic rail, where CMP reaches it within the
* window; CMP must be high before each step
let half = vlogic/2
let logic_rail = vlogic
print logic_rail
let index = 0
while index < 6
  let step_at = t_steps + index*spacing + recovery + step_rise/2
  let window_end = t_steps + (index + 1)*spacing
  meas tran cmp_before_$&index find v(cmp) at=$&step_at > /dev/null
  meas tran cmp_low min v(cmp) from=$&step_at to=$&window_end > /dev/null
  print cmp_before_$&index
  if cmp_low < half
    meas tran crossing when v(cmp)=$&half fall=1 from=$&step_at to=$&window_end > /dev/null
    let delay_$&index = crossing - step_at
    print delay_$&index
  end
  let index = index + 1
end
.endc
.end
