.subckt sopab_ls in out outb rst vddl vdda vssa

* INPUT INVERTER
* minimum length, drives one pull-down gate
xinp inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xinn inb in vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* LATCH
* weak long pull-ups, so a pull-down with only vddl on its gate wins at 3.6 V and -40 C
xpx x y vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpy y x vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* wide pull-downs for the same reason
xnx xs in vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xny y inb vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
* opens the set path during reset so that rst never fights in, wider than xnx to keep the stack strong
xnxs x rstb xs vssa sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u

* RESET
* full vdda on its gate, half the pull-down width is enough
xnr y rst vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* small inverter for rstb, drives one gate
xrp rstb rst vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xrn rstb rst vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* OUTPUT BUFFERS
* Both outputs are taken from y, which falls through a pull-down and rises through a weak pull-up. The switch
* therefore opens in about 0.5 ns and closes in about 1.5 ns, which widens the break-before-make gap.
xbp outb y vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xbn outb y vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
* twice the first stage, drives a switch gate and the enable wire
xop out outb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
xon out outb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
.ends sopab_ls
