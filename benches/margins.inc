* One loop under test a leg, broken at the sense input by Tian's method, and the margin of every leg named in
* $legs over all its 0 dB crossings, left in the vector lowest (1000 where a leg has none), and its gain at
* 1 Hz in dcgain. A deck sets $legs in a control section ahead of this file.

* ONE LOOP UNDER TEST
* vt and it form the probe. inj = 0 injects a voltage, inj = 1 a current. The DC path stays closed.
.param inj=0
.subckt leg src pad pd_h pdb_h vdda vssa
rsrc src inp 10k
camux inp vssa 150f                ; estimated amux wire and switch capacitance
xcore inp inn drv pd_h pdb_h vdda vssa sopab_core
xpad drv sense pad vdda vssa sopab_pad
vt inn probe dc 0 ac {1-inj}
vam probe sense dc 0
it vssa probe dc 0 ac {inj}
.ends leg

.control
* VOLTAGE INJECTION
* Tv = -v(sense)/v(inn)
ac dec 50 1 2g
foreach leg $legs
  let tv_$leg = -v(x{$leg}.sense)/v(x{$leg}.inn)
end

* CURRENT INJECTION
* Ti = i(into sense)/i(into inn)
alterparam inj=1
reset
ac dec 50 1 2g

* CROSSINGS
* lowest margin of each leg over all its 0 dB crossings, 1000 where it has none
let lowest = vector($#legs)*0 + 1000
let dcgain = vector($#legs)*0
let index = 0
foreach leg $legs
  let tv = ac1.tv_$leg
  let ti = -i(v.x{$leg}.vam)/i(v.x{$leg}.vt)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let worst = 1000
  let gain = mag(loop)
  let phase = cph(loop)*180/pi
  let last = length(gain) - 1
  let g0 = gain[0,last-1]
  let g1 = gain[1,last]
  let p0 = phase[0,last-1]
  let p1 = phase[1,last]
  let step = g0 - g1
  let hit = ((g0 - 1)*(g1 - 1) le 0)*(abs(step) gt 0)
  let w = (g0 - 1)/(step + (step eq 0))
  let margin = 180 + p0 + w*(p1 - p0)
  let worst = vecmin(hit*margin + (1 - hit)*1000)
  let lowest[index] = worst
  wrdata loop_{$leg}.dat gain phase
  let dcgain[index] = db(gain[0])
  let index = index + 1
end
.endc
