Sopab force exit: two force cycles on one node, entering at the pad reading plus and minus the offset limit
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
* Load edges near 10.5, 13.5, 17.5, 27.5, 31.5 and 35.5 us: channel 2 observed, forced, left with a word for
* channel 6, observed again 10 us after that exit, forced, left with a word for channel 2. Each time the tester
* reads the pad, sets its source to the reading plus 15 mV (first entry) or minus 15 mV (second entry), connects
* ahead of the force load and releases the pad 1.5 us before the exit load.
.param tconnect1=12.5u trelease1=16u tconnect2=30.5u trelease2=34u
.csparam tconnect1={tconnect1} trelease1={trelease1} tconnect2={tconnect2} trelease2={trelease2}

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

* FORCED NODE
* 10 pF of its own, and an ammeter for the charge that crosses between the mux and the node
.param cnode=10p
.csparam cnode={cnode}
cnode2 ain2 0 {cnode}
vcross2 ain2 pin2 0

* TESTER
vpd pd_driver 0 pwl(0 {vddl} 200n {vddl} 202n 0)
rpd pd_driver pd 50
xtap tck tdi tld pd por_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold vddl 0
+ sopab_tap_cosim
xdut ain0 ain1 pin2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 20p
rload pad 0 1meg

* the tester's reading, held 50 ns before it connects
etrack track 0 pad 0 1
strack track held sample 0 tester_sample
.model tester_sample sw vt=0.5 vh=0.1 ron=10 roff=1e12
chold held 0 100p
vsample sample 0 pwl(0 1 {tconnect1-50n} 1 {tconnect1-40n} 0 {trelease1} 0 {trelease1+10n} 1 {tconnect2-50n} 1
+ {tconnect2-40n} 0)

* the tester's source, the reading plus the entry's offset, and its relay, 50 ohm when closed
elevel level 0 held 0 1
voffset source level pwl(0 15m {trelease1} 15m {trelease1+10n} -15m)
vrelay relay 0 pwl(0 0 {tconnect1} 0 {tconnect1+10n} 1 {trelease1} 1 {trelease1+10n} 0 {tconnect2} 0
+ {tconnect2+10n} 1 {trelease2} 1 {trelease2+10n} 0)
srelay source pad relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=50 roff=1e12

.control
set num_threads=1
save v(pad) v(ain0) v(ain1) v(ain2) v(ain3) v(ain4) v(ain5) v(ain6) v(ain7) v(pin2) i(vcross2) v(held)
+ v(xdut.amux) v(xdut.drv)
+ v(xdut.xmux.en0) v(xdut.xmux.en1) v(xdut.xmux.en2) v(xdut.xmux.en3) v(xdut.xmux.en4) v(xdut.xmux.en5)
+ v(xdut.xmux.en6) v(xdut.xmux.en7) v(xdut.xmux.enb0) v(xdut.xmux.enb1) v(xdut.xmux.enb2) v(xdut.xmux.enb3)
+ v(xdut.xmux.enb4) v(xdut.xmux.enb5) v(xdut.xmux.enb6) v(xdut.xmux.enb7) v(xdut.xmux.enpark)
+ v(xdut.xmux.enparkb) v(xdut.xmux.enforce) v(xdut.xmux.xforce.gp)
tran 1n 45.6u 0 5n

* READINGS
* the pad as the tester holds it just before each connection
meas tran reading_plus find v(held) at=$&tconnect1
meas tran reading_minus find v(held) at=$&tconnect2
echo "reading_plus_v = $&reading_plus"
echo "reading_minus_v = $&reading_minus"

* ENTRY
* The static step runs from the node's value before the force load to its final forced value, the mean over the
* last 1 us before the release. Whatever the node does outside that span is the transient of the entry, counted
* as charge on the node's 10 pF. The buffer's power-down pulls amux to about -0.4 V while the channel is open, and
* the node gives up about 0.06 pC to amux when the channel recloses. That dip runs against an upward step, so the
* entry above the reading is the worst.
let node = v(ain2)
let tfrom = tload1 - 10n
let tto = trelease1 - 10n
let tmean = tto - 1u
meas tran before_plus find v(ain2) at=$&tfrom
meas tran forced_plus avg v(ain2) from=$&tmean to=$&tto
let low = (before_plus + forced_plus - abs(before_plus - forced_plus)) / 2
let high = (before_plus + forced_plus + abs(before_plus - forced_plus)) / 2
let outside = (node - high + abs(node - high)) / 2 + (low - node + abs(low - node)) / 2
let entry_plus = vecmax(outside * (time ge tfrom) * (time le tto)) * cnode * 1e12
let step_plus = (forced_plus - 0.6) * 1000

let tfrom = tload4 - 10n
let tto = trelease2 - 10n
let tmean = tto - 1u
meas tran before_minus find v(ain2) at=$&tfrom
meas tran forced_minus avg v(ain2) from=$&tmean to=$&tto
let low = (before_minus + forced_minus - abs(before_minus - forced_minus)) / 2
let high = (before_minus + forced_minus + abs(before_minus - forced_minus)) / 2
let outside = (node - high + abs(node - high)) / 2 + (low - node + abs(low - node)) / 2
let entry_minus = vecmax(outside * (time ge tfrom) * (time le tto)) * cnode * 1e12
let step_minus = (forced_minus - 0.6) * 1000

