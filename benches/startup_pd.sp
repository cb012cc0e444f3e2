Sopab startup: vddl ramp of 1 ms under vdda, then power-down pulse and release
.include header.spice
.include startup.inc
.include startup_pd.stim

* SEQUENCE
* Times in us:
*    0     vdda up and vddl at 0, with channel 5's latch woken closed; vddl stays at 0 for 20 us, then ramps
*          over 1 ms, so the monitor must open the switch and keep it open while the register leaves reset
* 1050     pd pulse of 100 ns
* 1070     pd high for 40 us, then released
* 1128     channel 5 selected through the register
* 1140     vddl falls while vdda stays and channel 5 is closed
* 1170     vdda falls
vdda vdda 0 pwl(0 {vdd} 1170u {vdd} 1171u 0)
vddl vddl 0 pwl(0 0 21u 0 1021u {vddl} 1140u {vddl} 1141u 0)
vpd pd_driver 0 pwl(0 0 1050u 0 1050.002u {vddl} 1050.1u {vddl} 1050.102u 0 1070u 0 1070.002u {vddl} 1110u {vddl}
+ 1110.002u 0)
.csparam windows=3 channel=5 tstop=1175u
.csparam tstart0=21u tevent0=1021u tend0=1048u
.csparam tstart1=1050u tevent1=1050.1u tend1=1068u
.csparam tstart2=1070u tevent2=1110u tend2=1128u

* A LATCH WOKEN CLOSED
* Only one, since two forced closed would count two by the bench's own doing. The operating point holds it, and
* the transient releases it at 0 with the monitor already in its vddl-missing state.
.ic v(xdut.xmux.xls5.y)={vdd} v(xdut.xmux.xls5.x)=0

.control
set num_threads=1
.include startup_measure.inc
.endc
.end
