Sopab force isolation: 1 MHz on the pad in force mode, and a pad above vdda, seen at the unselected inputs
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

.include benches/force0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd por_l
+ vddl vdda 0 sopab

* PAD OVER VDDA
* A second macro on a 3.0 V vdda at every corner, forced on channel 0 from 1.6 V behind 10 kohm, the highest and
* weakest node of the range, so amux follows the pad most closely. Its pad is swept up to 3.6 V.
vddahigh vddahigh 0 3.0
rhigh0 s7 hiain0 10k
rhigh1 s1 hiain1 10k
rhigh2 s2 hiain2 10k
rhigh3 s3 hiain3 10k
rhigh4 s4 hiain4 10k
rhigh5 s5 hiain5 10k
rhigh6 s6 hiain6 10k
rhigh7 s7 hiain7 10k
vhighpad hipad 0 3.6
xhigh hiain0 hiain1 hiain2 hiain3 hiain4 hiain5 hiain6 hiain7 hipad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park
+ frc hold pd hipor_l vddl vddahigh 0 sopab
.nodeset v(xhigh.xmux.xls0.y)=3.0 v(xhigh.xmux.xls0.x)=0
.nodeset v(xhigh.xmux.xls1.y)=0 v(xhigh.xmux.xls1.x)=3.0 v(xhigh.xmux.xls2.y)=0 v(xhigh.xmux.xls2.x)=3.0
.nodeset v(xhigh.xmux.xls3.y)=0 v(xhigh.xmux.xls3.x)=3.0 v(xhigh.xmux.xls4.y)=0 v(xhigh.xmux.xls4.x)=3.0
.nodeset v(xhigh.xmux.xls5.y)=0 v(xhigh.xmux.xls5.x)=3.0 v(xhigh.xmux.xls6.y)=0 v(xhigh.xmux.xls6.x)=3.0
.nodeset v(xhigh.xmux.xls7.y)=0 v(xhigh.xmux.xls7.x)=3.0 v(xhigh.xmux.xlspark.y)=0 v(xhigh.xmux.xlspark.x)=3.0
.nodeset v(xhigh.xmux.xlsforce.y)=3.0 v(xhigh.xmux.xlsforce.x)=0
.nodeset v(xhigh.xpdls.xls.y)=0 v(xhigh.xpdls.xls.x)=3.0 v(xhigh.ok)=3.0 v(xhigh.okb)=0 v(xhigh.xvlok.det)=0
.nodeset v(xhigh.pd_h)=3.0 v(xhigh.pdb_h)=0
.nodeset v(xhigh.xpad.trigger)=3.0 v(xhigh.xpad.clampgate)=0

* TESTER
* 50 ohm source with a unit AC amplitude, so a swing reads as its ratio to the pad's 1 Vpp
vtester tester 0 0.95 ac 1
rtester tester pad 50

.control
set num_threads=1

* LARGEST SWING AT AN UNSELECTED INPUT
* An AC run at the bottom, middle and top of the 1 Vpp swing stands for the transient. The open switches stay
* off over the whole swing, so the coupling is their capacitance. A transient at reltol=1e-4 may err by 160 uV on
* a node at 1.6 V, more than the 30 uV swing it would measure.
let worst = -1000
foreach level 0.45 0.95 1.45
  alter vtester dc=$level
  ac lin 1 1meg 1meg
  foreach input 1 2 3 4 5 6 7
    let swing = db(v(ain$input))
    if swing gt worst
      let worst = swing
    end
  end
end
echo "isolation_db = $&worst"

* CURRENT INTO AN UNSELECTED INPUT
* largest over the seven unselected inputs at each pad level, and the pad level where it first reaches 100 nA
dc vhighpad 0 3.6 0.005
let highest = abs(v(hiain1) - v(s1))
foreach input 2 3 4 5 6 7
  let current = abs(v(hiain$input) - v(s$input))
  let highest = (highest + current + abs(highest - current)) / 2
end
let highest = highest / 10k
meas dc pad_limit when highest=100n rise=1
let top = highest[length(highest) - 1] * 1e9
echo "iso_current_na = $&top"
echo "pad_limit_v = $&pad_limit"
.endc
.end
