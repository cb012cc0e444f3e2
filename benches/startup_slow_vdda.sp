Sopab startup: vdda ramp of 1 ms with vddl following 20 us later
.include header.spice
.include startup.inc
.include startup_slow_vdda.stim

* SEQUENCE
* Times in us:
*    5     vdda ramps over 1 ms
* 1025     vddl up
* 1053     channel 1 selected through the register
* 1062     vddl falls while vdda stays and channel 1 is closed
* 1070     vdda falls
vdda vdda 0 pwl(0 0 5u 0 1005u {vdd} 1070u {vdd} 1071u 0)
vddl vddl 0 pwl(0 0 1025u 0 1026u {vddl} 1062u {vddl} 1063u 0)
vpd pd_driver 0 0
.csparam windows=1 channel=1 tstop=1075u
.csparam tstart0=5u tevent0=1026u tend0=1053u

.control
set num_threads=1
.include startup_measure.inc
.endc
.end
