Column ADC: back-to-back conversions, mid-scale then three across a coarse boundary
.include cells/slice.sp
.include cells/adc.sp
.include benches/pixel.sp
.include benches/routed_delays.inc
.include benches/sequencer_cosim.inc

* Inputs in LSB: the first conversion is mid-scale and gives the column offset, the other three
* straddle the boundary between D1 = boundary - 1 and boundary, spread LSB apart. The default is
* the top boundary (D1 = 30 and 31), where the decision is forced at edge 56 and the bus then
* rises by 1 V.
.param boundary=31 spread=12
.param x0=527.5 x1={32*boundary-spread+0.5} x2={32*boundary + 0.5} x3={32*boundary+spread+0.5}
* the model bench runs the three boundary inputs alone, as x0 to x2 with conversions=3
.param conversions=4
.param period=20n conversion={128*period}
* reset is released so that cycle 0 of the first conversion starts at the edge at t0
.param t0=70n

.csparam x0={x0} x1={x1} x2={x2} x3={x3}
.csparam period={period} conversion={conversion} t0={t0} conversions={conversions}
.csparam vlogic={vdd_logic}

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
vpixel pixel_supply 0 {vdd}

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

* clock and reset
vclk clk_source 0 pulse(0 {vdd_logic} 10n 0.2n 0.2n 9.8n {period})
rclk clk_source clk 200
vrst rst_source 0 pwl(0 {vdd_logic} 1n {vdd_logic} 1.2n 0 41n 0 41.2n {vdd_logic})
rrst rst_source rst_n 1k

* sequencer and the IP
xsequencer clk rst_n cmp az ms mr fbsw sadc1 sadc2 tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddl 0 sequencer_cosim
xadc vin vrt vrb ibias az ms mr fbsw sadc1 sadc2 tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ cmp ramp vref vdda vddl 0 adc

* the rest of the column array: their hold capacitors sit between the bus and VREF
xcolumns ramp vref cap_cmim w=57.74u l=57.74u

* code outputs into the next logic stage
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
cvalid valid 0 5f

* pixel, driven with the gate level that puts its output at the wanted input
* An identical replica follower with no sampler is servoed in the bench so that its output
* equals the target of each conversion; the real follower's gate gets the replica's gate
* voltage through its own drive impedance, so it answers the sampler's kick as a real
* column does. The target moves at cycle 120 of the conversion before.
vtarget target 0 pwl(0 {1 + x0/1024}
+ {t0 + 120*period} {1 + x0/1024} {t0 + 120*period + 10n} {1 + x1/1024}
+ {t0 + conversion + 120*period} {1 + x1/1024} {t0 + conversion + 120*period + 10n} {1 + x2/1024}
+ {t0 + 2*conversion + 120*period} {1 + x2/1024} {t0 + 2*conversion + 120*period + 10n} {1 + x3/1024})
xreplica replica_gate replica_vin pixel_supply 0 pixel
gservo 0 replica_gate target replica_vin 60u
cservo replica_gate 0 1p
rservo replica_gate 0 1g
egate gate 0 replica_gate 0 1
xpixel gate vin pixel_supply 0 pixel
.ic v(replica_gate)=2.5

* Floating nodes
* At time zero the sequencer's outputs are still low, so every switch of the slice is open and
* P, GI, GR, VCOMP and B have no DC path. The operating point holds them through .ic (without uic,
* so only the operating point sees them), and the first cycle of the conversion sets them.
.ic v(xadc.xslice.p)=1.47 v(xadc.xslice.gi)=0.8 v(xadc.xslice.gr)=0.8
+ v(xadc.xslice.vcomp)=1.5 v(xadc.xslice.b)=1.47

* Latch states for the operating point
* The sequencer's outputs are low at time zero, and the latches of the level shifters and tap
* delays are hinted at that state, because a failed operating point falls back to a transient
* one that can leave a latch in the wrong state.
.nodeset v(xadc.az_h)=0 v(xadc.az_hb)={vdd} v(xadc.xshift_az.q_b)={vdd} v(xadc.xshift_az.in_b)={vdd_logic}
.nodeset v(xadc.ms_h)=0 v(xadc.ms_hb)={vdd} v(xadc.xshift_ms.q_b)={vdd} v(xadc.xshift_ms.in_b)={vdd_logic}
.nodeset v(xadc.mr_h)=0 v(xadc.mr_hb)={vdd} v(xadc.xshift_mr.q_b)={vdd} v(xadc.xshift_mr.in_b)={vdd_logic}
.nodeset v(xadc.fbsw_h)=0 v(xadc.fbsw_hb)={vdd} v(xadc.xshift_fbsw.q_b)={vdd} v(xadc.xshift_fbsw.in_b)={vdd_logic}
.nodeset v(xadc.sadc1_h)=0 v(xadc.sadc1_hb)={vdd} v(xadc.xshift_sadc1.q_b)={vdd} v(xadc.xshift_sadc1.in_b)={vdd_logic}
.nodeset v(xadc.sadc2_h)=0 v(xadc.sadc2_hb)={vdd} v(xadc.xshift_sadc2.q_b)={vdd} v(xadc.xshift_sadc2.in_b)={vdd_logic}
.nodeset v(xadc.xgenerator.xdelay_tap0.q)=0 v(xadc.xgenerator.xdelay_tap0.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap0.slow)=0 v(xadc.xgenerator.xdelay_tap0.slow_b)={vdd}
+ v(xadc.xgenerator.sel0)=0 v(xadc.xgenerator.sel0_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap1.q)=0 v(xadc.xgenerator.xdelay_tap1.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap1.slow)=0 v(xadc.xgenerator.xdelay_tap1.slow_b)={vdd}
+ v(xadc.xgenerator.sel1)=0 v(xadc.xgenerator.sel1_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap2.q)=0 v(xadc.xgenerator.xdelay_tap2.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap2.slow)=0 v(xadc.xgenerator.xdelay_tap2.slow_b)={vdd}
+ v(xadc.xgenerator.sel2)=0 v(xadc.xgenerator.sel2_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap3.q)=0 v(xadc.xgenerator.xdelay_tap3.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap3.slow)=0 v(xadc.xgenerator.xdelay_tap3.slow_b)={vdd}
+ v(xadc.xgenerator.sel3)=0 v(xadc.xgenerator.sel3_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap4.q)=0 v(xadc.xgenerator.xdelay_tap4.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap4.slow)=0 v(xadc.xgenerator.xdelay_tap4.slow_b)={vdd}
+ v(xadc.xgenerator.sel4)=0 v(xadc.xgenerator.sel4_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap5.q)=0 v(xadc.xgenerator.xdelay_tap5.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap5.slow)=0 v(xadc.xgenerator.xdelay_tap5.slow_b)={vdd}
+ v(xadc.xgenerator.sel5)=0 v(xadc.xgenerator.sel5_b)={vdd}
.nodeset v(xadc.xgenerator.xdelay_tap6.q)=0 v(xadc.xgenerator.xdelay_tap6.q_b)={vdd}
+ v(xadc.xgenerator.xdelay_tap6.slow)=0 v(xadc.xgenerator.xdelay_tap6.slow_b)={vdd}
+ v(xadc.xgenerator.sel6)=0 v(xadc.xgenerator.sel6_b)={vdd}

