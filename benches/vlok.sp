Sopab vlok: trip points, hysteresis and idle current of the vddl monitor
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/sopab_pdls.spice

* SUPPLIES
* vddl up over 200 us, held, and down over 200 us
vdda vdda 0 {vdd}
vddl vddl 0 pwl(0 0 20u 0 220u {vddl} 300u {vddl} 500u 0 520u 0)

xdut vddl ok okb por_l vdda 0 sopab_vlok

* NEXT STAGES
* the ten shifter resets of the mux, the power-down shifter and the register's reset input
vlow low 0 0
xls0 low en0 enb0 okb vddl vdda 0 sopab_ls
xls1 low en1 enb1 okb vddl vdda 0 sopab_ls
xls2 low en2 enb2 okb vddl vdda 0 sopab_ls
xls3 low en3 enb3 okb vddl vdda 0 sopab_ls
xls4 low en4 enb4 okb vddl vdda 0 sopab_ls
xls5 low en5 enb5 okb vddl vdda 0 sopab_ls
xls6 low en6 enb6 okb vddl vdda 0 sopab_ls
xls7 low en7 enb7 okb vddl vdda 0 sopab_ls
xls8 low en8 enb8 okb vddl vdda 0 sopab_ls
xls9 low en9 enb9 okb vddl vdda 0 sopab_ls
xpdls low low pd_h pdb_h okb vddl vdda 0 sopab_pdls
xpor por_buf por_l vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(vddl) v(ok) i(vdda)
tran 10n 520u 0 50n

* TRIP POINTS
* taken where ok crosses half of its high level
meas tran top max v(ok) from=260u to=300u
let half = top/2
meas tran tup when v(ok)=$&half rise=1
meas tran tdown when v(ok)=$&half fall=1
meas tran trip_up find v(vddl) at=tup
meas tran trip_down find v(vddl) at=tdown
let hyst = (trip_up - trip_down) * 1000
meas tran iidle avg i(vdda) from=260u to=300u
let idle = -iidle * 1e6

echo "trip_up_v = $&trip_up"
echo "trip_down_v = $&trip_down"
echo "hysteresis_mv = $&hyst"
echo "idle_ua = $&idle"
.endc
.end
