* Loop gain of the ramp and VREF buffers with their real loads
.include cells/slice.sp

* Nodes that float in the coarse phase get 1 Tohm to ground for the operating point, and the slow
* corners need more than the default 100 iterations to find it.
.option rshunt=1e12 itl1=1000

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* string references and input, through their source impedance
vvrt vrt_source 0 1.53125
rvrt vrt_source vrt 10
vvrb vrb_source 0 0.5
rvrb vrb_source vrb 10
vvin vin_source 0 1.5
rvin vin_source vin 1k

* static levels for the tap code and the slice switches, tap code of coarse level 16 (gray 011000)
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 1k
rlow low_source low 1k

* slice held in the coarse phase: FBSW, SADC1 and MR closed
* An operating point cannot hold the charge of FBSW's bootstrap capacitor, so its gate is pinned at
* the tracking value through 1 MH, which is open at every analysed frequency. The value is the ramp
* plus the boost, about 0.78 of VDDA from the bootstrap capacitor against the load on the gate.
vboot boot 0 {0.96875 + 0.78*vdd}
* GI and GR float while AZ is open and the operating point failed at ss_hot and ff_hot, so they are
* pinned the same way at 0.8 V, their auto-zero level.
vgates gates 0 0.8
rms ms low 1k
rms_b ms_b high 1k
rmr mr high 1k
rmr_b mr_b low 1k
raz az low 1k
raz_b az_b high 1k
rfbsw fbsw high 1k
rfbsw_b fbsw_b low 1k
rsadc1 sadc1 high 1k
rsadc1_b sadc1_b low 1k
rsadc2 sadc2 low 1k
rsadc2_b sadc2_b high 1k

* Ramp loop, broken at the ramp buffer's feedback input
ibias_ramp vdda nbias_ramp 10u
xbias_ramp nbias_ramp 0 bias
xstring_ramp vrt vrb low high low high low high high low high low
+ low high low high sel_ramp vreftap_ramp vdda 0 ramp_string
xbuffer_ramp sel_ramp feedback_ramp ramp_ramp nbias_ramp vdda 0 ramp_buffer_core
lbreak_ramp ramp_ramp feedback_ramp 1k
cbreak_ramp feedback_ramp inject_ramp 1
vinject_ramp inject_ramp 0 dc 0 ac 0
xvref_ramp vreftap_ramp vref_ramp nbias_ramp vdda 0 vref_buffer
* 5 pF stands for the other columns' CH
cothers_ramp ramp_ramp vref_ramp 5p
xslice_ramp vin ramp_ramp vref_ramp nbias_ramp ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b
+ sadc2 sadc2_b cmp_ramp vdda vddl 0 slice
ccmp_ramp cmp_ramp 0 5f
lboot_ramp boot xslice_ramp.fbsw_gate 1meg
lgi_ramp gates xslice_ramp.gi 1meg
lgr_ramp gates xslice_ramp.gr 1meg

* VREF loop, broken at the VREF buffer's feedback input, with ammeters on each block's supply
ibias_vref vdda nbias_vref 10u
xbias_vref nbias_vref 0 bias
vstring_vrt vrt vrt_vref 0
xstring_vref vrt_vref vrb low high low high low high high low high low
+ low high low high sel_vref vreftap_vref vdda 0 ramp_string
vsupply_ramp vdda vdda_ramp 0
xbuffer_vref sel_vref ramp_vref nbias_vref vdda_ramp 0 ramp_buffer
vsupply_vref vdda vdda_vref 0
xvref_vref vreftap_vref feedback_vref vref_vref drain_vref shunt_vref nbias_vref vdda_vref 0 vref_buffer_core
lbreak_vref vref_vref feedback_vref 1meg
cbreak_vref feedback_vref inject_vref 1
vinject_vref inject_vref 0 dc 0 ac 0
* probe of the follower's inner loop, where the broken outer loop has no gain left anyway
vprobe drain_vref shunt_vref dc 0 ac 0
iprobe 0 shunt_vref dc 0 ac 0
cothers_vref ramp_vref vref_vref 5p
xslice_vref vin ramp_vref vref_vref nbias_vref ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b
+ sadc2 sadc2_b cmp_vref vdda vddl 0 slice
ccmp_vref cmp_vref 0 5f
lboot_vref boot xslice_vref.fbsw_gate 1meg
lgi_vref gates xslice_vref.gi 1meg
lgr_vref gates xslice_vref.gr 1meg

