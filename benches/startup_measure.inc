* Control lines shared by the startup decks. Each deck gives windows and, for each window k, tstartk (supply
* ramp or pd pulse begins), teventk (the last supply reaches its level, or pd falls) and tendk.
save i(vdda) i(vrb) v(pad) v(ain0) v(ain1) v(ain2) v(ain3) v(ain4) v(ain5) v(ain6) v(ain7) v(xdut.xmux.enpark)
+ v(xdut.xmux.en0) v(xdut.xmux.en1) v(xdut.xmux.en2) v(xdut.xmux.en3) v(xdut.xmux.en4) v(xdut.xmux.en5)
+ v(xdut.xmux.en6) v(xdut.xmux.en7) v(xdut.xmux.enb0) v(xdut.xmux.enb1) v(xdut.xmux.enb2) v(xdut.xmux.enb3)
+ v(xdut.xmux.enb4) v(xdut.xmux.enb5) v(xdut.xmux.enb6) v(xdut.xmux.enb7)
* Steps of 100 ns at most stopped the run at tt with 'timestep too small' at the pad's ESD diode, at the instant
* the vddl monitor trips; 50 ns runs through.
tran 1n $&tstop 0 50n

* BIAS CURRENT WITHIN 5 %
* the last exit from the band, counted from the end of the supply ramp or from the pd release
let longest = 0
let wake = 0
let k = 0
dowhile k lt windows
  let tfrom = tstart$&k
  let tto = tend$&k
  let tev = tevent$&k
  let tfinal = tto - 2u
  meas tran ifinal avg i(vdda) from=$&tfinal to=$&tto
  let band = abs(i(vdda) - ifinal) / (abs(ifinal) + 1e-12)

  * A bias that never starts may never leave the band, and a failed measure would void the run.
  let inside = (time ge tfrom) * (time le tto)
  let outside = vecmax(inside * band)
  if outside gt 0.05
    meas tran texit when band=0.05 cross=last from=$&tfrom to=$&tto
    let t = (texit - tev) * 1e6
    if t gt longest
      let longest = t
    end
  end

  * bias current 10 us after the event, against an absolute window
  let tb0 = tev + 9u
  let tb1 = tev + 10u
  meas tran ibias avg i(vrb) from=$&tb0 to=$&tb1
  let bias = ibias * 1e6
  echo "bias_ua = $&bias"

  * highest pad voltage from the ramp or release to the end of the window
  meas tran vpeak max v(pad) from=$&tfrom to=$&tto
  if vpeak gt wake
    let wake = vpeak
  end
  let k = k + 1
end
let wakemv = wake * 1000

* SWITCHES CONDUCTING
let cpark = v(xdut.xmux.enpark) gt vtn
let c0 = (v(xdut.xmux.en0) gt v(ain0) + vtn) or (v(xdut.xmux.enb0) lt v(ain0) - vtp)
let c1 = (v(xdut.xmux.en1) gt v(ain1) + vtn) or (v(xdut.xmux.enb1) lt v(ain1) - vtp)
let c2 = (v(xdut.xmux.en2) gt v(ain2) + vtn) or (v(xdut.xmux.enb2) lt v(ain2) - vtp)
let c3 = (v(xdut.xmux.en3) gt v(ain3) + vtn) or (v(xdut.xmux.enb3) lt v(ain3) - vtp)
let c4 = (v(xdut.xmux.en4) gt v(ain4) + vtn) or (v(xdut.xmux.enb4) lt v(ain4) - vtp)
let c5 = (v(xdut.xmux.en5) gt v(ain5) + vtn) or (v(xdut.xmux.enb5) lt v(ain5) - vtp)
let c6 = (v(xdut.xmux.en6) gt v(ain6) + vtn) or (v(xdut.xmux.enb6) lt v(ain6) - vtp)
let c7 = (v(xdut.xmux.en7) gt v(ain7) + vtn) or (v(xdut.xmux.enb7) lt v(ain7) - vtp)
let closed = cpark + c0 + c1 + c2 + c3 + c4 + c5 + c6 + c7
let most = vecmax(closed)

* THE REGISTER'S LOAD
* The loaded channel must close, so the deck's load reaches the switches. A measure that fails voids the run.
meas tran tclose when c$&channel=0.5 rise=1
let closing = tclose

echo "startup_us = $&longest"
echo "wake_pad_mv = $&wakemv"
echo "most_closed = $&most"
