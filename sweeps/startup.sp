* Start-up of the ramp generator from power-up: how long VREF takes to settle on its offset loop
.include cells/adc.sp

* Supplies, string references and IBIAS rise together from 0 in 0.1 us. There is no initial
* condition: the operating point at t = 0 has every source at 0.
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddl vddl 0 pwl(0 0 0.1u {vdd_logic})
vvrt vrt_source 0 pwl(0 0 0.1u 1.53125)
rvrt vrt_source vrt 5
xcvrt vrt 0 cap_cmim w=40u l=40u
vvrb vrb_source 0 pwl(0 0 0.1u 0.5)
rvrb vrb_source vrb 5
xcvrb vrb 0 cap_cmim w=40u l=40u
ibias vdda ibias pwl(0 0 0.1u 10u)

* Tap code that the sequencer drives under reset, the auto-zero level (coarse tap 14, Gray 001001),
* on VDDL through a small driver's 1 kohm
rtap0 vddl tap0 1k
rtap1 0 tap1 1k
rtap2 0 tap2 1k
rtap3 vddl tap3 1k
rtap4 0 tap4 1k
rtap5 0 tap5 1k
rtap6 0 tap6 1k

* ramp generator on transistors, with the other columns' 5 pF between the bus and VREF
xgen vrt vrb ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 ramp vref vdda vddl 0 ramp_generator
xcolumns ramp vref cap_cmim w=57.74u l=57.74u

* the same 1 Tohm leak on every node as the ramp bench
.option rshunt=1e12

.control
set num_threads=1
save v(vref) v(ramp) v(xgen.vreftap)
* 600 us is nearly three times the slowest settling seen; the step is capped at 0.1 us so that the
* offset loop's slow tail is sampled finely. A first step of 10 ns failed at ss_cold (timestep too
* small at 23 ns, while the supplies rise); 1 ns passes at every corner.
tran 1n 600u 0 0.1u

* the run must reach its end
let vref_end = -1
let vref_before = -1
let vreftap_end = -1
meas tran vref_end find v(vref) at=600u > /dev/null
meas tran vref_before find v(vref) at=500u > /dev/null
meas tran vreftap_end find v(xgen.vreftap) at=600u > /dev/null
if vref_end < 0 | vref_before < 0 | vreftap_end < 0
  echo "error: the transient stopped before 600 us"
  quit 1
end

* VREF must have stopped moving: within 0.05 LSB over the last 100 us
let lsb = 1/1024
let vref_drift_lsb = abs(vref_end - vref_before)/lsb
echo "vref_drift_lsb = $&vref_drift_lsb"
if vref_drift_lsb > 0.05
  echo "error: VREF still moves by $&vref_drift_lsb LSB over the last 100 us; the run is too short"
  quit 1
end

* and sit on its tap, or the loop is stuck
let vref_offset_mv = (vref_end - vreftap_end)*1e3
echo "vref_offset_mv = $&vref_offset_mv"
if abs(vref_offset_mv) > 5
  echo "error: VREF ends $&vref_offset_mv mV off its tap"
  quit 1
end
echo "vref_end_v = $&vref_end"

* the last time VREF is more than 0.5 LSB from its end value, from the start of the supplies
let vref_start = -1
meas tran vref_start find v(vref) at=1u > /dev/null
echo "vref_at_1us_v = $&vref_start"
let upper = vref_end + 0.5*lsb
let lower = vref_end - 0.5*lsb
let upper_cross = -1
let lower_cross = -1
meas tran upper_cross when v(vref)=$&upper cross=last > /dev/null
meas tran lower_cross when v(vref)=$&lower cross=last > /dev/null
if upper_cross < 0 & lower_cross < 0
  echo "error: VREF never crosses its 0.5 LSB band"
  quit 1
end
let settle = upper_cross
if lower_cross > settle
  let settle = lower_cross
end
let startup_vref_us = settle*1e6
echo "startup_vref_us = $&startup_vref_us"
.endc
.end
