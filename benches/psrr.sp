Sopab psrr: vdda to the pad through the whole analog path, channel 0 selected at 0.3 and 1.6 V
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/sopab_mux.spice
.include circuits/sopab_pdls.spice
.include circuits/sopab_core.spice
.include circuits/sopab.spice

.param vin=0.3

* SUPPLIES
vdda vdda 0 {vdd} ac 1
vddl vddl 0 {vddl}

* OBSERVED NODES
vs0 s0 0 {vin}
vs1 s1 0 0.5
vs2 s2 0 0.7
vs3 s3 0 0.95
vs4 s4 0 1.1
vs5 s5 0 1.3
vs6 s6 0 1.45
vs7 s7 0 1.6
rs0 s0 ain0 10k
rs1 s1 ain1 10k
rs2 s2 ain2 10k
rs3 s3 ain3 10k
rs4 s4 ain4 10k
rs5 s5 ain5 10k
rs6 s6 ain6 10k
rs7 s7 ain7 10k

.include benches/select0.inc
xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 park frc hold pd
+ por_l vddl vdda 0 sopab
cload pad 0 20p
rload pad 0 1meg

.control
set num_threads=1

* WORST OF BOTH INPUTS
set dc = 1e3
set f100k = 1e3
set f1m = 1e3
set f10m = 1e3
set f100m = 1e3
set worst = 1e3
foreach vin 0.3 1.6
  alterparam vin=$vin
  reset
  ac dec 20 1 100meg
  let rej = -db(v(pad))
  meas ac r0 find rej at=1
  meas ac r1 find rej at=100k
  meas ac r2 find rej at=1meg
  meas ac r3 find rej at=10meg
  let r4 = vecmin(rej)
  let top = length(rej) - 1
  let r5 = rej[top]
  wrdata psrr_{$vin}.dat rej
  if r0 lt $dc
    set dc = "$&r0"
  end
  if r1 lt $f100k
    set f100k = "$&r1"
  end
  if r2 lt $f1m
    set f1m = "$&r2"
  end
  if r3 lt $f10m
    set f10m = "$&r3"
  end
  if r5 lt $f100m
    set f100m = "$&r5"
  end
  if r4 lt $worst
    set worst = "$&r4"
  end
  destroy all
end
echo "dc_db = $dc"
echo "f100k_db = $f100k"
echo "f1m_db = $f1m"
echo "f10m_db = $f10m"
echo "f100m_db = $f100m"
echo "worst_db = $worst"
.endc
.end
