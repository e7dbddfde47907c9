* Column slice: sampler, comparator and ramp-hold network
.subckt slice vin ramp vref nbias ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b cmp vdda vddl vss

* Blocks
xsampler vin p gi vref ms ms_b mr mr_b vdda vss sampler
xcomparator gi gr az az_b nbias out1 out2 cmp vdda vddl vss comparator
xramp_hold ramp vcomp gr b fbsw_gate vref fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b vdda vss ramp_hold


.ends slice
