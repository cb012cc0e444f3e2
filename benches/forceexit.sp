Sopab force exit: leaving force mode for a channel 1 V away, and the switches conducting on the way
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/sopab_tap.inc
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice
.include benches/forceexit.stim

* lowest hv thresholds of the kit, ff at 125 C
.csparam vtn=0.44 vtp=0.44

* SEQUENCE
* Load edges near 10.5, 14.5 and 20.5 us: channel 2 observed, channel 2 forced, channel 6 observed. The tester
* sets its source to the observed 0.6 V and connects at 12.5 us, ahead of the force load, so the pad holds while
* the buffer powers down. It releases the pad at 19 us, before the exit load.

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
vs0 s0 0 0.3
vs1 s1 0 0.5
vs2 s2 0 0.6
vs3 s3 0 0.95
vs4 s4 0 1.1
vs5 s5 0 1.3
vs6 s6 0 1.6
vs7 s7 0 1.45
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

* the tester's source and its relay, 50 ohm when closed
vforce source 0 0.6
vrelay relay 0 pwl(0 0 12.5u 0 12.51u 1 19u 1 19.01u 0)
srelay source pad relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=50 roff=1e12

.control
set num_threads=1
save v(pad) v(ain0) v(ain1) v(ain2) v(ain3) v(ain4) v(ain5) v(ain6) v(ain7) v(xdut.amux) v(xdut.drv)
+ v(xdut.xmux.en0) v(xdut.xmux.en1) v(xdut.xmux.en2) v(xdut.xmux.en3) v(xdut.xmux.en4) v(xdut.xmux.en5)
+ v(xdut.xmux.en6) v(xdut.xmux.en7) v(xdut.xmux.enb0) v(xdut.xmux.enb1) v(xdut.xmux.enb2) v(xdut.xmux.enb3)
+ v(xdut.xmux.enb4) v(xdut.xmux.enb5) v(xdut.xmux.enb6) v(xdut.xmux.enb7) v(xdut.xmux.enpark)
+ v(xdut.xmux.enparkb) v(xdut.xmux.enforce) v(xdut.xmux.xforce.gp)
tran 1n 32u 0 5n

* EXIT TO WITHIN 1 MV
* final value from the last 2 us, over 9 us after the exit load
let tl = tload2
meas tran vfinal avg v(pad) from=30u to=32u
let band = abs(v(pad) - vfinal)
meas tran texit when band=1m cross=last from=$&tl to=32u
let exit_us = (texit - tl) * 1e6
echo "exit_us = $&exit_us"

* CONDUCTION OF EACH SWITCH
* A switch conducts once either gate passes the lower or higher of its terminals by the lowest threshold.
let amux = v(xdut.amux)
let drv = v(xdut.drv)
let low = (amux + drv - abs(amux - drv)) / 2
let high = (amux + drv + abs(amux - drv)) / 2
let cforce = (v(xdut.xmux.enforce) gt low + vtn) or (v(xdut.xmux.xforce.gp) lt high - vtp)
let cpark = (v(xdut.xmux.enpark) gt vtn) or (v(xdut.xmux.enparkb) lt amux - vtp)
let c0 = (v(xdut.xmux.en0) gt v(ain0) + vtn) or (v(xdut.xmux.enb0) lt v(ain0) - vtp)
let c1 = (v(xdut.xmux.en1) gt v(ain1) + vtn) or (v(xdut.xmux.enb1) lt v(ain1) - vtp)
let c2 = (v(xdut.xmux.en2) gt v(ain2) + vtn) or (v(xdut.xmux.enb2) lt v(ain2) - vtp)
let c3 = (v(xdut.xmux.en3) gt v(ain3) + vtn) or (v(xdut.xmux.enb3) lt v(ain3) - vtp)
let c4 = (v(xdut.xmux.en4) gt v(ain4) + vtn) or (v(xdut.xmux.enb4) lt v(ain4) - vtp)
let c5 = (v(xdut.xmux.en5) gt v(ain5) + vtn) or (v(xdut.xmux.enb5) lt v(ain5) - vtp)
let c6 = (v(xdut.xmux.en6) gt v(ain6) + vtn) or (v(xdut.xmux.enb6) lt v(ain6) - vtp)
let c7 = (v(xdut.xmux.en7) gt v(ain7) + vtn) or (v(xdut.xmux.enb7) lt v(ain7) - vtp)

* MOST CONDUCTING AT ONCE
* from the load that forces channel 2 to the end; park with the force switch counts once more, since park is
* never forced here
let closed = cpark + c0 + c1 + c2 + c3 + c4 + c5 + c6 + c7 + cpark * cforce
let window = time ge tload1 - 1u
let most = vecmax(closed * window)
echo "most_closed = $&most"

* CHARGE INTO THE NODE ON ENTRY
* Charge through channel 2's 10 kohm source within 2 us of the load that forces it. The buffer powers down during
* the load pulse with the channel open, and the channel recloses together with the force switch.
let tfrom = tload1
let tto = tload1 + 2u
let into = (v(ain2) - 0.6) / 10k
meas tran charge integ into from=$&tfrom to=$&tto
let entry_pc = abs(charge) * 1e12
echo "entry_pc = $&entry_pc"

* FORCE SWITCH CLOSED WHILE FORCED
let tfrom = tload1 + 1u
let tto = tload2 - 1u
let forced = (time ge tfrom) * (time le tto)
let forced_min = vecmin(cforce + 1 - forced)
let node = 0
meas tran node find v(ain2) at=18u
echo "force_closed = $&forced_min"
echo "node_v = $&node"
.endc
.end
