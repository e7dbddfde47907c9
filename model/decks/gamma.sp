Fine gain of the column slice, FBSW and AZ open
.include cells/bias.sp
.include cells/slice.sp

* The slice gamma bench's sequence: a sample of 1 V, FBSW holds the coarse level 1.5 V, and
* SADC2 then ties B to the bus, which steps from 16 fine steps above VREF to 16 below. Gamma is the
* step of VCOMP over the step of B, both settled.
.param tck=20n tr=0.2n
.param lsb={1/1024} fine={lsb*32/31}
.param vaz=1.03125 vrefl=1.46875
.param vsample=1.0 vcoarse=1.5
.param first={vrefl + 16*fine} second={vrefl - 16*fine}
.param tms={tck} tmsopen={5*tck} tmr={0.5*tck} tmrclose={6*tck} taz={4.5*tck}
.param tcoarse={6.5*tck} topen={8*tck} tbus={9*tck} tsadc1={9*tck} tsadc2={10*tck}
.param tstep={14*tck} tstop={19*tck}
.csparam tstep={tstep}
.csparam tstop={tstop}

* Supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* IBIAS from the chip's bias generator
ibias vdda nbias 10u
xbias nbias 0 bias

* Column line behind 2 kohm
vvin vin_source 0 {vsample}
rvin vin_source vin 2k

* VREF buffer stand-in, 100 ohm into its decoupling
vvref vref_source 0 {vrefl}
rvref vref_source vref 100
cvref vref 0 20p

* Ramp buffer stand-in, 450 ohm into the other columns' 5 pF
vbus bus_source 0 pwl(0 {vaz} {tcoarse} {vaz} {tcoarse+tr} {vcoarse} {tbus} {vcoarse} {tbus+tr} {first}
+ {tstep} {first} {tstep+tr} {second})
rbus bus_source ramp 450
cbus ramp vref 5p

* Level shifter stand-ins, 500 ohm each
* MS samples while AZ is closed, and MR then returns P to VREF. FBSW opens from 1 ns to cycle 1.5
* so that its bootstrap capacitor, discharged by a weak device, can charge; it then tracks the bus
* to the coarse level and opens, and SADC2 takes B over from SADC1 as in the fine phase.
vms ms_source 0 pwl(0 0 {tms} 0 {tms+tr} {vdd} {tmsopen} {vdd} {tmsopen+tr} 0)
vmsb ms_b_source 0 pwl(0 {vdd} {tms} {vdd} {tms+tr} 0 {tmsopen} 0 {tmsopen+tr} {vdd})
vmr mr_source 0 pwl(0 {vdd} {tmr} {vdd} {tmr+tr} 0 {tmrclose} 0 {tmrclose+tr} {vdd})
vmrb mr_b_source 0 pwl(0 0 {tmr} 0 {tmr+tr} {vdd} {tmrclose} {vdd} {tmrclose+tr} 0)
vaz az_source 0 pwl(0 {vdd} {taz} {vdd} {taz+tr} 0)
vazb az_b_source 0 pwl(0 0 {taz} 0 {taz+tr} {vdd})
vfb fbsw_source 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0 {1.5*tck} 0 {1.5*tck+tr} {vdd} {topen} {vdd} {topen+tr} 0)
vfbb fbsw_b_source 0 pwl(0 0 1n 0 {1n+tr} {vdd} {1.5*tck} {vdd} {1.5*tck+tr} 0 {topen} 0 {topen+tr} {vdd})
vs1 sadc1_source 0 pwl(0 {vdd} {tsadc1} {vdd} {tsadc1+tr} 0)
vs1b sadc1_b_source 0 pwl(0 0 {tsadc1} 0 {tsadc1+tr} {vdd})
vs2 sadc2_source 0 pwl(0 0 {tsadc2} 0 {tsadc2+tr} {vdd})
vs2b sadc2_b_source 0 pwl(0 {vdd} {tsadc2} {vdd} {tsadc2+tr} 0)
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
xslice vin ramp vref nbias ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b cmp vdda vddl 0 slice
ccmp cmp 0 10f

.option rshunt=1e12

* simulator settings of the hold bench's resolution study
.param reltol_run=1e-4 chgtol_run=1e-14 step_run=0.2n
.csparam reltol_run={reltol_run}
.csparam chgtol_run={chgtol_run}
.csparam step_run={step_run}

.control
set num_threads=1
set numdgt=10
option reltol=$&reltol_run chgtol=$&chgtol_run
save v(xslice.vcomp) v(xslice.b)
tran 0.1n $&tstop 0 $&step_run

* levels settled just before the bus step and at the end
let first_at = tstep - 0.5n
let second_at = tstop - 0.5n
meas tran vcomp_first find v(xslice.vcomp) at=$&first_at > /dev/null
meas tran b_first find v(xslice.b) at=$&first_at > /dev/null
meas tran vcomp_second find v(xslice.vcomp) at=$&second_at > /dev/null
meas tran b_second find v(xslice.b) at=$&second_at > /dev/null
print vcomp_first b_first vcomp_second b_second
.endc
.end