.csparam supply={vdd}

.control
save v(ramp_ramp) v(feedback_ramp) v(sel_ramp) v(vref_vref) v(feedback_vref) v(vreftap_vref)
save v(drain_vref) v(shunt_vref) i(vprobe) i(vsupply_ramp) i(vsupply_vref) i(vstring_vrt) v(vrt) v(vrb)
save v(xslice_ramp.vcomp) v(xslice_vref.vcomp) v(ramp_vref)
op

* the loops are only meaningful when both outputs sit at their taps and FBSW conducts
let ramp_error = abs(v(ramp_ramp) - v(sel_ramp))
let vref_error = abs(v(vref_vref) - v(vreftap_vref))
let fbsw_ramp_error = abs(v(xslice_ramp.vcomp) - v(ramp_ramp))
let fbsw_vref_error = abs(v(xslice_vref.vcomp) - v(ramp_vref))
if ramp_error > 5m | vref_error > 5m | fbsw_ramp_error > 5m | fbsw_vref_error > 5m
  echo "error: operating point off, ramp $&ramp_error V, vref $&vref_error V, FBSW $&fbsw_ramp_error and $&fbsw_vref_error V"
  quit 1
end

* fine-window shift from the two buffers' offsets, the systematic part (mismatch runs give the spread)
let ramp_offset = v(ramp_ramp) - v(sel_ramp)
let vref_offset = v(vref_vref) - v(vreftap_vref)
let fine_window_shift_lsb = (31/32)*1024*(ramp_offset - vref_offset)
echo "fine_window_shift_lsb = $&fine_window_shift_lsb"

* block power at the corner supply
let ramp_buffer_power_mw = i(vsupply_ramp)*$&supply*1e3
let vref_buffer_power_mw = i(vsupply_vref)*$&supply*1e3
let string_power_mw = i(vstring_vrt)*(v(vrt) - v(vrb))*1e3
echo "ramp_buffer_power_mw = $&ramp_buffer_power_mw"
echo "vref_buffer_power_mw = $&vref_buffer_power_mw"
echo "string_power_mw = $&string_power_mw"

* both outer loops at once, the two copies share no signal
alter vinject_ramp acmag = 1
alter vinject_vref acmag = 1
ac dec 40 10 2g
let ramp_loop = -v(ramp_ramp)/v(feedback_ramp)
let ramp_db = db(ramp_loop)
let ramp_phase = 180/pi*cph(ramp_loop)
meas ac ramp_ugf when ramp_db=0 > /dev/null
meas ac ramp_phase_ugf find ramp_phase when ramp_db=0 > /dev/null
let vref_loop = -v(vref_vref)/v(feedback_vref)
let vref_db = db(vref_loop)
let vref_phase = 180/pi*cph(vref_loop)
meas ac vref_ugf when vref_db=0 > /dev/null
meas ac vref_phase_ugf find vref_phase when vref_db=0 > /dev/null
meas ac loop_gain_db find ramp_db at=10 > /dev/null
let phase_margin_deg = 180 + ramp_phase_ugf
let ugf_mhz = ramp_ugf/1e6
let vref_phase_margin_deg = 180 + vref_phase_ugf
let vref_ugf_mhz = vref_ugf/1e6
echo "loop_gain_db = $&loop_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "vref_phase_margin_deg = $&vref_phase_margin_deg"
echo "vref_ugf_mhz = $&vref_ugf_mhz"

* inner loop of the VREF follower by double injection, voltage then current
alter vinject_ramp acmag = 0
alter vinject_vref acmag = 0
alter vprobe acmag = 1
ac dec 40 10 2g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 2g
let voltage_ratio = -ac2.v(drain_vref)/ac2.v(shunt_vref)
let current_ratio = ac3.i(vprobe)/(1 + ac3.i(vprobe))
let inner_loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let inner_db = db(inner_loop)
let inner_phase = 180/pi*cph(inner_loop)
meas ac inner_ugf when inner_db=0 > /dev/null
meas ac inner_phase_ugf find inner_phase when inner_db=0 > /dev/null

let vref_inner_phase_margin_deg = 180 + inner_phase_ugf
let vref_inner_ugf_mhz = inner_ugf/1e6
echo "vref_inner_phase_margin_deg = $&vref_inner_phase_margin_deg"
echo "vref_inner_ugf_mhz = $&vref_inner_ugf_mhz"
.endc
.end
