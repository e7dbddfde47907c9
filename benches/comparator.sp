Comparator decision error of the column slice on a coarse staircase, at coarse levels 0, 15 and 31
.include benches/pixel.sp
.include cells/slice.sp

.param tck=20n tr=0.2n t0=20n
.param lsb={1/1024} step={1/32}
.param vaz=1.03125 vpark=1.5 vrefl=1.46875
* coarse level of the whole conversion, in the middle of the range
.param level=15
.csparam tck={tck}
.csparam t0={t0}
.csparam lsb={lsb}
.csparam step={step}
.csparam vaz={vaz}
.csparam vpark={vpark}
.csparam vrefl={vrefl}
.csparam level={level}
.csparam vlogic={vdd_logic}
.csparam vanalog={vdd}

* Supplies, the slice on its own sources for its power
vdda vdda 0 {vdd}
vslice vdda_slice 0 {vdd}
vddl vddl 0 {vdd_logic}

* IBIAS from the chip's bias generator
ibias vdda nbias 10u
xbias nbias 0 bias

* Pixel, its gate set by the bisection
vpixel in 0 2.5
xpixel in vin vdda 0 pixel

* VREF buffer stand-in, 100 ohm into its decoupling
vvref vref_source 0 {vrefl}
rvref vref_source vref 100
cvref vref 0 20p

* Ramp buffer stand-in
* 450 ohm into the 5 pF of the other columns and CH settles a coarse step to 0.5 LSB in about
* 16 ns, close to the limit of the ramp settling row
vbus bus_source 0 pwl(0 {vaz} 1 {vaz})
rbus bus_source ramp 450
cbus ramp vref 5p

* Level shifter stand-ins, 500 ohm each
* the run starts in cycle -1 with MR, AZ, FBSW and SADC1 closed, so that the operating point has
* no floating node; FBSW then opens from 1 ns to cycle 0.5, which charges its bootstrap capacitor
* as the previous conversion would
vms ms_source 0 pwl(0 0 {t0+tck} 0 {t0+tck+tr} {vdd} {t0+16*tck} {vdd} {t0+16*tck+tr} 0)
vmsb ms_b_source 0 pwl(0 {vdd} {t0+tck} {vdd} {t0+tck+tr} 0 {t0+16*tck} 0 {t0+16*tck+tr} {vdd})
vmr mr_source 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {t0+17*tck} 0 {t0+17*tck+tr} {vdd} {t0+128*tck} {vdd} {t0+128*tck+tr} 0)
vmrb mr_b_source 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+17*tck} {vdd} {t0+17*tck+tr} 0 {t0+128*tck} 0 {t0+128*tck+tr} {vdd})
vaz az_source 0 pwl(0 {vdd} {t0+15.5*tck} {vdd} {t0+15.5*tck+tr} 0)
vazb az_b_source 0 pwl(0 0 {t0+15.5*tck} 0 {t0+15.5*tck+tr} {vdd})
vfb fbsw_source 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0 {t0+0.5*tck} 0 {t0+0.5*tck+tr} {vdd})
vfbb fbsw_b_source 0 pwl(0 0 1n 0 {1n+tr} {vdd} {t0+0.5*tck} {vdd} {t0+0.5*tck+tr} 0)
vs1 sadc1_source 0 pwl(0 {vdd} {t0+60*tck} {vdd} {t0+60*tck+tr} 0)
vs1b sadc1_b_source 0 pwl(0 0 {t0+60*tck} 0 {t0+60*tck+tr} {vdd})
vs2 sadc2_source 0 pwl(0 0 {t0+61*tck} 0 {t0+61*tck+tr} {vdd} {t0+128*tck} {vdd} {t0+128*tck+tr} 0)
vs2b sadc2_b_source 0 pwl(0 {vdd} {t0+61*tck} {vdd} {t0+61*tck+tr} 0 {t0+128*tck} 0 {t0+128*tck+tr} {vdd})
rms ms_source ms 500
rmsb ms_b_source ms_b 500
rmr mr_source mr 500
rmrb mr_b_source mr_b 500
raz az_source az 500
razb az_b_source az_b 500
rfb fbsw_source fbsw 500
rfbb fbsw_b_source fbsw_b 500
rs1 sadc1_source sadc1 500
rs1b sadc1_b_source sadc1_b 500
rs2 sadc2_source sadc2 500
rs2b sadc2_b_source sadc2_b 500

* Device under test, CMP loaded by the SYNC register and its wire
xslice vin ramp vref nbias ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b cmp vdda_slice vddl 0 slice
ccmp cmp 0 10f

* Floating node
* FBSW is closed at time zero, but its bootstrapped gate and capacitor have no DC path until the
* switch first opens. .ic (without uic, so only the operating point sees it) holds the gate at
* VDDA. A leak from every node (rshunt) would act in the transient too: 100 Gohm moved the fine
* gain by 0.2 %.
.ic v(xslice.fbsw_gate)={vdd}

