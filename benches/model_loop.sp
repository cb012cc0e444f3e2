Sopab model bench: loop gain of the core and pad at mid-range, broken at the sense input
.include model.spice

* SUPPLIES AND INPUT
vdda vdda 0 {vdd}
vpd pd_h 0 0
vpdb pdb_h 0 {vdd}
vmid mid 0 0.95

* TESTER LOAD
xmid mid pmid pd_h pdb_h vdda 0 leg
cmid pmid 0 {cref}
rmid pmid 0 1meg

.control
set num_threads=1
set legs = ( mid )
.endc
.include benches/margins.inc

.control
let tv = ac1.tv_mid
let ti = -i(v.xmid.vam)/i(v.xmid.vt)
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.txt loop
.endc
.end
