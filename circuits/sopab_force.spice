.subckt sopab_force drv amux en vdda vssa

* SWITCH PAIR
* Ten times a channel switch. At sf_hot (3.0 V, 125 C) a channel switch alone reaches 4.3 kohm, and Rs, this
* switch and the channel switch must stay below 5 kohm. amux takes the fewer diffusions.
xn drv en amux vssa sg13_hv_nmos w=10u l=0.45u ng=2 as=2.5p ad=5p ps=5.5u pd=12u
xp drv gp amux well sg13_hv_pmos w=20u l=0.4u ng=4 as=5p ad=7.5p ps=11u pd=17.5u

* WELL FOLLOWER
* The pad may sit at 3.6 V over a 3.0 V vdda with the buffer down, so the well takes the higher of vdda and drv.
* Small devices, they carry only well leakage.
xwa well drv vdda well sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xwb well vdda drv well sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* GATE DRIVER
* supplied from the well, so an open switch holds its PMOS gate at the well's level; sized for the 20 um gate
xgp gp en well well sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
xgn gp en vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
.ends sopab_force
