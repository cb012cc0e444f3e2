* lowest hv thresholds of the kit, ff at 125 C
.csparam vtn=0.44 vtp=0.44

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
* 0.3 to 1.6 V in equal steps, each behind 10 kohm
.param v0=0.3 v1=0.4857 v2=0.6714 v3=0.8571 v4=1.0429 v5=1.2286 v6=1.4143 v7=1.6
.csparam v0={v0} v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6} v7={v7}
vs0 s0 0 {v0}
vs1 s1 0 {v1}
vs2 s2 0 {v2}
vs3 s3 0 {v3}
vs4 s4 0 {v4}
vs5 s5 0 {v5}
vs6 s6 0 {v6}
vs7 s7 0 {v7}
rs0 s0 ain0 10k
rs1 s1 ain1 10k
rs2 s2 ain2 10k
rs3 s3 ain3 10k
rs4 s4 ain4 10k
rs5 s5 ain5 10k
rs6 s6 ain6 10k
rs7 s7 ain7 10k

* TESTER
vpd pd_driver 0 pwl(0 {vddl} 200n {vddl} 202n 0)
rpd pd_driver pd 50
xtap tck tdi tld pd por_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl 0
+ sopab_tap_cosim
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 20p
rload pad 0 1meg
