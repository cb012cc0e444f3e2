.subckt sopab ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold
+ pd por_l vddl vdda vssa

* SUPPLY MONITOR AND POWER-DOWN
xvlok vddl ok okb por_l vdda vssa sopab_vlok
xpdls pd hold pd_h pdb_h okb vddl vdda vssa sopab_pdls

* SIGNAL PATH
* pd opens the switches through the register's clear, so only a missing vddl forces the latches
xmux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 amux drv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc okb vddl
+ vdda vssa sopab_mux
xcore amux sense drv pd_h pdb_h vdda vssa sopab_core
xpad drv sense pad vdda vssa sopab_pad
.ends sopab