.save v(xadc.xslice.gi) v(xadc.xslice.gr) v(fbsw)
.save v(vin) v(az) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.save v(code7) v(code8) v(code9) v(vdda) v(vddl) v(vrt) v(vrb) v(bias_supply)
.save i(vdda) i(vddl) i(vvrt) i(vvrb) i(vbias_supply)

.control
set xtrtol=7
* The default charge tolerance: 1e-13 C took 40 % of the time points away on the schematic slice,
* but on the extracted slice it stopped at the first coarse step (timestep too small).
let lsb = 1/1024
let stop = t0 + conversions*conversion + 3*period
tran 0.5n $&stop 0 2n

* cycle 0 must start where the reset plan puts it: AZ closes at 0.5
let vhalf = vlogic/2
meas tran az_close when v(az)=$&vhalf rise=1
let az_offset = az_close - (t0 + period/2)
if abs(az_offset) > 2n
  echo "error: AZ closed $&az_offset s away from cycle 0.5, the reset timing is not what the bench assumes"
  quit 1
end

* Per conversion: the sampled input, the code, the edge that opened FBSW, and the comparator's
* input difference V(GR) - V(GI) at AZ opening and at every fine sampling edge. The clock's rising
* edge n of conversion k crosses half the logic rail at t0 + k*conversion + n*period + 0.1 ns,
* which is before the tap code of that edge reaches the bus.
shell rm -f conversion.txt conversion_edges.txt
let index = 0
while index < conversions
  let start = t0 + index*conversion
  let sampled = start + 15.5*period
  meas tran vin_sampled find v(vin) at=$&sampled
  let x = (vin_sampled - 1)/lsb
  let ready = start + conversion + 0.5*period
  let before = time lt $&ready
  let points = length(before)
  let at_ready = mean(before)
  let at_ready = at_ready*points
  if v(valid)[at_ready] < vhalf
    echo "error: VALID is low at the end of conversion $&index"
    quit 1
  end
  let code = 0
  let bit = 0
  while bit < 10
    if v(code$&bit)[at_ready] > vhalf
      let code = code + 2^bit
    end
    let bit = bit + 1
  end

  let window_open = start + 24.5*period
  let window_close = start + 57*period
  let fbsw_open = -1
  meas tran fbsw_open when v(fbsw)=$&vhalf fall=1 from=$&window_open to=$&window_close
  if fbsw_open < 0
    echo "error: FBSW never opened in conversion $&index"
    quit 1
  end
  let fbsw_edge = floor((fbsw_open - start)/period + 0.25)

  let tz = start + 15.5*period
  meas tran gi_zero find v(xadc.xslice.gi) at=$&tz
  meas tran gr_zero find v(xadc.xslice.gr) at=$&tz
  let edge = 64
  while edge le 128
    let te = start + edge*period + 0.1n
    meas tran gi_edge find v(xadc.xslice.gi) at=$&te
    meas tran gr_edge find v(xadc.xslice.gr) at=$&te
    let difference = gr_edge - gi_edge - (gr_zero - gi_zero)
    echo $&index $&edge $&difference >> conversion_edges.txt
    let edge = edge + 1
  end

  echo "x_$&index = $&x"
  echo "code_$&index = $&code"
  echo "fbsw_edge_$&index = $&fbsw_edge"
  echo $&x $&code $&fbsw_edge >> conversion.txt
  let index = index + 1
end

* power of the IP over every conversion after the first
let from = t0 + conversion
let to = t0 + conversions*conversion
let supply_power = -(v(vdda)*i(vdda) + v(vddl)*i(vddl) + v(vrt)*i(vvrt) + v(vrb)*i(vvrb))
let supply_power = supply_power - v(bias_supply)*i(vbias_supply)
meas tran power_average avg supply_power from=$&from to=$&to
let power_mw = power_average*1000
echo "power_mw = $&power_mw"
.endc
.end
