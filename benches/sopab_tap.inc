.subckt sopab_tap_cosim tck tdi tld pd por sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl vssa

* INPUT BUFFERS
* Kit buffers ahead of the bridges give each pin a gate load and a sharp edge, which the solver
* resolves in small steps. A bridge on a bare source edge fires at the first timepoint past its
* threshold, up to 0.3 ns late with a 2 ns step.
xin0 btck tck vddl vssa sg13g2_buf_1
xin1 btdi tdi vddl vssa sg13g2_buf_1
xin2 btld tld vddl vssa sg13g2_buf_1
xin3 bpd pd vddl vssa sg13g2_buf_1
xin4 bpor por vddl vssa sg13g2_buf_1

* INPUT BRIDGES
* One threshold with no undefined band, because a pass through x would clock the RTL twice.
ain [%vd(btck vssa) %vd(btdi vssa) %vd(btld vssa) %vd(bpd vssa) %vd(bpor vssa)]
+ [dtck dtdi dtld dpd dpor] tap_in
.model tap_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p

* REGISTER RTL
* Icarus maps a vector port MSB first, so sel7 comes first. signoff replaces $ROOT and links the vvp file
* into the run folder, because ngspice lowers the case of a path in sim_args. The 150 ps delay stands
* for the clock-to-output time of the flops.
atap [dtck dtdi dtld dpd dpor] [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dpark dfrc dhold] tap_rtl
.model tap_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sopab_tap.vvp"] delay=150p

* OUTPUT BRIDGES
* An output that turns unknown sits at mid-rail. The unknown state before the first clear is never
* reported by Icarus and reads as 0, so a deck must pulse por or pd.
aout [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dpark dfrc dhold]
+ [%vd(asel0 vssa) %vd(asel1 vssa) %vd(asel2 vssa) %vd(asel3 vssa) %vd(asel4 vssa) %vd(asel5 vssa)
+ %vd(asel6 vssa) %vd(asel7 vssa) %vd(apark vssa) %vd(afrc vssa) %vd(ahold vssa)] tap_out
.model tap_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=100p t_fall=100p

* OUTPUT DRIVERS
xbuf0 sel0 asel0 vddl vssa sg13g2_buf_2
xbuf1 sel1 asel1 vddl vssa sg13g2_buf_2
xbuf2 sel2 asel2 vddl vssa sg13g2_buf_2
xbuf3 sel3 asel3 vddl vssa sg13g2_buf_2
xbuf4 sel4 asel4 vddl vssa sg13g2_buf_2
xbuf5 sel5 asel5 vddl vssa sg13g2_buf_2
xbuf6 sel6 asel6 vddl vssa sg13g2_buf_2
xbuf7 sel7 asel7 vddl vssa sg13g2_buf_2
xbufp park apark vddl vssa sg13g2_buf_2
xbuff frc afrc vddl vssa sg13g2_buf_2
xbufh hold ahold vddl vssa sg13g2_buf_2
.ends sopab_tap_cosim
