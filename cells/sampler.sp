* Bootstrapped sampler of the column slice
.subckt sampler vin p gi vref ms ms_b mr mr_b vdda vss

* Sampling switch
* about 400 ohm with 2.8 V on its gate, small against the first stage's 1/gm
xms vin gate p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Bootstrap
* one cmim unit, eight times the load on gate
xcb top bottom cap_cmim w=11.49u l=11.49u
* weak and long on purpose: while gate falls, xmb3 still ties bottom to vin, and a strong
* pull-down here would draw a burst of charge from the column line
xmb1 bottom ms_b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* recharges top to vdda within a cycle
xmb2 vdda gate top top sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* brings bottom to vin within a few ns of the switch closing
xmb3 bottom gate vin vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* passes top to gate in well under a ns
xmb4 gate pass top top sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pass only drives the gate of xmb4, so minimum size
xmb5 pass ms bottom vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb6 pass gate top top sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* strong, gate falls in 0.3 ns; the cascode keeps xmb8 within ratings while gate sits above vdda
xmb7 gate vdda stack vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmb8 stack ms_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Sampling capacitor CS, bottom plate on p
* five units of 0.2 pF, the twin of CR
xcs1 gi p cap_cmim w=11.49u l=11.49u
xcs2 gi p cap_cmim w=11.49u l=11.49u
xcs3 gi p cap_cmim w=11.49u l=11.49u
xcs4 gi p cap_cmim w=11.49u l=11.49u
xcs5 gi p cap_cmim w=11.49u l=11.49u

* Reset switch MR
* p always returns to vref, so a small transmission gate settles it within a cycle
xmr p mr vref vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp p mr_b vref vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u


.ends sampler
