.subckt sopab_force drv amux en vdda vssa

* SWITCH PAIR
* three times a channel switch, so Rs, this switch and a channel switch stay below 5 kohm at ss_cold
xn drv en amux vssa sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
xp drv gp amux well sg13_hv_pmos w=6u l=0.4u ng=2 as=1.5p ad=3p ps=3.5u pd=8u    ; shared middle diffusion on amux

* WELL FOLLOWER
* The pad may sit at 3.6 V over a 3.0 V vdda with the buffer down, so the well takes the higher of vdda and drv.
* Small devices, they carry only well leakage.
xwa well drv vdda well sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xwb well vdda drv well sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* GATE DRIVER
* supplied from the well, so an open switch holds its PMOS gate at the well's level
xgp gp en well well sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xgn gp en vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
.ends sopab_force
