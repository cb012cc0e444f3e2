Sopab model bench: the pad after a power-down release with the input parked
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
* the park switch closed, as the register leaves it after every release, and the pad left at mid-range
xpark amux 0 en enb vdda 0 sopab_tg
xcore amux sense drv pd_h pdb_h vdda 0 sopab_core
xpad drv sense pad vdda 0 sopab_pad
cload pad 0 {cref}
rload pad 0 1meg
.ic v(pad)=0.95

.control
set num_threads=1
save v(pad)
tran 1n 14u 0 5n
wrdata wake.txt v(pad)
.endc
.end
