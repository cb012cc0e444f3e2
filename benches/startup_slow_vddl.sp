Sopab startup: vdda ramp of 1 ms with vddl already up
.include header.spice
.include startup.inc
.include startup_slow_vddl.stim

* SEQUENCE
* Times in us:
*    1     vddl up
*    6     vdda ramps over 1 ms
* 1049     channel 6 selected through the register
* 1060     vddl falls while vdda stays and channel 6 is closed
* 1070     vdda falls
vdda vdda 0 pwl(0 0 6u 0 1006u {vdd} 1070u {vdd} 1071u 0)
vddl vddl 0 pwl(0 0 1u 0 2u {vddl} 1060u {vddl} 1061u 0)
vpd pd_driver 0 0
.csparam windows=1 channel=6 tstop=1075u
.csparam tstart0=6u tevent0=1006u tend0=1049u

.control
set num_threads=1
.include startup_measure.inc
.endc
.end
