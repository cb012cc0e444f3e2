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
.csparam ratio0=1.0743 ratio1=1.3617 ratio2=1.7321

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

* PARK FORCED
* the tester's park reading, the same current into its own pad
ipkpad 0 pkpad 10u
vpklow pklow 0 0
vpkhigh pkhigh 0 {vddl}
xpb0 pksel0 pklow vddl 0 sg13g2_buf_1
xpb1 pksel1 pklow vddl 0 sg13g2_buf_1
xpb2 pksel2 pklow vddl 0 sg13g2_buf_1
xpb3 pksel3 pklow vddl 0 sg13g2_buf_1
xpb4 pksel4 pklow vddl 0 sg13g2_buf_1
xpb5 pksel5 pklow vddl 0 sg13g2_buf_1
xpb6 pksel6 pklow vddl 0 sg13g2_buf_1
xpb7 pksel7 pklow vddl 0 sg13g2_buf_1
xpbp pkpark pkhigh vddl 0 sg13g2_buf_1
xpbf pkfrc pkhigh vddl 0 sg13g2_buf_1
xpbh pkhold pkhigh vddl 0 sg13g2_buf_1
rpkpd pkpd pklow 50
xpk s3 s1 s2 s3 s4 s5 s6 s7 pkpad pksel0 pksel1 pksel2 pksel3 pksel4 pksel5 pksel6 pksel7 pkpark pkfrc pkhold pkpd
+ pkpor_l vddl vdda 0 sopab
.nodeset v(xpk.xmux.xls0.y)=0 v(xpk.xmux.xls0.x)={vdd} v(xpk.xmux.xlspark.y)={vdd} v(xpk.xmux.xlspark.x)=0
.nodeset v(xpk.xmux.xls1.y)=0 v(xpk.xmux.xls1.x)={vdd} v(xpk.xmux.xls2.y)=0 v(xpk.xmux.xls2.x)={vdd}
.nodeset v(xpk.xmux.xls3.y)=0 v(xpk.xmux.xls3.x)={vdd} v(xpk.xmux.xls4.y)=0 v(xpk.xmux.xls4.x)={vdd}
.nodeset v(xpk.xmux.xls5.y)=0 v(xpk.xmux.xls5.x)={vdd} v(xpk.xmux.xls6.y)=0 v(xpk.xmux.xls6.x)={vdd}
.nodeset v(xpk.xmux.xls7.y)=0 v(xpk.xmux.xls7.x)={vdd} v(xpk.xmux.xlsforce.y)={vdd} v(xpk.xmux.xlsforce.x)=0
.nodeset v(xpk.xpdls.xls.y)=0 v(xpk.xpdls.xls.x)={vdd} v(xpk.ok)={vdd} v(xpk.okb)=0 v(xpk.xvlok.det)=0
.nodeset v(xpk.pd_h)={vdd} v(xpk.pdb_h)=0 v(xpk.xpad.trigger)={vdd} v(xpk.xpad.clampgate)=0

* NODE FIGHTING THE TESTER
* 1.2 V behind 10 kohm on channel 0, the pad held at 0.6 V
vndpad ndpad 0 0.6
vnode node 0 1.2
rnode node ndain0 10k
xnd ndain0 s1 s2 s3 s4 s5 s6 s7 ndpad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold ndpd
+ ndpor_l vddl vdda 0 sopab
rndpd ndpd low 50
.nodeset v(xnd.xmux.xls0.y)={vdd} v(xnd.xmux.xls0.x)=0 v(xnd.xmux.xlspark.y)=0 v(xnd.xmux.xlspark.x)={vdd}
.nodeset v(xnd.xmux.xls1.y)=0 v(xnd.xmux.xls1.x)={vdd} v(xnd.xmux.xls2.y)=0 v(xnd.xmux.xls2.x)={vdd}
.nodeset v(xnd.xmux.xls3.y)=0 v(xnd.xmux.xls3.x)={vdd} v(xnd.xmux.xls4.y)=0 v(xnd.xmux.xls4.x)={vdd}
.nodeset v(xnd.xmux.xls5.y)=0 v(xnd.xmux.xls5.x)={vdd} v(xnd.xmux.xls6.y)=0 v(xnd.xmux.xls6.x)={vdd}
.nodeset v(xnd.xmux.xls7.y)=0 v(xnd.xmux.xls7.x)={vdd} v(xnd.xmux.xlsforce.y)={vdd} v(xnd.xmux.xlsforce.x)=0
.nodeset v(xnd.xpdls.xls.y)=0 v(xnd.xpdls.xls.x)={vdd} v(xnd.ok)={vdd} v(xnd.okb)=0 v(xnd.xvlok.det)=0
.nodeset v(xnd.pd_h)={vdd} v(xnd.pdb_h)=0 v(xnd.xpad.trigger)={vdd} v(xnd.xpad.clampgate)=0

.control
set num_threads=1

* CHANNEL PATH
* 10 uA each way at every level from 0.3 to 1.6 V in 50 mV steps; the inner sweep is the level
dc vs0 0.3 1.6 0.05 ipad -10u 10u 20u
let r = abs(v(pad) - v(ain0)) / 10u
let path = vecmax(r)
echo "path_ohm = $&path"
let vpad = v(pad)
let mean = (vpad[27,53] - vpad[0,26]) / 20u

* PARK READING AND CALIBRATION
* signed error of the channel path predicted from the park reading, largest of 0.3, 0.95 and 1.6 V
op
let mean = dc1.mean
let park = v(pkpad) / 10u
let level = vector(3)
let level[0] = mean[0]
let level[1] = mean[13]
let level[2] = mean[26]
let ratio = vector(3)
let ratio[0] = ratio0
let ratio[1] = ratio1
let ratio[2] = ratio2
let error = (park * ratio - level) / level * 100
let worst = error[0]
let k = 1
dowhile k lt 3
  if abs(error[k]) gt abs(worst)
    let worst = error[k]
  end
  let k = k + 1
end
echo "park_ohm = $&park"
let shown0 = level[0] / park
let shown1 = level[1] / park
let shown2 = level[2] / park
echo "ratio at 0.3, 0.95 and 1.6 V: $&shown0 $&shown1 $&shown2"
echo "calibration_pct = $&worst"

* NODE AGAINST THE DIVIDER
* The path is read at the midpoint of the pad and the expected node voltage, found by a few passes.
let node = v(ndain0)
let expect = 0.6
let pass = 0
dowhile pass lt 4
  let middle = (0.6 + expect) / 2
  let index = floor((middle - 0.3) / 0.05)
  let frac = (middle - 0.3) / 0.05 - index
  let rmid = mean[index] + frac * (mean[index + 1] - mean[index])
  let expect = 0.6 + 0.6 * rmid / (rmid + 10k)
  let pass = pass + 1
end
let error_mv = (node - expect) * 1000
echo "node_v = $&node"
echo "node_error_mv = $&error_mv"
.endc
.end
