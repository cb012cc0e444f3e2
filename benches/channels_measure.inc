* Control lines shared by the channels decks. Each deck selects four channels in turn, from channel first on, with
* its loads at tload0 to tload3.
save v(pad) v(xdut.xmux.en0) v(xdut.xmux.en1) v(xdut.xmux.en2) v(xdut.xmux.en3) v(xdut.xmux.en4)
+ v(xdut.xmux.en5) v(xdut.xmux.en6) v(xdut.xmux.en7) v(xdut.xmux.enb0) v(xdut.xmux.enb1) v(xdut.xmux.enb2)
+ v(xdut.xmux.enb3) v(xdut.xmux.enb4) v(xdut.xmux.enb5) v(xdut.xmux.enb6) v(xdut.xmux.enb7) v(xdut.xmux.enpark)
tran 1n $&tstop 0 5n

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
* The first load of a deck closes its channel after park, each later one after the channel before it.
let worst = 0
let gap = 1e6
let vch = vector(8)
let vch[0] = v0
let vch[1] = v1
let vch[2] = v2
let vch[3] = v3
let vch[4] = v4
let vch[5] = v5
let vch[6] = v6
let vch[7] = v7
let tl = vector(4)
let tl[0] = tload0
let tl[1] = tload1
let tl[2] = tload2
let tl[3] = tload3
let k = 0
dowhile k lt 4
  let n = first + k
  let tread = tl[k] + 3u
  let tfrom = tl[k] - 20n
  let tto = tl[k] + 1u
  meas tran vread find v(pad) at=$&tread
  let err = abs(vread - vch[n]) * 1000
  if err gt worst
    let worst = err
  end
  if k eq 0
    meas tran toff when cpark=0.5 fall=1 from=$&tfrom to=$&tto
  else
    let nold = n - 1
    meas tran toff when c$&nold=0.5 fall=1 from=$&tfrom to=$&tto
  end
  meas tran ton when c$&n=0.5 rise=1 from=$&tfrom to=$&tto
  let g = (ton - toff) * 1e9
  if g lt gap
    let gap = g
  end
  let k = k + 1
end
echo "worst_error_mv = $&worst"
echo "bbm_gap_ns = $&gap"
