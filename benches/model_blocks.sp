Sopab model bench: input capacitance, supply gain, switches, sink and pad network
.include model.spice
.include circuits/sopab_mux.spice

* SUPPLIES
vdda vdda 0 {vdd} ac 0
vddl vddl 0 {vddl}
vlow low 0 0
vpd pd_h 0 0

* CHAIN
* channel 0 selected at mid-range into the core, the pad network and the tester load
vsrc src 0 0.95 ac 0
vmid mid 0 0.95
rsrc src ain 10k
roff1 mid off1 10k
roff2 mid off2 10k
roff3 mid off3 10k
roff4 mid off4 10k
roff5 mid off5 10k
roff6 mid off6 10k
roff7 mid off7 10k
xmux ain off1 off2 off3 off4 off5 off6 off7 amux drv vddl low low low low low low low low low low vddl vdda 0
+ sopab_mux
xcore amux sense drv pd_h vdda vdda 0 sopab_core
xpad drv sense pad vdda 0 sopab_pad
cload pad 0 {cref}
rload pad 0 1meg

* SWITCHES
* 10 mV across the selected channel at mid-range, across the park switch and across the force switch
vson son 0 0.95
vsonb sonb 0 0.96
xon son mid mid mid mid mid mid mid sonb mid vddl low low low low low low low low low low vddl vdda 0
+ sopab_mux
vpark parkb 0 0.01
xpark mid mid mid mid mid mid mid mid parkb mid low low low low low low low low vddl low low vddl vdda 0
+ sopab_mux
vfdrv fdrv 0 0.96
xforce fdrv mid vdda vdda 0 sopab_force

* SINK
* the loop driven low, input at 0.3 V and pad held at 1.3 V, so the output PMOS is off and the sink carries
* the whole current from the pad
vlo lo 0 0.3
vhold padh 0 1.3
xsink lo senseh drvh pd_h vdda vdda 0 sopab_core
xsinkpad drvh senseh padh vdda 0 sopab_pad

* PAD NETWORK
* 10 mV across Rs, and the small-signal current into the pad with drv held
vpad pad2 0 0.95 ac 0
vdrv drv2 0 0.96
xpad2 drv2 sense2 pad2 vdda 0 sopab_pad

* LATCHES
* each shifter starts in the state that its input sets
.nodeset v(xmux.xls0.y)={vdd} v(xmux.xls0.x)=0 v(xon.xls0.y)={vdd} v(xon.xls0.x)=0
.nodeset v(xpark.xls0.y)=0 v(xpark.xls0.x)={vdd} v(xpark.xlspark.y)={vdd} v(xpark.xlspark.x)=0
.nodeset v(xmux.xlspark.y)=0 v(xmux.xlspark.x)={vdd} v(xon.xlspark.y)=0 v(xon.xlspark.x)={vdd}
.nodeset v(xmux.xls1.y)=0 v(xmux.xls1.x)={vdd} v(xon.xls1.y)=0 v(xon.xls1.x)={vdd} v(xpark.xls1.y)=0 v(xpark.xls1.x)={vdd}
.nodeset v(xmux.xls2.y)=0 v(xmux.xls2.x)={vdd} v(xon.xls2.y)=0 v(xon.xls2.x)={vdd} v(xpark.xls2.y)=0 v(xpark.xls2.x)={vdd}
.nodeset v(xmux.xls3.y)=0 v(xmux.xls3.x)={vdd} v(xon.xls3.y)=0 v(xon.xls3.x)={vdd} v(xpark.xls3.y)=0 v(xpark.xls3.x)={vdd}
.nodeset v(xmux.xls4.y)=0 v(xmux.xls4.x)={vdd} v(xon.xls4.y)=0 v(xon.xls4.x)={vdd} v(xpark.xls4.y)=0 v(xpark.xls4.x)={vdd}
.nodeset v(xmux.xls5.y)=0 v(xmux.xls5.x)={vdd} v(xon.xls5.y)=0 v(xon.xls5.x)={vdd} v(xpark.xls5.y)=0 v(xpark.xls5.x)={vdd}
.nodeset v(xmux.xls6.y)=0 v(xmux.xls6.x)={vdd} v(xon.xls6.y)=0 v(xon.xls6.x)={vdd} v(xpark.xls6.y)=0 v(xpark.xls6.x)={vdd}
.nodeset v(xmux.xls7.y)=0 v(xmux.xls7.x)={vdd} v(xon.xls7.y)=0 v(xon.xls7.x)={vdd} v(xpark.xls7.y)=0 v(xpark.xls7.x)={vdd}
.nodeset v(xmux.xlsforce.y)=0 v(xmux.xlsforce.x)={vdd} v(xon.xlsforce.y)=0 v(xon.xlsforce.x)={vdd}
.nodeset v(xpark.xlsforce.y)=0 v(xpark.xlsforce.x)={vdd}

* the offset bench's pivoting, for the operating point of the extracted core
.option pivtol=1e-15 pivrel=1e-5

.control
set num_threads=1

* OPERATING POINT
op
let r_on = 0.01 / abs(i(vsonb))
let r_park = 0.01 / abs(i(vpark))
let rs = 0.01 / abs(i(vdrv))
let r_force = 0.01 / abs(i(vfdrv))
let i_sink = -i(vhold)
echo "r_on = $&r_on"
echo "r_park = $&r_park"
echo "r_force = $&r_force"
echo "rs = $&rs"
echo "i_sink = $&i_sink"

* SUPPLY GAIN
* closed loop, vdda to the pad, at 1 Hz and 10 MHz
alter vdda acmag = 1
ac lin 1 1 1
let g = v(pad)
let g_re = real(g)
let g_im = imag(g)
echo "supply_1_re = $&g_re"
echo "supply_1_im = $&g_im"
ac lin 1 10meg 10meg
let g = v(pad)
let g_re = real(g)
let g_im = imag(g)
echo "supply_10m_re = $&g_re"
echo "supply_10m_im = $&g_im"
alter vdda acmag = 0

* CAPACITANCES
* at 100 kHz, where the loop holds the input pair's gate and source together
alter vsrc acmag = 1
alter vpad acmag = 1
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let c_in = imag((v(src) - v(ain)) / 10e3 / v(amux)) / w
let c_pad = imag(-i(vpad)) / w
echo "c_in = $&c_in"
echo "c_pad = $&c_pad"
.endc
.end
