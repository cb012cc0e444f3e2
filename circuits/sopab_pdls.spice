.subckt sopab_pdls pd hold pd_h pdb_h okb vddl vdda vssa

* RUN IN THE VDDL DOMAIN
* run is neither pd nor hold, so force mode powers the buffer down exactly as pd does
* series pull-ups twice as wide, minimum length, drives one shifter input
xrp1 runp pd vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=5u pd=5u
xrp2 run hold runp vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=5u pd=5u
xrn1 run pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
xrn2 run hold vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* SHIFTER
* reset by okb, so run_h is low before vddl can set the latch
xls run run_h run_hb okb vddl vdda vssa sopab_ls

* GATING WITH THE MONITOR
* pdb_h is run_h and ok, so pd_h stays high while okb is high whatever the latch holds
* series pull-ups twice the width of the pull-downs
xnp1 nor1 run_hb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
xnp2 pdb_h okb nor1 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
xnn1 pdb_h run_hb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xnn2 pdb_h okb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* POWER-DOWN DRIVER
* drives the resets of nine shifters and the core's power-down switches
xdp pd_h pdb_h vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u
xdn pd_h pdb_h vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
.ends sopab_pdls
