Ramp bus and VREF at DC for every tap code, through the tap trees and the ramp buffer
.include cells/bias.sp
.include cells/ramp_string.sp
.include cells/ramp_buffer.sp
.include cells/vref_buffer.sp

* One dc sweep of a code source walks every tap code, so that each point starts from the solution
* of the last. Points 0 to 31 are coarse levels 0 to 31, 32 to 95 fine levels 0 to 63, and 96 the
* parking level (Gray address 100000, which level 63 gives). The select lines are driven at the
* analog rail, where the tap delays' drivers leave them at DC.
.func level(n) {n < 31.5 ? n : (n < 95.5 ? n - 32 : 63)}
.func bitof(x, b) {floor(x/pow(2, b)) - 2*floor(x/pow(2, b + 1))}
.func graybit(x, b) {abs(bitof(x, b) - bitof(x, b + 1))}

* supplies
vdda vdda 0 {vdd}

* string references from the chip's reference buffer
vvrt vrt_source 0 1.53125
rvrt vrt_source vrt 5
vvrb vrb_source 0 0.5
rvrb vrb_source vrb 5

* IBIAS from the chip's bias generator
ibias vdda ibias 10u
xbias ibias 0 bias

* tap code and select lines; the sweep value is rounded, because a node voltage may fall short of it
vcode code 0 0
bsel0 sel0 0 v={vdd}*graybit(level(floor(v(code) + 0.5)), 0)
bsel1 sel1 0 v={vdd}*graybit(level(floor(v(code) + 0.5)), 1)
bsel2 sel2 0 v={vdd}*graybit(level(floor(v(code) + 0.5)), 2)
bsel3 sel3 0 v={vdd}*graybit(level(floor(v(code) + 0.5)), 3)
bsel4 sel4 0 v={vdd}*graybit(level(floor(v(code) + 0.5)), 4)
bsel5 sel5 0 v={vdd}*graybit(level(floor(v(code) + 0.5)), 5)
bsel6 sel6 0 v={vdd}*(floor(v(code) + 0.5) > 31.5 && floor(v(code) + 0.5) < 95.5 ? 1 : 0)
bsel0_b sel0_b 0 v={vdd} - v(sel0)
bsel1_b sel1_b 0 v={vdd} - v(sel1)
bsel2_b sel2_b 0 v={vdd} - v(sel2)
bsel3_b sel3_b 0 v={vdd} - v(sel3)
bsel4_b sel4_b 0 v={vdd} - v(sel4)
bsel5_b sel5_b 0 v={vdd} - v(sel5)
bsel6_b sel6_b 0 v={vdd} - v(sel6)

* ramp generator, with the other columns' 5 pF between the bus and VREF
xstring vrt vrb sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b sel5 sel5_b sel6 sel6_b
+ tapout vreftap vdda 0 ramp_string
xramp tapout ramp ibias vdda 0 ramp_buffer
xvref vreftap vref ibias vdda 0 vref_buffer
xcolumns ramp vref cap_cmim w=57.74u l=57.74u

* KLU gives the same levels as the default solver to 0.1 nV, in two thirds of the time
.option rshunt=1e12 klu

.control
set num_threads=1
set numdgt=10
dc vcode 0 96 1

* every point, and VREF with the bus at the auto-zero level (coarse tap 14)
let point = 0
while point < 97
  let bus_$&point = v(ramp)[point]
  print bus_$&point
  let point = point + 1
end
let vref_az = v(vref)[14]
print vref_az
.endc
.end
