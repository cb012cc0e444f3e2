* REGISTER FORCING CHANNEL 0
* kit buffers on vddl, as the register drives the shifters, with sel0, frc and hold high
vlow low 0 0
vhigh high 0 {vddl}
xb0 sel0 high vddl 0 sg13g2_buf_1
xb1 sel1 low vddl 0 sg13g2_buf_1
xb2 sel2 low vddl 0 sg13g2_buf_1
xb3 sel3 low vddl 0 sg13g2_buf_1
xb4 sel4 low vddl 0 sg13g2_buf_1
xb5 sel5 low vddl 0 sg13g2_buf_1
xb6 sel6 low vddl 0 sg13g2_buf_1
xb7 sel7 low vddl 0 sg13g2_buf_1
xbp park low vddl 0 sg13g2_buf_1
xbf frc high vddl 0 sg13g2_buf_1
xbh hold high vddl 0 sg13g2_buf_1
rpd pd low 50

* STARTING POINT FOR THE OPERATING POINT
* the latches and the monitor in the forced state, the buffer powered down
.nodeset v(xdut.xmux.xls0.y)={vdd} v(xdut.xmux.xls0.x)=0
.nodeset v(xdut.xmux.xls1.y)=0 v(xdut.xmux.xls1.x)={vdd} v(xdut.xmux.xls2.y)=0 v(xdut.xmux.xls2.x)={vdd}
.nodeset v(xdut.xmux.xls3.y)=0 v(xdut.xmux.xls3.x)={vdd} v(xdut.xmux.xls4.y)=0 v(xdut.xmux.xls4.x)={vdd}
.nodeset v(xdut.xmux.xls5.y)=0 v(xdut.xmux.xls5.x)={vdd} v(xdut.xmux.xls6.y)=0 v(xdut.xmux.xls6.x)={vdd}
.nodeset v(xdut.xmux.xls7.y)=0 v(xdut.xmux.xls7.x)={vdd} v(xdut.xmux.xlspark.y)=0 v(xdut.xmux.xlspark.x)={vdd}
.nodeset v(xdut.xmux.xlsforce.y)={vdd} v(xdut.xmux.xlsforce.x)=0
.nodeset v(xdut.xpdls.xls.y)=0 v(xdut.xpdls.xls.x)={vdd} v(xdut.ok)={vdd} v(xdut.okb)=0 v(xdut.xvlok.det)=0
.nodeset v(xdut.pd_h)={vdd} v(xdut.pdb_h)=0
.nodeset v(xdut.xpad.trigger)={vdd} v(xdut.xpad.clampgate)=0
