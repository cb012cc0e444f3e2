Sopab settle: channel changes of 1 V through the register, timed from the load edge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/sopab_tap.inc
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice
.include benches/settle.stim

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
* ch1 0.3 V, ch2 1.3 V, ch3 0.6 V, ch4 1.6 V, the rest mid-range, each behind 10 kohm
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

* TESTER
vpd pd_driver 0 pwl(0 {vddl} 200n {vddl} 202n 0)
rpd pd_driver pd 50
xtap tck tdi tld pd por_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl 0
+ sopab_tap_cosim
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
* the tester's load, 5 to 50 pF
.param cload=20p
cload pad 0 {cload}
rload pad 0 1meg

.control
set num_threads=1
save v(pad)
tran 1n 30u 0 5n
wrdata settle.dat v(pad)

* LAST EXIT FROM THE 1 MV BAND
* Loads 1, 2, 4 and 5 are the changes of 1 V, and the final value is read 3.1 to 3.3 us after the load edge. The
* shortest load pulse of 40 ns closes the channel 460 ns sooner on the same change, so it settles sooner by as
* much; the model bench's transistor runs print those changes at every load and corner.
let worst = 0
foreach k 1 2 4 5
  let tl = tload$k
  let tf0 = tl + 3.1u
  let tf1 = tl + 3.3u
  meas tran vfinal avg v(pad) from=$&tf0 to=$&tf1
  let band = abs(v(pad) - vfinal)
  meas tran texit when band=1m cross=last from=$&tl to=$&tf1
  let ts = (texit - tl) * 1e6
  if ts gt worst
    let worst = ts
  end
end
echo "settle_us = $&worst"
.endc
.end
