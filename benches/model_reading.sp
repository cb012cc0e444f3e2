Sopab model bench: the settled pad reading of one selected channel, operating point
.include model.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab.spice

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vlow low 0 0
vhigh high 0 {vddl}

* MACRO
* benches/modeldc.py writes reading.spice for each channel: the sources from 0.3 to 1.6 V, kit buffers that hold
* the selection, the selected level on node level and the starting point of the operating point
.include reading.spice
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold low
+ por_l vddl vdda 0 sopab
rload pad 0 1meg

* Direct Newton did not converge from this starting point at tt or ss_cold and cost more than the gmin stepping
* that followed, so the operating point starts with the stepping.
.option noopiter

.control
set num_threads=1
op
let offset = v(pad) - v(level)
echo "offset = $&offset"
.endc
.end
