* Ramp settling through the tap path, and VREF during a coarse ramp
.include cells/slice.sp

* VCOMP floats while FBSW is open at the start, so the operating point holds the slice's floating
* nodes through .ic (without uic, so only the operating point sees them). The slow corners need more
* than the default 100 iterations.
* With the half-resistance string the operating point at ff_hot found the matrix singular at a node
* of the string (xstring.coarse11_1); gmin stepping then ended on a point that is not a solution: the
* VREF tap moved 11 mV in the first 10 ns and VREF, held by the buffer's slow offset loop, stayed
* 13 mV off it. A 1 Tohm leak on every node gives the operating point its solution (VREF 0.08 mV
* from its tap at t = 0) and draws 1.5 pA at 1.5 V.
.option rshunt=1e12 itl1=1000
.ic v(xslice.vcomp)=1.5 v(xslice.p)=1.5 v(xslice.gi)=0.8 v(xslice.gr)=0.8 v(xslice.b)=1.46875

* Latch states of the tap delays for the operating point, tap code of the auto-zero level
.nodeset v(xdelay0.q)={vdd} v(xdelay0.q_b)=0 v(xdelay0.slow)={vdd} v(xdelay0.slow_b)=0
+ v(tap0)={vdd} v(tap0_b)=0
.nodeset v(xdelay1.q)=0 v(xdelay1.q_b)={vdd} v(xdelay1.slow)=0 v(xdelay1.slow_b)={vdd}
+ v(tap1)=0 v(tap1_b)={vdd}
.nodeset v(xdelay2.q)=0 v(xdelay2.q_b)={vdd} v(xdelay2.slow)=0 v(xdelay2.slow_b)={vdd}
+ v(tap2)=0 v(tap2_b)={vdd}
.nodeset v(xdelay3.q)={vdd} v(xdelay3.q_b)=0 v(xdelay3.slow)={vdd} v(xdelay3.slow_b)=0
+ v(tap3)={vdd} v(tap3_b)=0
.nodeset v(xdelay4.q)=0 v(xdelay4.q_b)={vdd} v(xdelay4.slow)=0 v(xdelay4.slow_b)={vdd}
+ v(tap4)=0 v(tap4_b)={vdd}
.nodeset v(xdelay5.q)=0 v(xdelay5.q_b)={vdd} v(xdelay5.slow)=0 v(xdelay5.slow_b)={vdd}
+ v(tap5)=0 v(tap5_b)={vdd}
.nodeset v(xdelay6.q)=0 v(xdelay6.q_b)={vdd} v(xdelay6.slow)=0 v(xdelay6.slow_b)={vdd}
+ v(tap6)=0 v(tap6_b)={vdd}
.nodeset v(sel)=1.03125 v(ramp)=1.03125 v(vref)=1.46875 v(vreftap)=1.46875

* supplies, bias and references
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
ibias vdda nbias 10u
xbias nbias 0 bias
vvrt vrt_source 0 1.53125
rvrt vrt_source vrt 10
vvrb vrb_source 0 0.5
rvrb vrb_source vrb 10
vvin vin_source 0 1.5
rvin vin_source vin 1k

