* lowest hv thresholds of the kit, ff at 125 C
.csparam vtn=0.44 vtp=0.44

* OBSERVED NODES
* supplied from vdda like the chip's own nodes, each behind 10 kohm
es0 s0 0 vdda 0 {0.3/vdd}
es1 s1 0 vdda 0 {0.4857/vdd}
es2 s2 0 vdda 0 {0.6714/vdd}
es3 s3 0 vdda 0 {0.8571/vdd}
es4 s4 0 vdda 0 {1.0429/vdd}
es5 s5 0 vdda 0 {1.2286/vdd}
es6 s6 0 vdda 0 {1.4143/vdd}
es7 s7 0 vdda 0 {1.6/vdd}
rs0 s0 ain0 10k
rs1 s1 ain1 10k
rs2 s2 ain2 10k
rs3 s3 ain3 10k
rs4 s4 ain4 10k
rs5 s5 ain5 10k
rs6 s6 ain6 10k
rs7 s7 ain7 10k

* MACRO
rpd pd_driver pd 50
xtap tck tdi tld pd por_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl 0
+ sopab_tap_cosim
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
* the smallest tester load, where the pad moves fastest on wake-up
cload pad 0 5p
rload pad 0 1meg

* BIAS CURRENT
* A replica of the reference diode xmp1, held by ideal copies of vdda and of vbp, carries the beta multiplier's
* branch current. vbp is a net of the core itself, so the replica reads the extracted core as well.
erbs rbs 0 vdda 0 1
erbg rbg 0 xdut.xcore.vbp 0 1
vrb rbd rbg 0
xrmp1 rbd rbg rbs rbs sg13_hv_pmos w=24u l=1u ng=4 as=12p ad=12p ps=50u pd=50u
