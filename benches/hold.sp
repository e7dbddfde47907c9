Level held on CH at five coarse levels: five columns on one ramp, real string, buffers and sequence
.include cells/slice.sp
.include cells/adc.sp
.include benches/sequencer_cosim.inc

* Each column's FBSW opens on the edge that samples its coarse level, as its own coarse flag
* would; the sequencer supplies every shared phase and the tap codes. The held level is read
* at cycle 63.9, after SADC2 has put the bus under CH, so the fine-phase offset of 47 LSB is
* common to all five.
.param level0=0 level1=7 level2=16 level3=24 level4=31
.param period=20n t0=70n tread={t0 + 63.9*period}
* FBSW edges at the sequencer's own output delay after the clock edge
.param edge=0.32n

.csparam level0={level0} level1={level1} level2={level2} level3={level3} level4={level4}
.csparam tread={tread}

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* string references from the chip's reference buffer
vvrt vrt_source 0 1.53125
rvrt vrt_source vrt 5
xcvrt vrt 0 cap_cmim w=40u l=40u
vvrb vrb_source 0 0.5
rvrb vrb_source vrb 5
xcvrb vrb 0 cap_cmim w=40u l=40u

* IBIAS from the chip's bias generator
ibias vdda ibias 10u

* clock and reset; cycle 0 of the conversion starts at t0
vclk clk_source 0 pulse(0 {vdd_logic} 10n 0.2n 0.2n 9.8n {period})
rclk clk_source clk 200
vrst rst_source 0 pwl(0 {vdd_logic} 1n {vdd_logic} 1.2n 0 41n 0 41.2n {vdd_logic})
rrst rst_source rst_n 1k

* sequencer for the shared phases; its comparator input never trips
rcmp vddl cmp 10k
xsequencer clk rst_n cmp az ms mr fbsw_sequencer sadc1 sadc2 tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddl 0 sequencer_cosim
cfbsw_sequencer fbsw_sequencer 0 5f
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

* ramp generator and the rest of the array
xgenerator vrt vrb ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 ramp vref vdda vddl 0 ramp_generator
xcolumns ramp vref cap_cmim w=57.74u l=57.74u

* shared switch phases
xshift_az az az_h az_hb vddl vdda 0 level_shifter
xshift_ms ms ms_h ms_hb vddl vdda 0 level_shifter
xshift_mr mr mr_h mr_hb vddl vdda 0 level_shifter
xshift_sadc1 sadc1 sadc1_h sadc1_hb vddl vdda 0 level_shifter
xshift_sadc2 sadc2 sadc2_h sadc2_hb vddl vdda 0 level_shifter
cw_az az_h 0 150f
cw_azb az_hb 0 150f
cw_ms ms_h 0 150f
cw_msb ms_hb 0 150f
cw_mr mr_h 0 150f
cw_mrb mr_hb 0 150f
cw_sadc1 sadc1_h 0 150f
cw_sadc1b sadc1_hb 0 150f
cw_sadc2 sadc2_h 0 150f
cw_sadc2b sadc2_hb 0 150f

* five columns
.subckt hold_column vin ramp vref ibias fbsw ms_h ms_hb mr_h mr_hb az_h az_hb sadc1_h sadc1_hb
+ sadc2_h sadc2_hb vdda vddl vss
xshift_fbsw fbsw fbsw_h fbsw_hb vddl vdda vss level_shifter
xslice vin ramp vref ibias ms_h ms_hb mr_h mr_hb az_h az_hb fbsw_h fbsw_hb sadc1_h sadc1_hb
+ sadc2_h sadc2_hb cmp vdda vddl vss slice
ccmp cmp vss 10f
cw_fbsw fbsw_h vss 30f
cw_fbswb fbsw_hb vss 30f
.ends hold_column

.subckt column_input vin level=0
vinput source 0 {1 + (32*level + 16)/1024}
rinput source vin 2k
cline vin 0 2p
.ends column_input

.subckt fbsw_drive fbsw level=0 t0=70n period=20n edge=0.32n
vfbsw source 0 pwl(0 0 {t0 + 0.5*period + edge} 0 {t0 + 0.5*period + edge + 0.1n} {vdd_logic}
+ {t0 + (25 + level)*period + edge} {vdd_logic} {t0 + (25 + level)*period + edge + 0.1n} 0)
rfbsw source fbsw 1k
.ends fbsw_drive