* Tap code from the sequencer on VDDL, edge N of the 50 MHz clock at 10 ns + N x 20 ns.
* Auto-zero level, parking at edge 16, coarse levels 0 to 31 from edge 24, the slew to fine level 0
* at edge 56, parking at edge 61, then single steps with two or three cycles to settle each: parking to 0,
* 0 to 1, 1 to 2, 2 to 3, 3 to 4, 7 to 8, 15 to 16, 30 to 31.
vtap0 tap0_logic 0 pwl(0n {vdd_logic} 330n {vdd_logic} 330.2n 0 510n 0 510.2n {vdd_logic} 550n {vdd_logic}
+ 550.2n 0 590n 0 590.2n {vdd_logic} 630n {vdd_logic} 630.2n 0 670n 0 670.2n {vdd_logic} 710n {vdd_logic}
+ 710.2n 0 750n 0 750.2n {vdd_logic} 790n {vdd_logic} 790.2n 0 830n 0 830.2n {vdd_logic} 870n {vdd_logic}
+ 870.2n 0 910n 0 910.2n {vdd_logic} 950n {vdd_logic} 950.2n 0 990n 0 990.2n {vdd_logic} 1030n {vdd_logic}
+ 1030.2n 0 1070n 0 1070.2n {vdd_logic} 1110n {vdd_logic} 1110.2n 0 1330n 0 1330.2n {vdd_logic} 1450n
+ {vdd_logic} 1450.2n 0 1810n 0 1810.2n {vdd_logic} 1870n {vdd_logic} 1870.2n 0)
vtap1 tap1_logic 0 pwl(0n 0 530n 0 530.2n {vdd_logic} 610n {vdd_logic} 610.2n 0 690n 0 690.2n {vdd_logic} 770n
+ {vdd_logic} 770.2n 0 850n 0 850.2n {vdd_logic} 930n {vdd_logic} 930.2n 0 1010n 0 1010.2n {vdd_logic} 1090n
+ {vdd_logic} 1090.2n 0 1390n 0 1390.2n {vdd_logic} 1570n {vdd_logic} 1570.2n 0)
vtap2 tap2_logic 0 pwl(0n 0 570n 0 570.2n {vdd_logic} 730n {vdd_logic} 730.2n 0 890n 0 890.2n {vdd_logic}
+ 1050n {vdd_logic} 1050.2n 0 1510n 0 1510.2n {vdd_logic} 1690n {vdd_logic} 1690.2n 0)
vtap3 tap3_logic 0 pwl(0n {vdd_logic} 330n {vdd_logic} 330.2n 0 650n 0 650.2n {vdd_logic} 970n {vdd_logic}
+ 970.2n 0 1630n 0 1630.2n {vdd_logic} 1810n {vdd_logic} 1810.2n 0)
vtap4 tap4_logic 0 pwl(0n 0 810n 0 810.2n {vdd_logic} 1130n {vdd_logic} 1130.2n 0 1750n 0 1750.2n {vdd_logic})
vtap5 tap5_logic 0 pwl(0n 0 330n 0 330.2n {vdd_logic} 490n {vdd_logic} 490.2n 0 1230n 0 1230.2n {vdd_logic}
+ 1270n {vdd_logic} 1270.2n 0)
vtap6 tap6_logic 0 pwl(0n 0 1130n 0 1130.2n {vdd_logic} 1230n {vdd_logic} 1230.2n 0)

* tap delay of each select bit, which also shifts it to VDDA, and the select lines' wire estimates
rtap0 tap0_logic tap0_in 200
xdelay0 tap0_in tap0 tap0_b vddl vdda 0 tap_delay
cw_tap0 tap0 0 60f
cw_tap0_b tap0_b 0 60f
rtap1 tap1_logic tap1_in 200
xdelay1 tap1_in tap1 tap1_b vddl vdda 0 tap_delay
cw_tap1 tap1 0 60f
cw_tap1_b tap1_b 0 60f
rtap2 tap2_logic tap2_in 200
xdelay2 tap2_in tap2 tap2_b vddl vdda 0 tap_delay
cw_tap2 tap2 0 60f
cw_tap2_b tap2_b 0 60f
rtap3 tap3_logic tap3_in 200
xdelay3 tap3_in tap3 tap3_b vddl vdda 0 tap_delay
cw_tap3 tap3 0 60f
cw_tap3_b tap3_b 0 60f
rtap4 tap4_logic tap4_in 200
xdelay4 tap4_in tap4 tap4_b vddl vdda 0 tap_delay
cw_tap4 tap4 0 60f
cw_tap4_b tap4_b 0 60f
rtap5 tap5_logic tap5_in 200
xdelay5 tap5_in tap5 tap5_b vddl vdda 0 tap_delay
cw_tap5 tap5 0 60f
cw_tap5_b tap5_b 0 60f
rtap6 tap6_logic tap6_in 200
xdelay6 tap6_in tap6 tap6_b vddl vdda 0 tap_delay
cw_tap6 tap6 0 60f
cw_tap6_b tap6_b 0 60f

