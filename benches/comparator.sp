Comparator decision error of the column slice on the ramp generator's bus, at the coarse levels of each Gray bit
.include benches/pixel.sp
.include cells/slice.sp

.param tck=20n tr=0.2n t0=20n
.param lsb={1/1024}
.csparam tck={tck}
.csparam t0={t0}
.csparam lsb={lsb}
.csparam vlogic={vdd_logic}

* Static threshold of each level, VREF + VAZ - bus at the generator's DC levels, from the bench's
* own DC run at this corner and sample
.csparam threshold0={threshold0}
.csparam threshold1={threshold1}
.csparam threshold2={threshold2}
.csparam threshold8={threshold8}
.csparam threshold15={threshold15}
.csparam threshold16={threshold16}
.csparam threshold28={threshold28}
.csparam threshold31={threshold31}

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

* Bus and VREF of the ramp generator on transistors, recorded at this corner and sample by the
* generator's own run (time, bus, VREF in bus.txt) and replayed through the buffers' 5 ohm
abus %vd([bus_source 0 vref_source 0]) generator_run
.model generator_run filesource (file="bus.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rbus bus_source ramp 5
rvref vref_source vref 5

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
save v(vin) v(cmp)

* Every vector is made here, in the constant plot, so that later runs update it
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
let vin_trip = 0
let level_error = 0
let previous_error = 0
let narrow = 0
let searching = 0
let error_high = 0
let error_low = 0
let runs = 0
let decision_error = 0
let error_level0 = 0
let error_level1 = 0
let error_level2 = 0
let error_level8 = 0
let error_level15 = 0
let error_level16 = 0
let error_level28 = 0
let error_level31 = 0

* Bisection on VIN at each coarse level
* FBSW stays closed, and a CMP sample below half the logic rail at the SYNC edge after the level is
* a trip. The levels are those where each Gray bit of the tap code changes (0 from the parking
* level, and 31). The pixel's gate for a given VIN comes from a line through two operating
* points near the threshold, because the follower bends over the range. The first level takes
* eight runs on an error bracket of -8 to 24 LSB, and every later level five runs on 4 LSB about
* the level before, both 0.125 LSB. A narrow bracket that misses the trip is searched again wide.
foreach level_under_test 0 1 2 8 15 16 28 31
  let coarse_level = $level_under_test
  let threshold = threshold$level_under_test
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
  let narrow = 0
  if coarse_level gt 0
    let narrow = 1
  end
  let searching = 1
  while searching gt 0
    let error_high = 24
    let error_low = -8
    let runs = 8
    if narrow gt 0
      let error_high = previous_error + 2
      let error_low = previous_error - 2
      let runs = 5
    end
    let lower = gate_low + (threshold - error_high*lsb - vin_low)/slope
    let upper = gate_low + (threshold - error_low*lsb - vin_low)/slope
    let vin_lower = 0
    let vin_upper = 0
    let trips = 0
    let iteration = 0
    while iteration < runs
      let gate = (lower + upper)/2
      alter vpixel dc = gate
      tran 0.1n $&tsync 0 2n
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
    let searching = 0
    * a search that never or always tripped did not bracket the threshold
    if trips eq 0 | trips eq runs
      if narrow gt 0
        echo level $level_under_test: the trip lies outside 2 LSB of the level before, searched again
        let narrow = 0
        let searching = 1
      else
        let bisection_failures = bisection_failures + 1
        echo level $level_under_test: the comparator tripped in $&trips of $&runs runs
      end
    end
  end
  let vin_trip = (vin_lower + vin_upper)/2
  let level_error = (threshold - vin_trip)/lsb
  let error_level$level_under_test = level_error
  let previous_error = level_error
  * worst level by magnitude, sign kept
  if abs(level_error) gt abs(decision_error)
    let decision_error = level_error
  end
end

* A failed check withholds the figures, so that the row fails instead of reading a stale value
echo bisection at 8 levels with $&bisection_failures failed checks
if bisection_failures eq 0
  echo decision_error_level0_lsb = $&error_level0
  echo decision_error_level1_lsb = $&error_level1
  echo decision_error_level2_lsb = $&error_level2
  echo decision_error_level8_lsb = $&error_level8
  echo decision_error_level15_lsb = $&error_level15
  echo decision_error_level16_lsb = $&error_level16
  echo decision_error_level28_lsb = $&error_level28
  echo decision_error_level31_lsb = $&error_level31
  echo decision_error_lsb = $&decision_error
end
.endc
.end
