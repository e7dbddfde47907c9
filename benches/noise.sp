Comparator input noise after auto-zero, an estimate from .noise
* The figure is an estimate, because ngspice has no periodic noise analysis. The comparator is
* simulated on its schematic, because the drawn slice has no node that holds the auto-zeroed
* operating point open at DC.
.include cells/comparator.sp

.param tcds={112.5*20n}
.csparam tcds={tcds}
.csparam vlogic={vdd_logic}

* Supplies and IBIAS, one bias cell for each comparator
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
ibias vdda nbias 10u
xbias nbias 0 bias
ireplica vdda nbias_replica 10u
xbias_replica nbias_replica 0 bias

* Replica held in auto-zero, only to give the gate levels
* its gates sit on CS-sized capacitors, open at DC
xreplica gi_replica gr_replica vdda 0 nbias_replica out1_replica out2_replica cmp_replica vdda vddl 0 comparator
cgi_replica gi_replica 0 1p
cgr_replica gr_replica 0 1p
ccmp_replica cmp_replica 0 10f

* Comparator under test with every auto-zero switch and dummy off
* a fully-on switch reads negative thermal noise in this kit, and the dummies carry no signal
vgi gi 0 dc 0.8 ac 1
vgr gr 0 dc 0.8
xcomparator gi gr 0 0 nbias out1 out2 cmp vdda vddl 0 comparator
ccmp cmp 0 10f

* kT/C of one sampling capacitor, five cmim units charged through a poly resistor
vkt kt_source 0 dc 0 ac 1
xrkt kt_source kt 0 rppd w=0.5u l=10u b=0
xckt1 kt 0 cap_cmim w=11.49u l=11.49u
xckt2 kt 0 cap_cmim w=11.49u l=11.49u
xckt3 kt 0 cap_cmim w=11.49u l=11.49u
xckt4 kt 0 cap_cmim w=11.49u l=11.49u
xckt5 kt 0 cap_cmim w=11.49u l=11.49u

.control
set num_threads=1
let gi_level = 0
let gr_level = 0
let lower = 0
let upper = 0
let middle = 0
let iteration = 0
let gain = 0
let weight = 0
let density = 0
let comparator_noise = 0
let ktc = 0
let total = 0
let lowest = 0
let last = 0
let fc = 10/tcds

* Auto-zero levels from the replica
op
let gi_level = v(gi_replica)
let gr_level = v(gr_replica)
destroy all
alter vgi dc = gi_level

* Trip point, the gr level that puts out2 at half the logic rail
let lower = gr_level - 5m
let upper = gr_level + 5m
while iteration < 30
  let middle = (lower + upper)/2
  alter vgr dc = middle
  op
  if v(out2) gt vlogic/2
    let lower = middle
  else
    let upper = middle
  end
  destroy all
  let iteration = iteration + 1
end
alter vgr dc = middle

* Noise at out2, referred to the input by the low-frequency gain
* the weight 2(1 - cos 2 pi f T) is the auto-zero's double sampling with T from the sampling instant
* to the last fine decision, so white noise counts twice and flicker noise is mostly removed;
* above 10/T it is replaced by its mean, 2, because the grid cannot follow the cosine there
noise v(out2) vgi dec 200 1 10G
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let weight = (frequency lt fc)*2*(1 - cos(2*pi*frequency*tcds)) + (frequency ge fc)*2
let density = onoise_spectrum^2*weight/gain^2
let last = length(frequency) - 1
let area = 0.5*(density[1,last] + density[0,last-1])*(frequency[1,last] - frequency[0,last-1])
let comparator_noise = sqrt(mean(area)*length(area))
let lowest = vecmin(onoise_spectrum)
destroy all

* Sampled kT/C, added once for CS and once for CR
noise v(kt) vkt dec 20 1 100G
let ktc = onoise_total^2
destroy all

let total = sqrt(comparator_noise^2 + 2*ktc)*1e6
let comparator_noise = comparator_noise*1e6
let ktc = sqrt(ktc)*1e6
echo comparator $&comparator_noise uV rms after double sampling, kT/C $&ktc uV rms for each of CS and CR
echo comparator gain $&gain, lowest output density $&lowest V/rtHz
if lowest le 0
  echo noise check failed, a device gives a negative or zero noise density
  let total = -1
end
if ktc lt 50
  echo noise check failed, the poly resistor and cmim give too little kT/C
  let total = -1
end
echo noise_uv is an estimate from .noise: the comparator noise weighted by the double sampling of the auto-zero, plus the kT/C of CS and CR
echo noise_uv = $&total
.endc
.end
