Sopab channels: every channel selected in turn through the register
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/sopab_tap.inc
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice
.include benches/channels.stim

* lowest hv thresholds of the kit, ff at 125 C
.csparam vtn=0.44 vtp=0.44

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
* 0.3 to 1.6 V in equal steps, each behind 10 kohm
.param v0=0.3 v1=0.4857 v2=0.6714 v3=0.8571 v4=1.0429 v5=1.2286 v6=1.4143 v7=1.6
.csparam v0={v0} v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6} v7={v7}
vs0 s0 0 {v0}
vs1 s1 0 {v1}
vs2 s2 0 {v2}
vs3 s3 0 {v3}
vs4 s4 0 {v4}
vs5 s5 0 {v5}
vs6 s6 0 {v6}
vs7 s7 0 {v7}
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
save v(pad) v(xdut.xmux.en0) v(xdut.xmux.en1) v(xdut.xmux.en2) v(xdut.xmux.en3) v(xdut.xmux.en4)
+ v(xdut.xmux.en5) v(xdut.xmux.en6) v(xdut.xmux.en7) v(xdut.xmux.enb0) v(xdut.xmux.enb1) v(xdut.xmux.enb2)
+ v(xdut.xmux.enb3) v(xdut.xmux.enb4) v(xdut.xmux.enb5) v(xdut.xmux.enb6) v(xdut.xmux.enb7) v(xdut.xmux.enpark)
tran 1n 39u 0 5n

* CONDUCTION OF EACH SWITCH
* a switch conducts once either gate passes its channel voltage by the lowest threshold
let cpark = v(xdut.xmux.enpark) gt vtn
let c0 = (v(xdut.xmux.en0) gt v0 + vtn) or (v(xdut.xmux.enb0) lt v0 - vtp)
let c1 = (v(xdut.xmux.en1) gt v1 + vtn) or (v(xdut.xmux.enb1) lt v1 - vtp)
let c2 = (v(xdut.xmux.en2) gt v2 + vtn) or (v(xdut.xmux.enb2) lt v2 - vtp)
let c3 = (v(xdut.xmux.en3) gt v3 + vtn) or (v(xdut.xmux.enb3) lt v3 - vtp)
let c4 = (v(xdut.xmux.en4) gt v4 + vtn) or (v(xdut.xmux.enb4) lt v4 - vtp)
let c5 = (v(xdut.xmux.en5) gt v5 + vtn) or (v(xdut.xmux.enb5) lt v5 - vtp)
let c6 = (v(xdut.xmux.en6) gt v6 + vtn) or (v(xdut.xmux.enb6) lt v6 - vtp)
let c7 = (v(xdut.xmux.en7) gt v7 + vtn) or (v(xdut.xmux.enb7) lt v7 - vtp)

* READING AND GAP AT EACH LOAD
let worst = 0
let gap = 1e6
let k = 0
let vch = vector(8)
let vch[0] = v0
let vch[1] = v1
let vch[2] = v2
let vch[3] = v3
let vch[4] = v4
let vch[5] = v5
let vch[6] = v6
let vch[7] = v7
let tl = vector(8)
let tl[0] = tload0
let tl[1] = tload1
let tl[2] = tload2
let tl[3] = tload3
let tl[4] = tload4
let tl[5] = tload5
let tl[6] = tload6
let tl[7] = tload7
dowhile k lt 8
  let tread = tl[k] + 3u
  let tfrom = tl[k] - 20n
  let tto = tl[k] + 1u
  meas tran vread find v(pad) at=$&tread
  let err = abs(vread - vch[k]) * 1000
  if err gt worst
    let worst = err
  end
  if k eq 0
    meas tran toff when cpark=0.5 fall=1 from=$&tfrom to=$&tto
  else
    let kold = k - 1
    meas tran toff when c$&kold=0.5 fall=1 from=$&tfrom to=$&tto
  end
  meas tran ton when c$&k=0.5 rise=1 from=$&tfrom to=$&tto
  let g = (ton - toff) * 1e9
  if g lt gap
    let gap = g
  end
  let k = k + 1
end
echo "worst_error_mv = $&worst"
echo "bbm_gap_ns = $&gap"
.endc
.end
