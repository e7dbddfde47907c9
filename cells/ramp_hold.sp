* Ramp-hold network of the column slice
.subckt ramp_hold ramp vcomp gr b fbsw_gate vref fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b vdda vss

* Feedback switch FBSW
* about 430 ohm with its bootstrapped gate, under 1 ns with SADC1 and CH
xmf ramp fbsw_gate vcomp vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Charge compensation on vcomp
* The dummy turns off after FBSW, so its whole channel charge lands on vcomp. That charge falls
* as the held level rises, which cancels the level dependence of FBSW's gate overlap and of the
* feedthrough of the bus after opening. A dummy that turns on instead adds to both.
* Sized on the extracted slice, where the bus barely reaches vcomp: 1 um left the held level
* falling by 0.75 LSB from level 0 to level 31.
xmfd vcomp late_b vcomp vss sg13_hv_nmos w=0.2u l=0.45u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* returns the negative charge of FBSW and the dummy, about 11 LSB on CH
xccomp vcomp late cap_cmim w=1.14u l=2.15u
* Both act only once FBSW is off at every level, so the whole charge stays on vcomp.
* Driven from fbsw_b directly, part of it left through the closing switch, and that part
* depends on the held level.
xml1n late_b fbsw_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1p late_b fbsw_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2n late late_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2p late late_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bootstrap of FBSW
* one cmim unit, a boost of about 0.78 of VDDA with this gate load
xcb top bottom cap_cmim w=11.49u l=11.49u
* weak and long on purpose: while the gate falls, xmb3 still ties bottom to the bus, and a strong
* pull-down here would dip the bus by tens of mV just as FBSW opens
xmb1 bottom fbsw_b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* recharges top to vdda within a cycle
xmb2 vdda fbsw_gate top top sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* brings bottom to the bus within a few ns of the switch closing
xmb3 bottom fbsw_gate ramp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* passes top to the gate in well under a ns
xmb4 fbsw_gate pass top top sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pass only drives the gate of xmb4, so minimum size
xmb5 pass fbsw bottom vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb6 pass fbsw_gate top top sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* strong, FBSW is off 0.2 ns after fbsw_b rises; the cascode keeps xmb8 within ratings
xmb7 fbsw_gate vdda stack vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmb8 stack fbsw_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Hold capacitor CH, top plate on vcomp
* seven units and a 6 um trim, so that the fine gain of the extracted slice is 31/32 at tt.
* The drawn slice puts about 15 fF more on vcomp than its schematic estimate did. xch7 sits
* beside CR in the array and is drawn the same way up, with b on the top plate.
xch1 vcomp b cap_cmim w=11.49u l=11.49u
xch2 vcomp b cap_cmim w=11.49u l=11.49u
xch3 vcomp b cap_cmim w=11.49u l=11.49u
xch4 vcomp b cap_cmim w=11.49u l=11.49u
xch5 vcomp b cap_cmim w=11.49u l=11.49u
xch6 vcomp b cap_cmim w=11.49u l=11.49u
xch7 vcomp b cap_cmim w=11.49u l=11.49u
* trim over the array's spare site and the dummy site above it, worth about 0.3 LSB of fine gain
xch8 vcomp b cap_cmim w=11.49u l=25.38u

* SADC1 and SADC2
* b stays within 50 mV of vref, so both are plain transmission gates. SADC1 carries the CH
* current of every coarse step and is twice as wide, and its charge is the same at every level.
xms1n b sadc1 vref vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1p b sadc1_b vref vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xms2n b sadc2 ramp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2p b sadc2_b ramp vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Comparator reference capacitor CR, bottom plate on vcomp
* five units of 0.2 pF, the twin of CS
xcr1 gr vcomp cap_cmim w=11.49u l=11.49u
xcr2 gr vcomp cap_cmim w=11.49u l=11.49u
xcr3 gr vcomp cap_cmim w=11.49u l=11.49u
xcr4 gr vcomp cap_cmim w=11.49u l=11.49u
xcr5 gr vcomp cap_cmim w=11.49u l=11.49u

.ends ramp_hold