* Slice switches at VDDA, as in a conversion: FBSW closes at edge 0.5 and opens 1.5 ns after edge
* 56, as in a column that never trips (through the SYNC register and its level shifter), so that
* VCOMP follows every coarse level and FBSW is open over the slew.
* It closes again 2 ns after edge 60, once VREF has been read where SADC1 would open, for the
* single steps. SADC1 stays closed, since VREF up to that instant does not depend on it. The bus
* moves to the parking level at edge 61, because the tap code of a conversion holds fine level 0
* over edge 60 and the tap path starts the bus within 1.5 ns at ff_hot.
vfbsw fbsw_drive 0 pwl(0n 0 20n 0 20.2n {vdd} 1131.5n {vdd} 1131.7n 0 1212n 0 1212.2n {vdd})
vfbsw_b fbsw_b_drive 0 pwl(0n {vdd} 20n {vdd} 20.2n 0 1131.5n 0 1131.7n {vdd} 1212n {vdd} 1212.2n 0)
vms ms_drive 0 pwl(0n {vdd} 330n {vdd} 330.2n 0)
vms_b ms_b_drive 0 pwl(0n 0 330n 0 330.2n {vdd})
vmr mr_drive 0 pwl(0n 0 350n 0 350.2n {vdd})
vmr_b mr_b_drive 0 pwl(0n {vdd} 350n {vdd} 350.2n 0)
vaz az_drive 0 pwl(0n {vdd} 320n {vdd} 320.2n 0)
vaz_b az_b_drive 0 pwl(0n 0 320n 0 320.2n {vdd})
vsadc1 sadc1_drive 0 {vdd}
vsadc1_b sadc1_b_drive 0 0
vsadc2 sadc2_drive 0 0
vsadc2_b sadc2_b_drive 0 {vdd}
rfbsw fbsw_drive fbsw 500
rfbsw_b fbsw_b_drive fbsw_b 500
rms ms_drive ms 500
rms_b ms_b_drive ms_b 500
rmr mr_drive mr 500
rmr_b mr_b_drive mr_b 500
raz az_drive az 500
raz_b az_b_drive az_b 500
rsadc1 sadc1_drive sadc1 500
rsadc1_b sadc1_b_drive sadc1_b 500
rsadc2 sadc2_drive sadc2 500
rsadc2_b sadc2_b_drive sadc2_b 500

* ramp generator
xstring vrt vrb tap0 tap0_b tap1 tap1_b tap2 tap2_b tap3 tap3_b tap4 tap4_b tap5 tap5_b tap6 tap6_b
+ sel vreftap vdda 0 ramp_string
xbuffer sel ramp nbias vdda 0 ramp_buffer
xvref vreftap vref nbias vdda 0 vref_buffer

* 5 pF stands for the other columns' CH, and one slice with its comparator loaded by a flip-flop input
cothers ramp vref 5p
xslice vin ramp vref nbias ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b cmp vdda vddl 0 slice
ccmp cmp 0 5f

.csparam supply={vdd}

.control
save v(xslice.vcomp) v(ramp) v(vref) v(vreftap) v(tap5) v(vrt) v(vrb)
tran 0.05n 1930n 0 0.2n

* A failed operating point falls back to a transient one, which leaves the slow offset loop of the
* VREF buffer far from its tap, so stop unless VREF sits within 5 mV of it before the ramp.
meas tran vref_start find v(vref) at=300n > /dev/null
meas tran vreftap_start find v(vreftap) at=300n > /dev/null
let vref_start_error = abs(vref_start - vreftap_start)
if vref_start_error > 5m
  echo "error: VREF is $&vref_start_error V off its tap before the ramp"
  quit 1
end

* Tap path delay, edge 63 to the tap5 select line at half of VDDA
let half_supply = $&supply/2
meas tran tap_cross when v(tap5)=$&half_supply fall=last from=1270n to=1290n > /dev/null
let tap_delay_ns = (tap_cross - 1270n)*1e9
echo "tap_delay_ns = $&tap_delay_ns"

* VREF when FBSW would open (1.4 ns after each edge, before the bus moves), against its value
* before the parking jump. The highest and lowest samples give the droop and the spread.
meas tran vref_quiet find v(vref) at=329.5n > /dev/null
let highest = -1e3
let lowest = 1e3
let step = 0
while step < 32
  let sample_time = 10n + (25 + step)*20n + 1.4n
  let vref_sample = -1e3
  meas tran vref_sample find v(vref) at=$&sample_time > /dev/null
  if vref_sample < 0
    echo "error: no VREF sample at coarse step $&step"
    quit 1
  end
  let deviation = (vref_sample - vref_quiet)*1024
  echo "coarse step $&step: VREF off by $&deviation LSB"
  if deviation > highest
    let highest = deviation
  end
  if deviation < lowest
    let lowest = deviation
  end
  let step = step + 1
end
let vref_droop_lsb = abs(lowest)
if highest > vref_droop_lsb
  let vref_droop_lsb = highest
end
let vref_spread_lsb = highest - lowest
echo "vref_droop_lsb = $&vref_droop_lsb"
echo "vref_spread_lsb = $&vref_spread_lsb"

