Sopab model bench: force path of channel 0 at three levels, and a node fighting the tester
.include model.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* NODE AND TESTER
* 1.2 V behind 10 kohm on channel 0, the others at mid-range, the pad held at 0.6 V
vnode node 0 1.2
rnode node ain0 10k
vmid mid 0 0.95
rs1 mid ain1 10k
rs2 mid ain2 10k
rs3 mid ain3 10k
rs4 mid ain4 10k
rs5 mid ain5 10k
rs6 mid ain6 10k
rs7 mid ain7 10k
vpad pad 0 0.6
.include benches/force0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd por_l
+ vddl vdda 0 sopab

.control
set num_threads=1

* NODE AGAINST THE TESTER
op
let node = v(ain0)
echo "force_node = $&node"

* PATH
* the node's source made stiff, 25 mV across the path around each level, about 10 uA
alter rnode = 1
alter vnode = 0.3125
alter vpad = 0.2875
op
let path = (v(ain0) - v(pad)) / abs(i(vnode))
echo "path_low = $&path"
alter vnode = 0.9625
alter vpad = 0.9375
op
let path = (v(ain0) - v(pad)) / abs(i(vnode))
echo "path_mid = $&path"
alter vnode = 1.6125
alter vpad = 1.5875
op
let path = (v(ain0) - v(pad)) / abs(i(vnode))
echo "path_high = $&path"
.endc
.end
