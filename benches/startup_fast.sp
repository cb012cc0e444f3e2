Sopab startup: vdda ramps of 1 us, before and after vddl
.include header.spice
.include startup.inc
.include startup_fast.stim

* SEQUENCE
* Times in us:
*    5     vdda ramps in 1 us, vddl follows 20 us later
*   55     both supplies off
*  105     vddl up, vdda ramps in 1 us at 110
*  153     channel 2 selected through the register
*  160     vddl falls while vdda stays and channel 2 is closed
*  165     vdda falls
vdda vdda 0 pwl(0 0 5u 0 6u {vdd} 55u {vdd} 56u 0 110u 0 111u {vdd} 165u {vdd} 166u 0)
vddl vddl 0 pwl(0 0 26u 0 27u {vddl} 55u {vddl} 56u 0 105u 0 106u {vddl} 160u {vddl} 161u 0)
vpd pd_driver 0 0
.csparam windows=2 channel=2 tstop=170u
.csparam tstart0=5u tevent0=27u tend0=53u
.csparam tstart1=110u tevent1=111u tend1=153u

.control
set num_threads=1
.include startup_measure.inc
.endc
.end
