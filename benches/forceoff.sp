Sopab force off: pad current in force mode with the forced node at the pad voltage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
* the forced node's own source follows the pad, so no current flows in the path and the pad current is leakage
es0 s0 0 pad 0 1
vs1 s1 0 0.5
vs2 s2 0 0.7
vs3 s3 0 0.95
vs4 s4 0 1.1
vs5 s5 0 1.3
vs6 s6 0 1.45
vs7 s7 0 1.6
rs0 s0 ain0 10k
rs1 s1 ain1 10k
rs2 s2 ain2 10k
rs3 s3 ain3 10k
rs4 s4 ain4 10k
rs5 s5 ain5 10k
rs6 s6 ain6 10k
rs7 s7 ain7 10k

.include benches/force0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd por_l
+ vddl vdda 0 sopab

* TESTER
vpad pad 0 0.3

.control
set num_threads=1
dc vpad 0.3 1.6 0.05
let leak = abs(i(vpad)) * 1e9
let worst = vecmax(leak)
echo "off_na = $&worst"
.endc
.end