let entry_worst = (entry_plus + entry_minus + abs(entry_plus - entry_minus)) / 2
echo "entry_step_plus_mv = $&step_plus"
echo "entry_step_minus_mv = $&step_minus"
echo "entry_plus_pc = $&entry_plus"
echo "entry_minus_pc = $&entry_minus"
echo "entry_pc = $&entry_worst"

* EXIT TO WITHIN 1 MV
* Both exits park the input. The final value is the pad's mean over the last 1.5 us before the next load or the end.
let tfrom = tload3 - 1.55u
let tto = tload3 - 50n
meas tran final_other avg v(pad) from=$&tfrom to=$&tto
let band = abs(v(pad) - final_other)
meas tran settled_other when band=1m cross=last from=$&tload2 to=$&tto
let exit_other = (settled_other - tload2) * 1e6

let tto = tload5 + 10u
let tfrom = tto - 1.5u
meas tran final_same avg v(pad) from=$&tfrom to=$&tto
let band = abs(v(pad) - final_same)
meas tran settled_same when band=1m cross=last from=$&tload5 to=$&tto
let exit_same = (settled_same - tload5) * 1e6

let exit_worst = (exit_other + exit_same + abs(exit_other - exit_same)) / 2
echo "exit_other_us = $&exit_other"
echo "exit_same_us = $&exit_same"
echo "exit_us = $&exit_worst"

* CHARGE INTO THE NODE ON EXIT
* From the exit load to 5 us after it. The integral of the current into the node's 10 kohm source also holds the
* charge by which the node's 10 pF returns from the tester's 1 Mohm pull through the path after the release (about
* 6 mV, -0.06 pC). That return is no kick: it comes from the node's own source and grows with the node's
* capacitance and the tester's load. In the integral it also runs against a kick that raises the node, as a waking
* input pair's does, so it would hide part of one. The row holds the charge that crosses from the mux into the node,
* the reverse of the current in vcross2.
let into = (v(ain2) - 0.6) / 10k
let crossing = -i(vcross2)
let tto = tload2 + 5u
meas tran integral_other integ into from=$&tload2 to=$&tto
meas tran crossed_other integ crossing from=$&tload2 to=$&tto
let tto = tload5 + 5u
meas tran integral_same integ into from=$&tload5 to=$&tto
meas tran crossed_same integ crossing from=$&tload5 to=$&tto
let integral_other = integral_other * 1e12
let integral_same = integral_same * 1e12
let crossed_other = abs(crossed_other) * 1e12
let crossed_same = abs(crossed_same) * 1e12
echo "exit_integral_other_pc = $&integral_other"
echo "exit_integral_pc = $&integral_same"
echo "exit_charge_other_pc = $&crossed_other"
echo "exit_charge_pc = $&crossed_same"

* RELOAD AFTER THE FIRST EXIT
* channel 2 observed again, final value from the last 1 us before the tester connects
let tto = tconnect2 - 60n
let tfrom = tto - 1u
meas tran final_reload avg v(pad) from=$&tfrom to=$&tto
let band = abs(v(pad) - final_reload)
meas tran settled_reload when band=1m cross=last from=$&tload3 to=$&tto
let reload = (settled_reload - tload3) * 1e6
echo "reload_us = $&reload"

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
let c2 = (v(xdut.xmux.en2) gt v(pin2) + vtn) or (v(xdut.xmux.enb2) lt v(pin2) - vtp)
let c3 = (v(xdut.xmux.en3) gt v(ain3) + vtn) or (v(xdut.xmux.enb3) lt v(ain3) - vtp)
let c4 = (v(xdut.xmux.en4) gt v(ain4) + vtn) or (v(xdut.xmux.enb4) lt v(ain4) - vtp)
let c5 = (v(xdut.xmux.en5) gt v(ain5) + vtn) or (v(xdut.xmux.enb5) lt v(ain5) - vtp)
let c6 = (v(xdut.xmux.en6) gt v(ain6) + vtn) or (v(xdut.xmux.enb6) lt v(ain6) - vtp)
let c7 = (v(xdut.xmux.en7) gt v(ain7) + vtn) or (v(xdut.xmux.enb7) lt v(ain7) - vtp)

* MOST CONDUCTING AT ONCE
* from 1 us before the first force load to the end; park with the force switch counts once more, since park is
* never forced here
let closed = cpark + c0 + c1 + c2 + c3 + c4 + c5 + c6 + c7 + cpark * cforce
let window = time ge tload1 - 1u
let most = vecmax(closed * window)
echo "most_closed = $&most"

* FORCE SWITCH CLOSED WHILE FORCED
let forced = (time ge tload1 + 1u) * (time le tload2 - 1u) + (time ge tload4 + 1u) * (time le tload5 - 1u)
let forced_min = vecmin(cforce + 1 - forced)
echo "force_closed = $&forced_min"
.endc
.end
