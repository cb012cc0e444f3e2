.subckt sopab_pad drv sense pad vdda vssa

* PRIMARY CLAMPS
xdn vdda pad vssa diodevss_2kv
* two in series so the pad may sit 0.6 V above an unpowered or low vdda
xdp1 padmid pad vssa diodevdd_2kv
xdp2 vdda padmid vssa diodevdd_2kv

* SERIES AND SENSE RESISTORS
* 20u wide for the ESD current, 81 ohm typ and 89 ohm at wcs and -40 C
xrs drv pad vssa rppd w=20u l=6u b=0
* about 1 kohm, limits clamp current into the gate of the input pair
xrsn pad sense vssa rppd w=2u l=7.6u b=0

* SECONDARY CLAMPS
* Negative pulses go to vssa through the kit's ESD diode. The dantenna model stalls ngspice as soon as its node
* crosses 0 V, which the pad does whenever park holds amux at vssa.
xdsn vdda drv vssa diodevss_2kv
xdxn vdda sense vssa diodevss_2kv
* positive pulses to vdda through two diodes in separate wells, also while the chip is unpowered
xdsp1 drv drvmid dpantenna w=3u l=3u
xdsp2 drvmid vdda dpantenna w=3u l=3u
xdxp1 sense sensemid dpantenna w=1.5u l=1.5u
xdxp2 sensemid vdda dpantenna w=1.5u l=1.5u

* ESTIMATED LOADS
* bond pad, 80 um opening over Metal1 to substrate
cpad pad vssa 150f
* estimated wire, drv and sense runs to the core
cdrv drv vssa 40f
csense sense vssa 20f
.ends sopab_pad
