Sopab node bump: observed nodes with capacitance of their own, channel changes of 1 V through the register
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/sopab_tap.inc
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice
.include benches/node_bump.stim

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
* ch3 0.6 V and ch4 1.6 V, the rest spread over the range, each behind 10 kohm and decoupled by cnode, as a
* bias or reference node
.param cnode=10p
vs0 s0 0 0.95
vs1 s1 0 0.3
vs2 s2 0 1.3
vs3 s3 0 0.6
vs4 s4 0 1.6
vs5 s5 0 0.95
vs6 s6 0 0.95
vs7 s7 0 0.95
rs0 s0 ain0 10k
rs1 s1 ain1 10k
rs2 s2 ain2 10k
rs3 s3 ain3 10k
rs4 s4 ain4 10k
rs5 s5 ain5 10k
rs6 s6 ain6 10k
rs7 s7 ain7 10k
cn0 ain0 0 {cnode}
cn1 ain1 0 {cnode}
cn2 ain2 0 {cnode}
cn3 ain3 0 {cnode}
cn4 ain4 0 {cnode}
cn5 ain5 0 {cnode}
cn6 ain6 0 {cnode}
cn7 ain7 0 {cnode}

* TESTER
vpd pd_driver 0 pwl(0 {vddl} 200n {vddl} 202n 0)
rpd pd_driver pd 50
xtap tck tdi tld pd por_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl 0
+ sopab_tap_cosim
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 20p
rload pad 0 1meg

.control
set num_threads=1
save v(pad) v(ain3) v(ain4)
tran 1n 23.2u 0 5n

* EACH CHANGE OF 1 V
* Load 1 closes ch4 after ch3 and load 2 ch3 after ch4. The node's step is its largest distance from its source
* within 2 us of the load edge, and the pad's final value is read 4.2 to 4.4 us after the load edge, before the
* next word's clocks.
let worst_settle = 0
let worst_step = 0
foreach k 1 2
  let tl = tload$k
  let tf0 = tl + 4.2u
  let tf1 = tl + 4.4u
  meas tran vfinal avg v(pad) from=$&tf0 to=$&tf1
  let band = abs(v(pad) - vfinal)
  meas tran texit when band=1m cross=last from=$&tl to=$&tf1
  let ts = (texit - tl) * 1e6
  if ts gt worst_settle
    let worst_settle = ts
  end
end
let t2 = tload1 + 2u
let away = v(ain4) - 1.6
meas tran up_low min away from=$&tload1 to=$&t2
meas tran up_high max away from=$&tload1 to=$&t2
let t2 = tload2 + 2u
let away = v(ain3) - 0.6
meas tran down_low min away from=$&tload2 to=$&t2
meas tran down_high max away from=$&tload2 to=$&t2
foreach far up_low up_high down_low down_high
  if abs($far) gt abs(worst_step)
    let worst_step = $far
  end
end
let step_mv = worst_step * 1000
echo "settle_us = $&worst_settle"
echo "node_step_mv = $&step_mv"
.endc
.end
