Sopab model bench: slew of the core and pad on the four channel changes, switch closed
.include model.spice

* SUPPLIES
vdda vdda 0 {vdd}
vpd pd_h 0 0
ven en 0 {vdd}
venb enb 0 0

* STEPS
* the four channel changes on vsrc, written by benches/model.py
.include steps.spice
rsrc src ain 10k
xtg ain amux en enb vdda 0 sopab_tg
xcore amux sense drv pd_h vdda vdda 0 sopab_core
xpad drv sense pad vdda 0 sopab_pad
cload pad 0 {cref}
rload pad 0 1meg

.control
set num_threads=1
save v(pad) v(amux)
tran 1n $&tstop 0 5n
wrdata steps.txt v(pad) v(amux)
.endc
.end