.control
set num_threads=1
save v(vin) v(cmp) v(xslice.vcomp) v(xslice.b) i(vslice) i(vddl)

* Every vector is made here, in the constant plot, so that later runs update it
let delay = 3n
let fine = lsb*32/31
let cycles = 131
let bus = vector(4*cycles + 2)
let previous = vaz
let volts = vaz
let edge = 0
let n = 0
let vin_low = 0
let vin_high = 0
let slope = 0
let gate_low = 0
let gate_high = 0
let estimate = 0
let coarse_level = 0
let threshold = 0
let tsync = 0
let tsample = t0 + 15.5*tck
let half = vlogic/2
let lower = 0
let upper = 0
let gate = 0
let vin_lower = 0
let vin_upper = 0
let tx = 0
let count = 0
let k = 0
let sampled = 0
let last = 0
let trips = 0
let iteration = 0
let bisection_failures = 0
let conversion_failures = 0
let vin_trip = 0
let errors = vector(3)
let index = 0
let decision_error = 0
let coarse = -1
let fine_count = -1
let untrip = 1
let trip_edge = 0
let topen = t0 + (25 + level)*tck + 1n
let topen_end = topen + 0.2n
let tclose = t0 + 0.5*tck
let tclose_end = tclose + 0.2n
let first = 0
let second = 0
let vcomp_first = 0
let vcomp_second = 0
let b_first = 0
let b_second = 0
let gamma = 0
let gain_error = 0
let charge = 0
let charge_logic = 0
let start = 0
let finish = 0
let power = 0

* Bus staircase
* every level arrives 3 ns after its clock edge, standing for the tap delay and the tree
let bus[0] = 0
let bus[1] = vaz
while n < cycles
  let volts = vaz
  if n ge 16
    let volts = vpark
  end
  if n ge 24
    let volts = vpark - (n - 23)*step
  end
  if n ge 56
    let volts = vrefl + 47*fine
  end
  if n ge 64
    let volts = vrefl + (47 - (n - 64))*fine
  end
  if n ge 128
    let volts = vaz
  end
  let edge = t0 + n*tck + delay
  let bus[4*n + 2] = edge
  let bus[4*n + 3] = previous
  let bus[4*n + 4] = edge + 0.2n
  let bus[4*n + 5] = volts
  let previous = volts
  let n = n + 1
end
alter @vbus[pwl] = bus

* Bisection on VIN at each coarse level
* FBSW stays closed, and a CMP sample below half the logic rail at the edge after the level
* arrives is a trip. The pixel's gate for a given VIN comes from a line through two operating
* points near the threshold, because the follower bends over the range. Eight runs on a 32 LSB
* bracket resolve 0.125 LSB.
foreach level_under_test 0 15 31
  let coarse_level = $level_under_test
  let threshold = 1 + (coarse_level + 1)*step
  let tsync = t0 + (25 + coarse_level)*tck
  let estimate = 1.2 + threshold
  let gate_low = estimate - 0.05
  let gate_high = estimate + 0.05
  alter vpixel dc = gate_low
  op
  let vin_low = v(vin)
  alter vpixel dc = gate_high
  op
  let vin_high = v(vin)
  destroy all
  let slope = (vin_high - vin_low)/(gate_high - gate_low)
  let lower = gate_low + (threshold - 24*lsb - vin_low)/slope
  let upper = gate_low + (threshold + 8*lsb - vin_low)/slope
  let vin_lower = 0
  let vin_upper = 0
  let trips = 0
  let iteration = 0
  while iteration < 8
    let gate = (lower + upper)/2
    alter vpixel dc = gate
    tran 0.1n $&tsync 0 0.5n
    let tx = tsample
    let count = length(time) - mean(time ge tx)*length(time)
    let k = floor(count + 0.5)
    if k lt 1
      let bisection_failures = bisection_failures + 1
      let k = 1
    end
    let sampled = v(vin)[k-1] + (v(vin)[k] - v(vin)[k-1])*(tx - time[k-1])/(time[k] - time[k-1])
    let last = length(time) - 1
    if v(cmp)[last] lt half
      let lower = gate
      let vin_lower = sampled
      let trips = trips + 1
    else
      let upper = gate
      let vin_upper = sampled
    end
    destroy all
    let iteration = iteration + 1
  end
  * a search that never or always tripped did not bracket the threshold
  if trips eq 0
    let bisection_failures = bisection_failures + 1
    echo level $level_under_test: the comparator never tripped
  end
  if trips eq 8
    let bisection_failures = bisection_failures + 1
    echo level $level_under_test: the comparator always tripped
  end
  let vin_trip = (vin_lower + vin_upper)/2
  let errors[index] = (threshold - vin_trip)/lsb
  let index = index + 1
