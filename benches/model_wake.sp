Sopab model bench: supply current of the core after a power-down release, channel closed at mid-range
.include model.spice

* SUPPLIES
vdda vdda 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* RELEASE
* pd_h and pdb_h as the level shifter gives them, released at 2 us
vpd pd_h 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vpdb pdb_h 0 pwl(0 0 2u 0 2.002u {vdd})

* CHAIN
vsrc src 0 0.95
rsrc src ain 10k
xtg ain amux en enb vdda 0 sopab_tg
xcore amux sense drv pd_h pdb_h vdda 0 sopab_core
xpad drv sense pad vdda 0 sopab_pad
cload pad 0 {cref}
rload pad 0 1meg

.control
set num_threads=1
save i(vdda) v(pad)
tran 1n 32u 0 20n

* LAST EXIT FROM 5 % OF THE FINAL CURRENT
* as the start-up bench times the bias, from the release
meas tran ifinal avg i(vdda) from=30u to=32u
let band = abs(i(vdda) - ifinal) / abs(ifinal)
meas tran texit when band=0.05 cross=last from=2u to=32u
let wake = texit - 2u
echo "t_wake = $&wake"
.endc
.end
