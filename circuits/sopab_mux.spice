.subckt sopab_mux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 amux drv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ park frc rst vddl vdda vssa

* CHANNELS
xls0 sel0 en0 enb0 rst vddl vdda vssa sopab_ls
xtg0 ain0 amux en0 enb0 vdda vssa sopab_tg
xls1 sel1 en1 enb1 rst vddl vdda vssa sopab_ls
xtg1 ain1 amux en1 enb1 vdda vssa sopab_tg
xls2 sel2 en2 enb2 rst vddl vdda vssa sopab_ls
xtg2 ain2 amux en2 enb2 vdda vssa sopab_tg
xls3 sel3 en3 enb3 rst vddl vdda vssa sopab_ls
xtg3 ain3 amux en3 enb3 vdda vssa sopab_tg
xls4 sel4 en4 enb4 rst vddl vdda vssa sopab_ls
xtg4 ain4 amux en4 enb4 vdda vssa sopab_tg
xls5 sel5 en5 enb5 rst vddl vdda vssa sopab_ls
xtg5 ain5 amux en5 enb5 vdda vssa sopab_tg
xls6 sel6 en6 enb6 rst vddl vdda vssa sopab_ls
xtg6 ain6 amux en6 enb6 vdda vssa sopab_tg
xls7 sel7 en7 enb7 rst vddl vdda vssa sopab_ls
xtg7 ain7 amux en7 enb7 vdda vssa sopab_tg

* PARK SWITCH
xlspark park enpark enparkb rst vddl vdda vssa sopab_ls
* sized like a channel switch, so the path forced on park stands for a channel path
xtgpark amux vssa enpark enparkb vdda vssa sopab_tg

* FORCE SWITCH
xlsforce frc enforce enforceb rst vddl vdda vssa sopab_ls
xforce drv amux enforce vdda vssa sopab_force

* ESTIMATED LOADS
* estimate, amux run past ten switches to the buffer input
camux amux vssa 40f
* estimate, each input run beside amux where it meets its switch
ccp0 ain0 amux 0.5f
ccp1 ain1 amux 0.5f
ccp2 ain2 amux 0.5f
ccp3 ain3 amux 0.5f
ccp4 ain4 amux 0.5f
ccp5 ain5 amux 0.5f
ccp6 ain6 amux 0.5f
ccp7 ain7 amux 0.5f
.ends sopab_mux
