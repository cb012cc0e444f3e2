Sopab model bench: supply rejection through the whole path at 100 kHz, 1 MHz and 10 MHz, channel 0 at mid-range
.include model.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab.spice

* SUPPLIES
vdda vdda 0 {vdd} ac 1
vddl vddl 0 {vddl}

* OBSERVED NODES
.include sources.spice

.include benches/select0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 {cload}
rload pad 0 1meg

.control
set num_threads=1
ac dec 10 100k 10meg
let rejection = -db(v(pad))
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1m_db find rejection at=1meg
meas ac psrr_10m_db find rejection at=10meg
.endc
.end
