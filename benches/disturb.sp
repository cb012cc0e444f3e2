Sopab disturb: channel changes of 1 V up and down through the register with a disturbance on vdda
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/sopab_tap.inc
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice
.include benches/disturb.stim

* SUPPLIES
* 60 mVpp at the peaks: clock ripple of 20 mVpp at 16 MHz, its third harmonic at 20 mVpp, and an activity burst
* of 20 mVpp at 50 kHz
vdc vd0 0 {vdd}
vclk vd1 vd0 sin(0 10m 16meg)
vharm vd2 vd1 sin(0 10m 48meg 0 0 30)
vburst vdda vd2 sin(0 10m 50k)
vddl vddl 0 {vddl}

* OBSERVED NODES
* ch1 0.3 V and ch2 1.3 V, the rest mid-range, each behind 10 kohm
vs0 s0 0 0.95
vs1 s1 0 0.3
vs2 s2 0 1.3
vs3 s3 0 0.95
vs4 s4 0 0.95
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
save v(pad)
tran 0.5n 28.2u 0 1n

* LARGEST DISTANCE FROM THE FINAL VALUE, 2 TO 4 US AFTER THE LOAD EDGE
* The final value is the mean over 4.4 to 6.4 us, 32 periods of the clock ripple, which ends before the next
* word's first clock.
let worst = 0
foreach k 1 2
  let tl = tload$k
  let tf0 = tl + 4.4u
  let tf1 = tl + 6.4u
  meas tran vfinal avg v(pad) from=$&tf0 to=$&tf1
  let tw0 = tl + 2u
  let tw1 = tl + 4u
  let distance = abs(v(pad) - vfinal)
  meas tran far max distance from=$&tw0 to=$&tw1
  if far gt worst
    let worst = far
  end
end
let worstmv = worst * 1000
echo "disturb_mv = $&worstmv"
.endc
.end
