Sopab model bench: a force exit through the register, on the transistors
.include model.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab.spice
.include exit.stim

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
.include sources.spice

* REGISTER AND MACRO
vpd pd_driver 0 pwl(0 {vddl} 200n {vddl} 202n 0)
rpd pd_driver pd 50
xtap tck tdi tld pd por_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl 0
+ sopab_tap_cosim
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 {cload}
rload pad 0 1meg

* TESTER
* The tester holds the pad's reading from tread, connects that source through its 50 ohm relay at tconnect and
* lets go of the pad at trelease. The probe takes no current from the pad.
eprobe probe 0 pad 0 1
ssample probe held sampling 0 tester_switch
vsampling sampling 0 pwl(0 1 {tread} 1 {tread + 10n} 0)
chold held 0 1n
esource source 0 held 0 1
vrelay relay 0 pwl(0 0 {tconnect} 0 {tconnect + 10n} 1 {trelease} 1 {trelease + 10n} 0)
srelay source pad relay 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12

.control
set num_threads=1
save v(pad)
tran 1n $&tstop 0 5n
wrdata exit.txt v(pad)
.endc
.end
