Sopab model bench: offset of the whole path with channel 0 at mid-range, operating point
.include model.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
* every channel at 0.95 V behind 10 kohm
vmid mid 0 0.95
rs0 mid ain0 10k
rs1 mid ain1 10k
rs2 mid ain2 10k
rs3 mid ain3 10k
rs4 mid ain4 10k
rs5 mid ain5 10k
rs6 mid ain6 10k
rs7 mid ain7 10k

.include benches/select0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
rload pad 0 1meg

* as in the offset bench
.option pivtol=1e-15 pivrel=1e-5

.control
set num_threads=1
op
let vos = v(pad) - v(mid)
echo "vos = $&vos"
.endc
.end
