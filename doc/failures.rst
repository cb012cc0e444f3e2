Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come from schematic
simulations at the corner named.

Register
--------

Park closed together with the clear
  The first register set park in the same instant that pd or por dropped the channel, and the co-simulation showed
  two outputs above vddl/2 at both clear events. Park is now held open while the clear is high and closes on its
  release, so the gap equals the clear pulse.

Input bridges read late
  An adc_bridge on a bare 2 ns source edge fired 0.27 ns late, at the first time point past its threshold. Kit
  buffers ahead of the bridges, which also give the pins a real gate load, brought this to about 0.03 ns.

vddl monitor and level shifters
-------------------------------

Monitor current and trip point
  The first monitor drew 1.4 uA and tripped at 1.17 V, because two 10 um PMOS loads with their gates at vssa were
  too strong. Four in series with their gates on vddl give 0.12 to 0.53 uA and trip between 0.72 and 0.97 V.

Reset output above a falling vddl
  por_l stayed up to 0.29 V above vddl while vddl fell, since the PMOS pull-up turns off below its threshold and
  leaves the node charged. An NMOS from por_l to vddl, gated by okb, holds it to within 6 mV.

Monitor lag on a fast vdda ramp
  On a 1 us vdda ramp with vddl at 0, okb lagged vdda by 1.5 V, because below threshold the monitor's nodes only
  divide vdda by leakage. About 13 fF of cap_cmim on the detector and both outputs brings the lag to 0.12 V.
