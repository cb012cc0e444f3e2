Sopab force path: pad to the selected input, park reading and a node fighting the tester
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* Path of channel 0 over park, each level's ratio at tt. Typed from the tt run of this deck, and given in the
* datasheet, since the tester scales its own park reading by it.
.csparam ratio0=1 ratio1=1 ratio2=1

* CHANNEL 0 FORCED
* the tester's meter pushes 10 uA into the pad, ain0 held at each level
ipad 0 pad 0
vs0 ain0 0 0.3
vs1 s1 0 0.5
vs2 s2 0 0.7
vs3 s3 0 0.95
vs4 s4 0 1.1
vs5 s5 0 1.3
vs6 s6 0 1.45
vs7 s7 0 1.6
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

.control
set num_threads=1

* CHANNEL PATH
* 10 uA each way at every level, the largest of the six
dc vs0 0.3 1.6 0.65 ipad -10u 10u 20u
let r = abs(v(pad) - v(ain0)) / 10u
print r
let path = vecmax(r)
echo "path_ohm = $&path"
.endc
.end
