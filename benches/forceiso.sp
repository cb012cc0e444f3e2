Sopab force isolation: 1 MHz on the pad in force mode seen at the unselected inputs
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
.endc
.end
