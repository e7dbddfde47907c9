Sampled charge of the column slice at nine DC inputs, with the real phases
.include cells/slice.sp

* Nine short conversions back to back, one for each input from 1.0 to 2.0 V. Each is 18 cycles of
* the real phases: MR opens at edge 0, AZ closes at 0.5, MS tracks from edge 1, AZ opens at 15.5
* (the sampling instant), MS opens at 16 and MR closes at 17. The input moves to its next value at
* 17.5, while MS is open.
.param period=20n segment={18*period} lag=0.22n edge_rise=0.1n
.param vaz=1.03125 vpark=1.5 vrefl=1.46875
.param vin_first=1.0 vin_step=0.125
.csparam period={period}
.csparam segment={segment}
.csparam lag={lag}

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* IBIAS from the chip's bias generator
ibias vdda nbias 10u
xbias nbias 0 bias

* column line behind 2 kohm, stepping through the inputs
.param tv={17.5*period}
vinput input_source 0 pwl(0 {vin_first}
+ {tv} {vin_first} {tv + edge_rise} {vin_first + vin_step}
+ {segment + tv} {vin_first + vin_step} {segment + tv + edge_rise} {vin_first + 2*vin_step}
+ {2*segment + tv} {vin_first + 2*vin_step} {2*segment + tv + edge_rise} {vin_first + 3*vin_step}
+ {3*segment + tv} {vin_first + 3*vin_step} {3*segment + tv + edge_rise} {vin_first + 4*vin_step}
+ {4*segment + tv} {vin_first + 4*vin_step} {4*segment + tv + edge_rise} {vin_first + 5*vin_step}
+ {5*segment + tv} {vin_first + 5*vin_step} {5*segment + tv + edge_rise} {vin_first + 6*vin_step}
+ {6*segment + tv} {vin_first + 6*vin_step} {6*segment + tv + edge_rise} {vin_first + 7*vin_step}
+ {7*segment + tv} {vin_first + 7*vin_step} {7*segment + tv + edge_rise} {vin_first + 8*vin_step})
rinput input_source vin 2k
cline vin 0 2p

* VREF buffer stand-in, 100 ohm into its decoupling
vvref vref_source 0 {vrefl}
rvref vref_source vref 100
cvref vref 0 20p

* VCOMP driven directly through its flattened node name, with FBSW open: the auto-zero level,
* then the parking level from 3 ns after edge 16. That step takes the comparator off balance and
* kicks GI by about 4 mV before the read, which returns when the comparator balances at its trip.
vbus ramp 0 {vaz}
vvcomp xslice.vcomp 0 pwl(0 {vaz} {16*period + 3n} {vaz} {16*period + 3n + edge_rise} {vpark}
+ {segment - edge_rise} {vpark} {segment} {vaz}) r=0

* Phases at the logic rail through the sequencer's 1 kohm output and the level shifters
vaz az_source 0 pwl(0 0 {0.5*period + lag} 0 {0.5*period + lag + edge_rise} {vdd_logic}
+ {15.5*period + lag} {vdd_logic} {15.5*period + lag + edge_rise} 0 {segment} 0) r=0
vms ms_source 0 pwl(0 0 {period + lag} 0 {period + lag + edge_rise} {vdd_logic}
+ {16*period + lag} {vdd_logic} {16*period + lag + edge_rise} 0 {segment} 0) r=0
vmr mr_source 0 pwl(0 {vdd_logic} {lag} {vdd_logic} {lag + edge_rise} 0
+ {17*period + lag} 0 {17*period + lag + edge_rise} {vdd_logic} {segment} {vdd_logic}) r=0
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

* Floating nodes and latches at the operating point
.ic v(xslice.gi)=0.8 v(xslice.gr)=0.8
.nodeset v(az_h)=0 v(az_hb)={vdd} v(xshift_az.q_b)={vdd} v(xshift_az.in_b)={vdd_logic}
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
save v(vin) v(xslice.p) v(xslice.gi)
let stop = 9*segment
tran 0.1n $&stop 0 $&step_run

* Per input: VIN and GI 1 ns after AZ opens, and V(P) - V(GI) between MS opening and MR closing
let index = 0
while index < 9
  let zero_at = index*segment + 15.5*period + lag + 1n
  let held_at = index*segment + 16.9*period
  meas tran vin_$&index find v(vin) at=$&zero_at > /dev/null
  meas tran gi_$&index find v(xslice.gi) at=$&zero_at > /dev/null
  meas tran p_held find v(xslice.p) at=$&held_at > /dev/null
  meas tran gi_held find v(xslice.gi) at=$&held_at > /dev/null
  let held_$&index = p_held - gi_held
  print vin_$&index gi_$&index held_$&index
  let index = index + 1
end
.endc
.end
