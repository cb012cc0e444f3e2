Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come from schematic
simulations at the corner named, made in December 2026: an entry that names a bench was run with `signoff sim
signoff/sopab.toml BENCH --corner CORNER`; the others come from a block's own ngspice deck run while designing it,
which is not committed.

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

Bias and amplifier
------------------

PMOS cascodes in triode at ff_hot
  vcp came from a single diode that did not track, and the mirror cascodes fell into triode at ff_hot (Vsd 0.21 V
  against a Vdsat of 0.25 V). vcp is now a PTAT drop on rppd plus a replica of the cascode, the cascodes are wider,
  and the output PMOS runs at a Vov of 0.25 V, so that mirror and cascode fit inside its Vsg.

DC solution failing at -40 C
  The switched well was held only by a PMOS whose gate follows drv, and the operating point failed at ss_cold for
  7 of 15 inputs. A further PMOS, gated low in operation, ties the well to vdda.

Pad pulled to vssa on wake-up
  The first start-up circuit kicked only vbn. The sinks came up about 0.3 us before vbp and vcn, so the output sink
  pulled the pad to vssa while the output gate still sat at the well. A second kick out of vbp, through an inverter on
  the start-up node, brings both halves up together.

Phase margin lost with less decoupling
  Cutting the cascode-bias decoupling to 0.25 pF, to speed wake-up, dropped the 50 pF margin at ff_hot to 59.8
  degrees, because the vcn diode leaves the cascode gates high-impedance near crossover. It is back at 1 pF.

Floating nodes in power-down
  The pair source, the fold nodes and the mirror drains floated in power-down and the DC solution failed at tt.
  They are now pulled to the rail near their working level, so Cc does not kick drv on release.

Mirror overdrive below the offset budget
  The mirror ran at a Vov of 0.196 V at tt, below the 0.2 V of the offset budget, and was resized to 50/2.4 um.

Pad network
-----------

Secondary clamp stalls the simulator
  The kit's dantenna model (soft breakdown with nbv of 48.9, a series resistance of about 200 kohm and a 0.7 us
  transit time) stops ngspice with 'timestep too small' as soon as its node crosses about -80 mV, which happens on
  every pd release and whenever park holds the pad near vssa. The negative secondary clamps on drv and sense are now
  diodevss_2kv, whose model runs.

Benches
-------

Loop-gain bench printed invented margins
  In the control language '>' is taken as output redirection, and a failed vector operation left a stale vector
  behind, so the first loop-gain bench printed margins that no crossing had given. It now uses gt and le, and every
  load starts from 'no crossing' before its search.

Operating points of mismatch samples
  Five of 50 mismatch samples of the offset bench found no operating point, and the rest fell back on ngspice's
  transient operating point, because the latches, the monitor and the bias cell each have more than one solution.
  The static benches now start Newton from the running state (.nodeset), and the offset bench sweeps its three inputs
  in one DC sweep, so each point starts from the one before. All 50 samples converge at tt.

The co-simulated register loads once a run
  After 'reset' the d_cosim instance reported no inputs or outputs, so Icarus cannot be loaded a second time in one
  ngspice run. The start-up bench runs every case in one transient, with both supplies switched off between cases.

Start-up bench began in a state that no supply gives
  The first start-up bench set vdda to its full value at time 0 with 'uic', every node but two latches at 0, and
  gave most_closed of 2 at tt. The likely cause, read from the circuit and not traced in a waveform: the monitor's
  detector node started at 0 as well, so for the first nanoseconds the monitor read vddl as present, the reset stayed
  off, and the two latches set closed by the bench counted two switches at once. At ff_hot the same step stopped ngspice at 1.25 ps with 'timestep too small'. The bench now solves the
  operating point with vdda up and vddl at 0, so the monitor starts in its vddl-missing state, and forces one latch
  closed (two would count two by the bench's own doing); a second case closes channel 5 through the register and
  then removes vddl. Every later case ramps from 0. The rewritten bench gives most_closed of 1 at all three corners.
