Sopab buffer loop gain at every load, broken at the sense input
.include circuits/sopab_core.spice

* LEG WITH THE OPEN FORCE SWITCH
* the margin search's leg, with the force switch open from drv to the buffer input as in observe mode
.subckt forceleg src pad pd_h pdb_h vdda vssa
rsrc src inp 10k
camux inp vssa 150f                ; estimated amux wire and channel switch capacitance
xcore inp inn drv pd_h pdb_h vdda vssa sopab_core
xpad drv sense pad vdda vssa sopab_pad
* enable held low, as its shifter holds it in observe mode
xforce drv inp vssa vdda vssa sopab_force
vt inn probe dc 0 ac {1-inj}
vam probe sense dc 0
it vssa probe dc 0 ac {inj}
.ends forceleg

* SUPPLIES AND INPUTS
vdda vdda 0 {vdd}
vpd pd_h 0 0
vpdb pdb_h 0 {vdd}
vlow low 0 0.3
vhigh high 0 1.6

* LOADS AT THE PAD
xlo5 low plo5 pd_h pdb_h vdda 0 forceleg
xhi5 high phi5 pd_h pdb_h vdda 0 forceleg
clo5 plo5 0 5p
chi5 phi5 0 5p
rlo5 plo5 0 1meg
rhi5 phi5 0 1meg

xlo10 low plo10 pd_h pdb_h vdda 0 forceleg
xhi10 high phi10 pd_h pdb_h vdda 0 forceleg
clo10 plo10 0 10p
chi10 phi10 0 10p
rlo10 plo10 0 1meg
rhi10 phi10 0 1meg

xlo20 low plo20 pd_h pdb_h vdda 0 forceleg
xhi20 high phi20 pd_h pdb_h vdda 0 forceleg
clo20 plo20 0 20p
chi20 phi20 0 20p
rlo20 plo20 0 1meg
rhi20 phi20 0 1meg

xlo50 low plo50 pd_h pdb_h vdda 0 forceleg
xhi50 high phi50 pd_h pdb_h vdda 0 forceleg
clo50 plo50 0 50p
chi50 phi50 0 50p
rlo50 plo50 0 1meg
rhi50 phi50 0 1meg

* 50 ohm cable of 20 pF with the tester's 30 pF at its far end
xlocab low plocab pd_h pdb_h vdda 0 forceleg
xhicab high phicab pd_h pdb_h vdda 0 forceleg
tlocab plocab 0 elocab 0 z0=50 td=1n
thicab phicab 0 ehicab 0 z0=50 td=1n
clocab elocab 0 30p
chicab ehicab 0 30p
rlocab elocab 0 1meg
rhicab ehicab 0 1meg

.control
set num_threads=1
set legs = ( lo5 hi5 lo10 hi10 lo20 hi20 lo50 hi50 locab hicab )
.endc
.include benches/margins.inc

.control
* FIGURES
* a load without a crossing leaves its figure unprinted
let pair = lowest[0,1]
if vecmax(pair) lt 1000
  let pm_5p = vecmin(pair)
  echo "pm_5p_deg = $&pm_5p"
end
let pair = lowest[6,7]
if vecmax(pair) lt 1000
  let pm_50p = vecmin(pair)
  echo "pm_50p_deg = $&pm_50p"
end
if vecmax(lowest) lt 1000
  let pm_min = vecmin(lowest)
  echo "pm_min_deg = $&pm_min"
end
let dc_gain = vecmin(dcgain)
echo "dc_gain_db = $&dc_gain"
.endc
.end
