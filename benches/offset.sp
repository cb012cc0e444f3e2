Sopab offset: mux input to pad at 0.3, 0.95 and 1.6 V, operating points of one mismatch sample
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
vs0 s0 0 0.95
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

.include benches/select0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
rload pad 0 1meg

* Tighter pivoting: with the default, Newton lost the operating point of a few mismatch samples at the pad's
* ESD diode, and which samples failed changed with any small edit of the netlist.
.option pivtol=1e-15 pivrel=1e-5

* the sweep starts at 0.3 V; the pair's source under both of its names, as in select0.inc
.nodeset v(pad)=0.3 v(xdut.drv)=0.3 v(xdut.sense)=0.3 v(xdut.amux)=0.3
.nodeset v(xdut.xcore.xota.cs)=1.0 v(xdut.xcore.xota_cs)=1.0

.control
set num_threads=1

* LARGEST OF THE THREE INPUTS, WITH ITS SIGN
* one sweep, so each point starts from the one before
dc vs0 0.3 1.6 0.65
let e = (v(pad) - v(s0)) * 1000
let big = vecmax(abs(e))
let worst = e[0]
if abs(e[1]) eq big
  let worst = e[1]
end
if abs(e[2]) eq big
  let worst = e[2]
end
echo "offset_mv = $&worst"
.endc
.end
