Sopab model bench: the four channel changes of 1 V through the register, on the transistors
.include model.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab.spice
.include model.stim

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
.include sources.spice

* TESTER
vpd pd_driver 0 pwl(0 {vddl} 200n {vddl} 202n 0)
rpd pd_driver pd 50
xtap tck tdi tld pd por_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl 0
+ sopab_tap_cosim
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 {cload}
rload pad 0 1meg

.control
set num_threads=1
save v(pad)
tran 1n $&tstop 0 5n
wrdata settle.txt v(pad)
.endc
.end