xinput0 vin0 column_input level={level0}
xinput1 vin1 column_input level={level1}
xinput2 vin2 column_input level={level2}
xinput3 vin3 column_input level={level3}
xinput4 vin4 column_input level={level4}
xdrive0 fbsw0 fbsw_drive level={level0} t0={t0} period={period} edge={edge}
xdrive1 fbsw1 fbsw_drive level={level1} t0={t0} period={period} edge={edge}
xdrive2 fbsw2 fbsw_drive level={level2} t0={t0} period={period} edge={edge}
xdrive3 fbsw3 fbsw_drive level={level3} t0={t0} period={period} edge={edge}
xdrive4 fbsw4 fbsw_drive level={level4} t0={t0} period={period} edge={edge}
xcolumn0 vin0 ramp vref ibias fbsw0 ms_h ms_hb mr_h mr_hb az_h az_hb sadc1_h sadc1_hb sadc2_h sadc2_hb
+ vdda vddl 0 hold_column
xcolumn1 vin1 ramp vref ibias fbsw1 ms_h ms_hb mr_h mr_hb az_h az_hb sadc1_h sadc1_hb sadc2_h sadc2_hb
+ vdda vddl 0 hold_column
xcolumn2 vin2 ramp vref ibias fbsw2 ms_h ms_hb mr_h mr_hb az_h az_hb sadc1_h sadc1_hb sadc2_h sadc2_hb
+ vdda vddl 0 hold_column
xcolumn3 vin3 ramp vref ibias fbsw3 ms_h ms_hb mr_h mr_hb az_h az_hb sadc1_h sadc1_hb sadc2_h sadc2_hb
+ vdda vddl 0 hold_column
xcolumn4 vin4 ramp vref ibias fbsw4 ms_h ms_hb mr_h mr_hb az_h az_hb sadc1_h sadc1_hb sadc2_h sadc2_hb
+ vdda vddl 0 hold_column

* Floating nodes
* While the sequencer's outputs are still low at time zero, every switch of the slice is open, and
* P, GI, GR, VCOMP and B of each column form a chain of capacitors with no DC path. The operating
* point holds them at these values through .ic (without uic, so only the operating point sees
* them), and the transient releases them; the first cycle of the conversion then sets them. A leak
* from every node (rshunt) converged only at 10 to 30 Gohm with mismatch at ff_hot, and 10 Gohm
* moved the level held at level 0 by 1.1 mV before it was read, so no leak is added here.
.ic v(xcolumn0.xslice.p)=1.47 v(xcolumn0.xslice.gi)=0.8 v(xcolumn0.xslice.gr)=0.8
+ v(xcolumn0.xslice.vcomp)=1.5 v(xcolumn0.xslice.b)=1.47
.ic v(xcolumn1.xslice.p)=1.47 v(xcolumn1.xslice.gi)=0.8 v(xcolumn1.xslice.gr)=0.8
+ v(xcolumn1.xslice.vcomp)=1.5 v(xcolumn1.xslice.b)=1.47
.ic v(xcolumn2.xslice.p)=1.47 v(xcolumn2.xslice.gi)=0.8 v(xcolumn2.xslice.gr)=0.8
+ v(xcolumn2.xslice.vcomp)=1.5 v(xcolumn2.xslice.b)=1.47
.ic v(xcolumn3.xslice.p)=1.47 v(xcolumn3.xslice.gi)=0.8 v(xcolumn3.xslice.gr)=0.8
+ v(xcolumn3.xslice.vcomp)=1.5 v(xcolumn3.xslice.b)=1.47
.ic v(xcolumn4.xslice.p)=1.47 v(xcolumn4.xslice.gi)=0.8 v(xcolumn4.xslice.gr)=0.8
+ v(xcolumn4.xslice.vcomp)=1.5 v(xcolumn4.xslice.b)=1.47

.save v(az) v(xcolumn0.xslice.vcomp) v(xcolumn1.xslice.vcomp) v(xcolumn2.xslice.vcomp)
.save v(xcolumn3.xslice.vcomp) v(xcolumn4.xslice.vcomp)

.control
set xtrtol=7
* With the default charge tolerance, a mismatch sample at ff_hot stopped 1.9 ns after cycle 0.5
* (timestep too small at VRT), when every column's FBSW, SADC1 and AZ close together. 1e-13 C
* passes there; it moves the held levels by up to 0.04 LSB at tt.
option chgtol=1e-13
let stop = tread + 1n
tran 0.5n $&stop 0 2n

shell rm -f hold.txt
meas tran held_0 find v(xcolumn0.xslice.vcomp) at=$&tread
meas tran held_1 find v(xcolumn1.xslice.vcomp) at=$&tread
meas tran held_2 find v(xcolumn2.xslice.vcomp) at=$&tread
meas tran held_3 find v(xcolumn3.xslice.vcomp) at=$&tread
meas tran held_4 find v(xcolumn4.xslice.vcomp) at=$&tread
let column = 0
while column < 5
  let level = level$&column
  let value = held_$&column
  echo $&level $&value >> hold.txt
  let column = column + 1
end
.endc
.end
