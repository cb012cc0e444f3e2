* REGISTER HOLDING CHANNEL 0
* kit buffers on vddl, as the register drives the shifters
vpd pd 0 0
vhigh high 0 {vddl}
xb0 sel0 high vddl 0 sg13g2_buf_1
xb1 sel1 pd vddl 0 sg13g2_buf_1
xb2 sel2 pd vddl 0 sg13g2_buf_1
xb3 sel3 pd vddl 0 sg13g2_buf_1
xb4 sel4 pd vddl 0 sg13g2_buf_1
xb5 sel5 pd vddl 0 sg13g2_buf_1
xb6 sel6 pd vddl 0 sg13g2_buf_1
xb7 sel7 pd vddl 0 sg13g2_buf_1
xbp park pd vddl 0 sg13g2_buf_1
xbf frc pd vddl 0 sg13g2_buf_1
xbh hold pd vddl 0 sg13g2_buf_1

* STARTING POINT FOR THE OPERATING POINT
* The latches, the monitor and the bias cell each have more than one DC solution, so Newton starts from the
* running state, taken from a settled transient at tt.
.nodeset v(xdut.xmux.xls0.y)={vdd} v(xdut.xmux.xls0.x)=0
.nodeset v(xdut.xmux.xls1.y)=0 v(xdut.xmux.xls1.x)={vdd} v(xdut.xmux.xls2.y)=0 v(xdut.xmux.xls2.x)={vdd}
.nodeset v(xdut.xmux.xls3.y)=0 v(xdut.xmux.xls3.x)={vdd} v(xdut.xmux.xls4.y)=0 v(xdut.xmux.xls4.x)={vdd}
.nodeset v(xdut.xmux.xls5.y)=0 v(xdut.xmux.xls5.x)={vdd} v(xdut.xmux.xls6.y)=0 v(xdut.xmux.xls6.x)={vdd}
.nodeset v(xdut.xmux.xls7.y)=0 v(xdut.xmux.xls7.x)={vdd} v(xdut.xmux.xlspark.y)=0 v(xdut.xmux.xlspark.x)={vdd}
.nodeset v(xdut.xpdls.xls.y)={vdd} v(xdut.xpdls.xls.x)=0 v(xdut.ok)={vdd} v(xdut.okb)=0 v(xdut.xvlok.det)=0
.nodeset v(xdut.pd_h)=0 v(xdut.pdb_h)={vdd} v(xdut.xcore.st)={vdd} v(xdut.xcore.stb)=0
.nodeset v(xdut.xcore.vbp)={vdd-0.71} v(xdut.xcore.vbn)=0.81 v(xdut.xcore.vcn)=1.08 v(xdut.xcore.vcp)={vdd-1.31}
* the ESD clamps off, as their trigger leaves them in operation
.nodeset v(xdut.xpad.trigger)={vdd} v(xdut.xpad.clampgate)=0
* Inner nodes of the amplifier twice: as the schematic names them and as the flat extracted core does
* (xota_fo). The name that a run lacks is ignored with a warning, but only beside a plain number, so these
* values are typical and not taken from vdd.
.nodeset v(xdut.xcore.xota.fo)=0.37 v(xdut.xcore.xota_fo)=0.37
.nodeset v(xdut.xcore.xota.fi)=0.37 v(xdut.xcore.xota_fi)=0.37
.nodeset v(xdut.xcore.xota.mi)=2.4 v(xdut.xcore.xota_mi)=2.4
.nodeset v(xdut.xcore.xota.o1)=2.4 v(xdut.xcore.xota_o1)=2.4
.nodeset v(xdut.xcore.xota.g2)=2.4 v(xdut.xcore.xota_g2)=2.4
.nodeset v(xdut.xcore.xota.nw)=3.3 v(xdut.xcore.xota_nw)=3.3
.nodeset v(xdut.xcore.xota.isog)=0 v(xdut.xcore.xota_isog)=0
.nodeset v(xdut.xcore.xota.vbo)=0.67 v(xdut.xcore.xota_vbo)=0.67
