Sopab model bench: a 1 V fall into a heavy load, where the output sink sets the slew
.include model.spice

* SUPPLIES
vdda vdda 0 {vdd}
vpd pd_h 0 0
ven en 0 {vdd}
venb enb 0 0

* FALL
* 1.3 to 0.3 V at 2 us into 40 pF, far enough above the reference load that the sink limits the whole fall
vsrc src 0 pwl(0 1.3 2u 1.3 2.001u 0.3)
rsrc src ain 10k
xtg ain amux en enb vdda 0 sopab_tg
xcore amux sense drv pd_h vdda vdda 0 sopab_core
xpad drv sense pad vdda 0 sopab_pad
cload pad 0 40p
rload pad 0 1meg

.control
set num_threads=1
save v(pad)
tran 1n 4u 0 5n
wrdata sink.txt v(pad)
.endc
.end