end

* worst level by magnitude, sign kept
let decision_error = errors[0]
if abs(errors[1]) gt abs(decision_error)
  let decision_error = errors[1]
end
if abs(errors[2]) gt abs(decision_error)
  let decision_error = errors[2]
end

* One whole conversion in the middle of the bin at the middle level
* FBSW opens 1 ns after the SYNC edge of the expected trip
alter @vfb[pwl] = [ 0 $&vanalog 1n $&vanalog 1.2n 0 $&tclose 0 $&tclose_end $&vanalog $&topen $&vanalog $&topen_end 0 ]
alter @vfbb[pwl] = [ 0 0 1n 0 1.2n $&vanalog $&tclose $&vanalog $&tclose_end 0 $&topen 0 $&topen_end $&vanalog ]
let threshold = 1 + (level + 1)*step
let estimate = 1.2 + threshold
let gate_low = estimate - 0.05
let gate_high = estimate + 0.05
alter vpixel dc = gate_low
op
let vin_low = v(vin)
alter vpixel dc = gate_high
op
let vin_high = v(vin)
destroy all
let slope = (vin_high - vin_low)/(gate_high - gate_low)
let gate = gate_low + (threshold - 16*lsb - vin_low)/slope
alter vpixel dc = gate
let tx = t0 + 129*tck
tran 0.1n $&tx 0 0.5n

* Coarse and fine counts from the CMP samples
let n = 25
while n le 56
  let tx = t0 + n*tck
  let count = length(time) - mean(time ge tx)*length(time)
  let k = floor(count + 0.5)
  if coarse lt 0
    if v(cmp)[k] lt half
      let coarse = n - 25
    end
  end
  let n = n + 1
end
let n = 64
while n le 65
  let tx = t0 + n*tck
  let count = length(time) - mean(time ge tx)*length(time)
  let k = floor(count + 0.5)
  if v(cmp)[k] lt half
    let untrip = 0
  end
  let n = n + 1
end
let n = 65
while n le 128
  let tx = t0 + n*tck
  let count = length(time) - mean(time ge tx)*length(time)
  let k = floor(count + 0.5)
  if fine_count lt 0
    if v(cmp)[k] lt half
      let fine_count = n - 65
    end
  end
  let n = n + 1
end
* the bin middle must trip at the level under test and near the middle of the fine window
if coarse ne level
  let conversion_failures = conversion_failures + 1
end
if fine_count lt 8
  let conversion_failures = conversion_failures + 1
  let fine_count = 8
end
if fine_count gt 56
  let conversion_failures = conversion_failures + 1
  let fine_count = 56
end

* Fine gain across the fine trip, levels settled just before each edge
let trip_edge = 65 + fine_count
let first = t0 + (trip_edge - 7)*tck - 0.5n
let second = t0 + (trip_edge + 4)*tck - 0.5n
let tx = first
let count = length(time) - mean(time ge tx)*length(time)
let k = floor(count + 0.5)
let vcomp_first = v(xslice.vcomp)[k]
let b_first = v(xslice.b)[k]
let tx = second
let count = length(time) - mean(time ge tx)*length(time)
let k = floor(count + 0.5)
let vcomp_second = v(xslice.vcomp)[k]
let b_second = v(xslice.b)[k]
let gamma = (vcomp_second - vcomp_first)/(b_second - b_first)
let gain_error = 32*(gamma/(31/32) - 1)

* Slice power over the conversion
let charge = integ(i(vslice))
let charge_logic = integ(i(vddl))
let tx = t0
let count = length(time) - mean(time ge tx)*length(time)
let start = floor(count + 0.5)
let tx = t0 + 128*tck
let count = length(time) - mean(time ge tx)*length(time)
let finish = floor(count + 0.5)
let power = -(vanalog*(charge[finish] - charge[start]) + vlogic*(charge_logic[finish] - charge_logic[start]))/(time[finish] - time[start])
let power = power*1e6

* A failed check withholds its figures, so that the row fails instead of reading a stale value
echo bisection at levels 0, 15 and 31 with $&bisection_failures failed checks
echo conversion with coarse count $&coarse, fine count $&fine_count and $&conversion_failures failed checks
if bisection_failures eq 0
  let error_level0 = errors[0]
  let error_level15 = errors[1]
  let error_level31 = errors[2]
  echo decision_error_level0_lsb = $&error_level0
  echo decision_error_level15_lsb = $&error_level15
  echo decision_error_level31_lsb = $&error_level31
  echo decision_error_lsb = $&decision_error
end
echo fine_untrip = $&untrip
if conversion_failures eq 0
  echo gamma = $&gamma
  echo fine_gain_error_lsb = $&gain_error
  echo slice_power_uw = $&power
end
.endc
.end
