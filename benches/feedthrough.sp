Sopab feedthrough: 1 MHz on an open channel seen at the pad, channel 0 selected
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* OBSERVED NODES
* the open channel 1 carries the aggressor, 1 Vpp at 1 MHz about mid-range; the selected channel 0 is quiet
vs0 s0 0 0.95
vs1 s1 0 sin(0.95 0.5 1meg)
vs2 s2 0 0.7
vs3 s3 0 0.95
vs4 s4 0 1.1
vs5 s5 0 1.3
vs6 s6 0 1.45
vs7 s7 0 1.6
rs0 s0 ain0 10k
rs1 s1 ain1 10k
rs2 s2 ain2 10k
rs3 s3 ain3 10k
rs4 s4 ain4 10k
rs5 s5 ain5 10k
rs6 s6 ain6 10k
rs7 s7 ain7 10k

.include benches/select0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 20p
rload pad 0 1meg

.control
set num_threads=1
save v(pad)
tran 1n 6u 0 1n

* PAD AMPLITUDE AT 1 MHZ
* correlated with the tone over the last five whole periods, after the first microsecond; the pad's own offset
* and the solver's slow errors fall out
linearize v(pad)
let inside = (time ge 1u) and (time lt 6u)
let phase = 2 * pi * 1meg * time
let in_phase = mean(v(pad) * sin(phase) * inside) / mean(inside)
let quadrature = mean(v(pad) * cos(phase) * inside) / mean(inside)
let amplitude = 2 * sqrt(in_phase^2 + quadrature^2)
let ft = 20 * log10(amplitude / 0.5)
echo "ft_db = $&ft"
.endc
.end