* Settled coarse levels just before the next edge, against the taps of an ideal string between
* the VRT and VRB pins
let highest = -1e3
let lowest = 1e3
let level = 0
while level < 32
  let sample_time = 10n + (25 + level)*20n - 0.1n
  let bus_sample = -1e3
  let top_sample = -1e3
  let bottom_sample = -1e3
  meas tran bus_sample find v(ramp) at=$&sample_time > /dev/null
  meas tran top_sample find v(vrt) at=$&sample_time > /dev/null
  meas tran bottom_sample find v(vrb) at=$&sample_time > /dev/null
  if bus_sample < 0 | top_sample < 0 | bottom_sample < 0
    echo "error: no bus sample at coarse level $&level"
    quit 1
  end
  let ideal = bottom_sample + (31 - level)*(top_sample - bottom_sample)/33
  let level_error = (bus_sample - ideal)*1024
  echo "coarse level $&level: bus off its ideal tap by $&level_error LSB"
  if level_error > highest
    let highest = level_error
  end
  if level_error < lowest
    let lowest = level_error
  end
  let level = level + 1
end
let level_spread_lsb = highest - lowest
echo "level_spread_lsb = $&level_spread_lsb"

* The same on VCOMP behind the closed FBSW, which is what CH keeps when it opens
let highest = -1e3
let lowest = 1e3
let level = 0
while level < 32
  let sample_time = 10n + (25 + level)*20n - 0.1n
  let vcomp_sample = -1e3
  let top_sample = -1e3
  let bottom_sample = -1e3
  meas tran vcomp_sample find v(xslice.vcomp) at=$&sample_time > /dev/null
  meas tran top_sample find v(vrt) at=$&sample_time > /dev/null
  meas tran bottom_sample find v(vrb) at=$&sample_time > /dev/null
  if vcomp_sample < 0 | top_sample < 0 | bottom_sample < 0
    echo "error: no VCOMP sample at coarse level $&level"
    quit 1
  end
  let ideal = bottom_sample + (31 - level)*(top_sample - bottom_sample)/33
  let level_error = (vcomp_sample - ideal)*1024
  echo "coarse level $&level: VCOMP off its ideal tap by $&level_error LSB"
  if level_error > highest
    let highest = level_error
  end
  if level_error < lowest
    let lowest = level_error
  end
  let level = level + 1
end
let vcomp_level_spread_lsb = highest - lowest
echo "vcomp_level_spread_lsb = $&vcomp_level_spread_lsb"

* VREF where SADC1 opens, 1.5 ns after edge 60, after the slew from level 31 to fine level 0
let vref_open = -1e3
meas tran vref_open find v(vref) at=1211.5n > /dev/null
if vref_open < 0
  echo "error: no VREF sample where SADC1 opens"
  quit 1
end
let vref_recovery_lsb = abs(vref_open - vref_quiet)*1024
echo "vref_recovery_lsb = $&vref_recovery_lsb"

* Settling after each single step, from the clock edge to the last 0.5 LSB crossing, on the bus
* and behind FBSW on VCOMP
let settle_ns = 0
let bus_settle_ns = 0
foreach edge 63 66 69 72 75 81 87 93
  let edge_time = 10n + $edge*20n
  let final_time = edge_time + 55n
  let vcomp_final = -1e3
  let ramp_final = -1e3
  meas tran vcomp_final find v(xslice.vcomp) at=$&final_time > /dev/null
  meas tran ramp_final find v(ramp) at=$&final_time > /dev/null
  let vcomp_error = abs(v(xslice.vcomp) - vcomp_final)*1024
  let ramp_error = abs(v(ramp) - ramp_final)*1024
  let vcomp_settled = -1
  let ramp_settled = -1
  meas tran vcomp_settled when vcomp_error=0.5 cross=last from=$&edge_time to=$&final_time > /dev/null
  meas tran ramp_settled when ramp_error=0.5 cross=last from=$&edge_time to=$&final_time > /dev/null
  if vcomp_final < 0 | ramp_final < 0 | vcomp_settled < 0 | ramp_settled < 0
    echo "error: no settling found after edge $edge"
    quit 1
  end
  let vcomp_ns = (vcomp_settled - edge_time)*1e9
  let ramp_ns = (ramp_settled - edge_time)*1e9
  echo "edge $edge: bus settles in $&ramp_ns ns, VCOMP in $&vcomp_ns ns"
  if vcomp_ns > settle_ns
    let settle_ns = vcomp_ns
  end
  if ramp_ns > bus_settle_ns
    let bus_settle_ns = ramp_ns
  end
end
echo "settle_ns = $&settle_ns"
echo "bus_settle_ns = $&bus_settle_ns"
.endc
.end
