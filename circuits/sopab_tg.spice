.subckt sopab_tg a b en enb vdda vssa

* SWITCH PAIR
* Small devices keep the off capacitance and the dumped charge low. The 10 kohm source dominates Ron.
xn a en b vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* twice the NMOS gate area, so the channel charges cancel near the top of the range
xp a enb b vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
.ends sopab_tg
