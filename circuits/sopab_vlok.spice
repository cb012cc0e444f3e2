.subckt sopab_vlok vddl ok okb por_l vdda vssa

* DETECTOR
* Four long devices in series set the idle current to 0.1 to 0.5 uA. Their gates sit on vddl, so the load weakens
* once vddl is present and pulls det fully up while vddl is absent.
xpl1 det vddl pl1 vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpl2 pl1 vddl pl2 vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpl3 pl2 vddl pl3 vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpl4 pl3 vddl vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* long and narrow, so the trip point sits a few hundred mV above the threshold voltage
xnd det vddl vssa vssa sg13_hv_nmos w=0.3u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* HYSTERESIS
* equal to xnd, added once ok is high, about 80 mV of hysteresis
xnh det vddl nh vssa sg13_hv_nmos w=0.3u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* minimum switch
xnhs nh ok vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* OUTPUTS
* long first inverter limits the crossing current while det moves slowly
xi1p ok det vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi1n ok det vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* drives the power-down shifter's reset and its gate
xi2p okb ok vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xi2n okb ok vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* RAMP COUPLING
* Below the threshold voltages the nodes divide vdda by leakage. About 13 fF each pulls det and okb up and
* holds ok down during a fast vdda ramp.
xcdet vdda det cap_cmim w=3u l=3u
xcok ok vssa cap_cmim w=3u l=3u
xcokb vdda okb cap_cmim w=3u l=3u

* RESET FOR THE VDDL DOMAIN
* pull-up and its well on vddl, so por_l never rises above vddl, sized for the register's reset net
xrp por_l ok vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xrn por_l ok vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
* A falling vddl turns xrp off below its threshold and leaves por_l charged above vddl. This pass device ties
* por_l to vddl while okb is high.
xrt por_l okb vddl vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
.ends sopab_vlok
