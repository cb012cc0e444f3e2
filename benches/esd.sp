Sopab ESD: 2 kV human-body discharge of each polarity into the unpowered pad
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice

* CHIP'S RAIL CLAMP
* The kit's supply pad cell sg13g2_IOPadVdd, built from its own trigger cells and an NMOS of its clamp's total
* width (172 fingers of 4.4 by 0.6 um). The cell itself stalls ngspice's transient in the antenna diode on the
* clamp gate. vdda floats on this clamp with nothing else on the rail.
.global sub!
vsub sub! 0 0
xrcres vdda rescap sg13g2_RCClampResistor
xrcinv vdda 0 rescap ngate sg13g2_RCClampInverter
xclamp vdda ngate 0 0 sg13_hv_nmos w=756.8u l=0.6u ng=172 as=190p ad=190p ps=1000u pd=1000u

* UNPOWERED CHIP
* the logic supply is held at 0 by the chip's own decoupling
vddl vddl 0 0

* OBSERVED NODES
rs0 ain0 0 10k
rs1 ain1 0 10k
rs2 ain2 0 10k
rs3 ain3 0 10k
rs4 ain4 0 10k
rs5 ain5 0 10k
rs6 ain6 0 10k
rs7 ain7 0 10k

* REGISTER AND TESTER PINS
* the register's outputs and the pd pin sit at 0 with vddl
xb0 sel0 0 vddl 0 sg13g2_buf_1
xb1 sel1 0 vddl 0 sg13g2_buf_1
xb2 sel2 0 vddl 0 sg13g2_buf_1
xb3 sel3 0 vddl 0 sg13g2_buf_1
xb4 sel4 0 vddl 0 sg13g2_buf_1
xb5 sel5 0 vddl 0 sg13g2_buf_1
xb6 sel6 0 vddl 0 sg13g2_buf_1
xb7 sel7 0 vddl 0 sg13g2_buf_1
xbp park 0 vddl 0 sg13g2_buf_1
xbf frc 0 vddl 0 sg13g2_buf_1
xbh hold 0 vddl 0 sg13g2_buf_1
xbd pd 0 vddl 0 sg13g2_buf_1
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab

* HUMAN-BODY DISCHARGE
* A 100 pF capacitor charged to zap and switched onto the pad is the same as an uncharged one in series with
* a step of zap. The 2 ns edge is the fastest rise that the HBM waveform allows.
.param zap=2000
vzap charge 0 pwl(0 0 10n 0 12n {zap})
chbm charge body 100p
rhbm body pad 1.5k

.control
set num_threads=1
save v(pad) v(vdda) v(xdut.sense) v(xdut.drv)

* PEAKS OVER BOTH POLARITIES
* inn is the sense line, drv the output devices' common drain
let gate = 0
let drvhigh = 0
let drvlow = 0
let rail = 0
let polarity = 0
while polarity lt 2
  if polarity eq 1
    alterparam zap=-2000
    reset
  end
  tran 0.05n 400n 0 0.5n
  let peak = vecmax(abs(v(xdut.sense)))
  let gate = (peak gt gate) ? peak : gate
  let peak = vecmax(abs(v(xdut.drv) - v(vdda)))
  let drvhigh = (peak gt drvhigh) ? peak : drvhigh
  let peak = vecmax(abs(v(xdut.drv)))
  let drvlow = (peak gt drvlow) ? peak : drvlow
  let peak = vecmax(abs(v(vdda)))
  let rail = (peak gt rail) ? peak : rail
  let polarity = polarity + 1
end
echo "gate_v = $&gate"
echo "drv_vdda_v = $&drvhigh"
echo "drv_vssa_v = $&drvlow"
echo "rail_v = $&rail"
.endc
.end
