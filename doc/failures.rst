Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come from schematic
simulations at the corner named, made in December 2026, unless an entry says extracted: an entry that names a bench
was run with `signoff sim signoff/sopab.toml BENCH --corner CORNER`, layout entries with `signoff run
signoff/sopab_core.toml --only drc,lvs`; the others come from a block's own ngspice deck or a scratch copy of a
bench run while designing, which is not committed.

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

Output sink near triode at 125 C
  The output sink shared vbn with the fold sinks at 2.4 uA per square. With the pad at 0.3 V its Vds was only
  14 mV above Vdsat at ff_hot (Vdsat 286 mV, op bench), and the DC loop gain there was 86 dB. It now runs from its
  own diode at 0.5 uA per square (480/2 um against 16/2 um, 4 uA from a copy of the bias reference), which leaves
  112 mV at ff_hot. A scratch deck of the core with the 6 pF design gave 92.7 dB of DC loop gain at ff_hot.

Pad jump on wake-up
  With the input parked and 5 pF at the pad, the start-up bench showed the pad at 1.03 V (tt), 1.27 V (ss_cold) and
  0.72 V (ff_hot) after pd release. The tail comes up before the sinks, charges the fold nodes to about 2 V, and Cc
  carries that step to drv, while a half-biased first stage pulls the output gate down. The tail switch now stays on
  until st rises, and a PMOS driven by st holds the output gate at the well until then. The pad now peaks at 100,
  97 and 47 mV with the 6 pF design, and at 231, 208 and 83 mV with the final one (startup bench, tt, ss_cold,
  ff_hot).

Wake-up hold that broke the DC solution
  The hold was first built from the isolation switch, driven by st, and two NMOS in series from drv to vssa. With the
  isolation gate following st, the well tie followed it too, and the psrr bench lost its operating point at tt and
  then at ss_cold. The start-up transient also stopped at tt with 'timestep too small' when the vddl monitor
  tripped. Both were dropped for the gate PMOS and the tail switch above.

Supply rejection above crossover
  Above the 4 MHz crossover the loop gives nothing, and the first schematic rejected about 20 dB near 16 MHz at every
  corner. The output gate follows vdda through the output device's own Cgs, so what reaches the pad is set by the
  node's capacitance to vssa against Cc. A scratch breakdown at 11 MHz showed that the largest part was not that
  capacitance but vcn: it follows vdda by a few percent through the cascodes' drain overlap, moves the Ahuja node
  and drives Cc. With an ideal vcn the open-loop supply gain went from -24 to -29 dB. Three attempts were recorded
  with the psrr, loopgain, settle and power benches, the figures worst of both inputs.

  .. list-table::
     :header-rows: 1

     * - Design
       - Lowest rejection, tt / ss_cold / ff_hot
       - At 10 MHz
       - pm_50p ff_hot
       - settle ss_cold
       - power tt
     * - First schematic
       - 20.2 / 20.3 / 19.8 dB
       - 21.6 / 22.1 / 20.7 dB
       - 60.6 deg
       - 1.109 us
       - 0.687 mW
     * - Own sink bias and wake-up hold, the start of the attempts
       - 20.7 / 20.7 / 20.3 dB
       - 22.3 / 22.8 / 21.4 dB
       - 60.7 deg
       - 1.129 us
       - 0.729 mW
     * - 1: cascode drains shared between finger pairs (drain area from 30 to 11.4 um2), isolation switch halved,
         xdcn from 1 to 4 pF
       - 23.7 / 23.4 / 23.5 dB
       - 26.1 / 26.3 / 25.3 dB
       - 61.4 deg
       - 1.143 us
       - 0.729 mW
     * - 2: on 1, Cc from 6 to 12 pF with gm1 and gmc doubled (every first-stage device twice as wide, tail
         40 uA), xdcn 8 pF
       - 25.1 / 25.0 / 24.7 dB
       - 26.7 / 27.1 / 25.9 dB
       - 65.6 deg
       - 1.146 us
       - 0.960 mW
     * - 3: on 2, output stage at 80 uA, xdbp and xdcp 3 pF, 1 pF from the output gate to vdda
       - 27.0 / 27.3 / 26.1 dB
       - 27.1 / 27.5 / 26.2 dB
       - 51.4 deg, below 55
       - 1.252 us
       - 0.816 mW

  Attempt 2 is kept. 30 dB from DC to 100 MHz was not reached, so that row stays on the pending list.
  With the drawn core and, later, the open force switch between drv and amux, the lowest rejection is 26.7 / 27.0 /
  26.1 dB (psrr bench in the CI run of 2026-12-26, extracted core), against 26.5 dB at ff_hot before the force
  switch was added.

Pad network
-----------

Secondary clamp stalls the simulator
  The kit's dantenna model (soft breakdown with nbv of 48.9, a series resistance of about 200 kohm and a 0.7 us
  transit time) stops ngspice with 'timestep too small' as soon as its node crosses about -80 mV, which happens on
  every pd release and whenever park holds the pad near vssa. The negative secondary clamps on drv and sense are now
  diodevss_2kv, whose model runs.

Positive clamps without a forward model
  The positive secondary clamps were dpantenna, whose kit model holds only in reverse (rs of 172.8 kohm um2). In the
  esd bench, a 2 kV human-body discharge into the unpowered pad put the sense line at 11.8 V and drv 12.1 V over
  vssa at tt. Two diodevdd_2kv in series on each of drv and sense brought that to 6.9 V and 8.4 V, still over the
  5.3 V drain breakdown, because the chip's rail clamp lets vdda rise to about 5 V and each diode has about 8.3 ohm.
  No path through vdda can meet 5.3 V, so drv and sense now also have an NMOS clamp to vssa, turned on by an RC
  trigger on vdda (about 1 us) with 1 pF from vdda to the clamp gate so that the gate rises within the pulse's first
  edge. The esd bench gives 2.7 V on the sense line and 3.2 V on drv at tt, schematic.

RC trigger that upset the start-up bench
  The first trigger, with an rhigh resistor and a slow inverter, left drv at 5.7 V and stopped the start-up bench at
  tt with 'timestep too small' at the pad's ESD diode while only the vddl monitor was switching. The same bench ran
  through with small unrelated changes to the netlist, so the cause is read as solver fragility near the monitor's
  trip, not as a fault of the clamp. An rppd trigger and a stronger inverter run at every corner.

Core layout
-----------

Kit cells that do not load
  The kit's PCell library failed to import with 'No module named cni' until its pycell4klayout-api source folder
  was put on the path beside the python folder.

Devices without gate contacts
  The kit's PCells draw no gate contacts, so the layout script draws its own poly and Metal1 gate bars.

First DRC runs
  The first drawn core broke NW.e1 (n-ties must sit 0.62 um inside their well), TGO.a (thick oxide past a tie),
  pSD.b (implant notches between PMOS units, mended with one implant box per row), Sal.b (rppd strips now 0.9 um
  apart) and V1.b (a duplicate via).

Floating source columns
  The first LVS run found two source columns connected to nothing (xmnn's vssa and xmwb's drv), and after the
  resize the ties of xmod and xsbo reached vssa only through the substrate. A Metal3 riser joins them to the ring.

Cc over the largest MIM
  The 12 pF Cc drawn as one 89 by 89 um cap_cmim broke MIM.g (at most 5625 um2 for one device). It is four 44.5 um
  devices in the schematic as well, because the kit's LVS sums area and perimeter of parallel MIMs and compares
  both.

Well ties out of reach
  With the cascodes in two rows, LU.a (P+ in a well within 20 um of an n-tie) failed at ten places in the fold. A
  vdda tie now runs between the cascodes and the mirror.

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

Start-up decks without the force switch
  The first run of the split start-up bench at ss_cold stopped at once with "unknown subckt ... sopab_force" in all
  four decks, because a command bench's netlist holds only the cells on its own cell list. sopab_force is now on the
  start-up bench's list, as on the model bench's.

Start-up bench as CI's longest path
  One 3.5 ms transient held every start-up case and took about 13 minutes at ss_cold, longer than any other bench by
  far. The sequence is now four decks, each with its own load of the register: the slow vddl ramp with the pd
  events, the 1 us ramps, and the 1 ms vdda ramp with vddl first and with vdda first. benches/startup.py runs them
  side by side and prints every deck's figures, so every case and row stays. Alone at ss_cold the bench took 6.5
  minutes (`signoff sim`), and 13 minutes in the CI run of 2026-12-26, where it shares the cores with every other
  bench.

Start-up bench began in a state that no supply gives
  The first start-up bench set vdda to its full value at time 0 with 'uic', every node but two latches at 0, and
  gave most_closed of 2 at tt. The likely cause, read from the circuit and not traced in a waveform: the monitor's
  detector node started at 0 as well, so for the first nanoseconds the monitor read vddl as present, the reset stayed
  off, and the two latches set closed by the bench counted two switches at once. At ff_hot the same step stopped
  ngspice at 1.25 ps with 'timestep too small'. The bench now solves the operating point with vdda up and vddl at 0,
  so the monitor starts in its vddl-missing state, and forces one latch closed (two would count two by the bench's own
  doing); a second case closes channel 5 through the register and then removes vddl. Every later case ramps from 0.
  The rewritten bench gives most_closed of 1 at all three corners.

Start-up figure blind to a dead bias
  The start-up figure is the last exit from a 5 % band around each window's own final current. With the start-up
  pull-down xmsr left unconnected, the bias stayed dead in some windows at tt (1 pA in the resistor) and startup_us
  still read 1.02 us. The bench now also prints the bias branch current 10 us after each event, from a replica of the
  bias cell's reference diode held at the real one's node voltages, and a row holds it between 2 and 8 uA. With xmsr
  cut in a scratch copy of the final schematic, the bias is left at 1 pA at tt and 1.7 nA at ff_hot in some windows
  (the operating point fails at ss_cold), and with xmsu cut, whose current ends the kick, the kick stays on and 11.7
  to 18.6 uA flow in the resistor. Both fail the row. In an earlier state of the design either kick alone (xms or xmsv
  cut) still started the bias at every corner, so no row can see that cut. Once the core was drawn, every bench took
  it from its layout, so a cut in the bias schematic no longer reaches a simulation.

A nodeset on a net that became a port
  When st became a port of the bias cell, the static benches stopped with '.nodeset syntax error', because the net
  xdut.xcore.xbias.st no longer existed. The nodeset names xdut.xcore.st now.

Operating points after the wake-up hold
  With the hold and the doubled first stage, two of 50 offset samples and the feedthrough bench at tt found no
  operating point. Nodesets for stb, the output gate, the isolation gate and vbo bring all of them back.

Start-up bench stopped at the monitor's trip
  With the doubled first stage the start-up bench stopped at tt with 'timestep too small' at the pad's ESD diode, at
  the instant the vddl monitor trips, while nothing visible moved. Steps of at most 50 ns instead of 100 ns run
  through; a smaller gmin did as well.

Inner nodes renamed by extraction
  With the core extracted, its inner nets are flat (xdut.xcore.xota_fo), and signoff renames a probe only for a cell
  placed in the deck itself. The static benches stopped with '.nodeset syntax error', and the start-up bench's
  bias replica read a net that no longer existed. The nodesets now name each inner node twice, once as in the
  schematic and once as extracted, with plain numbers, because ngspice ignores a nodeset on a missing node with a
  warning only when its value is a number. The bias replica now copies the reference diode xmp1 and reads vbp, a net
  of the core itself.

Offset samples without an operating point
  On the extracted core 4 of 50 offset samples at tt lost the operating point at the pad's ESD diode, and on the
  schematic 2 or 3 of 50 did, a different few after every small edit of the netlist or its nodesets. A nodeset on
  the ESD clamp trigger helped only some. Tighter pivoting in the offset bench (pivtol 1e-15, pivrel 1e-5), which
  changes no device, solves all 50 samples at tt, ss_cold and ff_hot on the extracted core.

Feedthrough as a small-signal run
  The feedthrough row asks for 1 Vpp at 1 MHz, and the bench was an AC run of unit amplitude, linearised at one
  level, so it could not show anything that the swing itself turns on. It is now a transient of 1 Vpp at 1 MHz with the pad's amplitude
  correlated with the tone over five whole periods, after the first microsecond. At tt it reads -88.6 dB, as the AC
  run did. The first version summed the products with ngspice's sum(), which the control language does not have
  ("no function as sum with that arity"); it now takes their mean.

Disturbance read across the next word
  The disturb bench loaded its first word 3.5 us after the pd release, earlier than the tester procedure's 10 us,
  and averaged each final value from 5 to 7 us after the load edge, while the next word's clocks started 6.5 us
  after it. The first word now loads 10 us after the release, and the final value is the mean from 4.4 to 6.4 us,
  32 periods of the 16 MHz ripple, which ends before the next word's first clock (0.43 mV at tt).

Model
-----

Falls late with a tanh on both edges
  With the tanh-limited first stage on both edges, the model's falls left the 1 mV band late by 7.8 % at tt, 5.8 %
  at ss_cold and 13.1 % at ff_hot (model bench), over the 10 % limit at ff_hot. In the transistors a fall ends
  abruptly, because the output PMOS is cut off during the fall at tt and ff_hot and turns on again only near the
  end. A fall is now the linear first stage clipped at the measured falling slew rate, without rounding. The rises
  keep the tanh.

Supply gain at 10 MHz filtered twice
  With Rs ten times too long in a scratch copy, the model's rejection at 100 kHz came out 3.9 dB above the
  transistors'. The open-loop supply gain at 10 MHz was taken back from the pad to drv and then passed through the
  pole of Rs and the load once more inside the model. The model now adds it at drv only once; the clean figures moved
  by less than 0.1 dB.

Output-gate wind-up at 22 pF
  At 22 pF the transistors' fall from 1.3 to 0.3 V ends sharper and earlier than the model's (0.424 against 0.453 us,
  `make model-loads`), because the output gate winds up during the fall. A bounded wind-up state in a scratch copy of
  the model needed two constants that no block simulation gives, so it was left out, and the difference of 7.0 % at
  22 pF stands.

Falls at 50 pF too fast from the sink over the load
  With the parameters taken at 20 pF and the falls bounded by the output sink over the load and the pad alone
  (133.4 uA over 50.3 pF), the model fell at 2.65 V/us at 50 pF against the transistors' 1.96 V/us, and
  settle_error_pct was -25.1 % (model bench at tt with cload=50p). Once the output PMOS is cut off, the sink also
  discharges Cc and the output devices at drv. The bench now measures that capacitance from a fall into 40 pF
  (17.4 pF at tt), which gave -6.6 % on the same transistor waveform.

Forced node 12 mV high
  With the force path taken at 0.95 V (RS, R_FORCE and R_ON, 2801 ohm), the model's forced node was 0.7313 V
  against 0.7193 V from the transistors (model bench at tt). The path is 2205 ohm at 0.3 V, and this node's path sits
  near 0.66 V. The bench now measures the path at 0.3, 0.95 and 1.6 V, and the model interpolates it at the middle
  of the pad and the node, which gave 1.1 mV.

Wake-up lost after force mode
  The first long-step scheduler compared the buffer's state with the one that the same long step had just
  published, so the end of T_WAKE never restarted the stepping, and after leaving force mode the pad went on
  decaying as if powered down (unit test test_leaving_force_is_a_wake_up). The state is now taken before the long
  step.

Register never cleared in the wrapper
  With pd high from time zero, the register's asynchronous clear saw no edge in Icarus, so the register kept x and
  the first selection closed nothing. The wrapper now starts pd and por low for the register and raises por a few
  deltas later. In the same wrapper, $isunknown of a concatenation returned 1 in Icarus 13 with every bit known,
  which set driven to x throughout; a reduction XOR compared with x is used instead.

Undershoot at 50 pF and ff_hot
  At ff_hot with 50 pF the transistors' falls undershoot by about 32 mV where the sink-limited slew ends, and
  settle_error_pct was -10.63 % (model bench at ff_hot with cload=50p), just outside model_agreement_50p. Letting the
  first stage run freely ahead of the sink-limited output, in a scratch copy on the saved waveforms, gave
  undershoots far too large (34 to 37 % at 50 pF at every corner). The lead is now bounded by WINDUP, which the
  bench sets so that the model's fall into 40 pF undershoots as far as the transistors' block fall (27.1 mV at tt).
  That gave -2.32 % at tt and 7.33 % at ff_hot with 50 pF, and 4.05 % at ff_hot with 20 pF.

Force exit 43 % early
  T_WAKE was the time for the core's supply current to enter a 5 % band after a power-down release, 2.47 us at tt,
  and the model drove the pad from then on, so it left force in 2.96 us against the transistors' 5.17 us (forceexit
  at tt). The bias is up well before the output stage has pulled the pad to its parked level. T_WAKE is now the
  time from the release of hold to the pad within 1 mV of its final value with park closed (5.15 us at tt), the
  model follows the pad onto that level along a tail fitted to the same run, and the model bench compares the two
  exits (model_force_exit, 0.2 % at tt with signoff sim).

Register flow
-------------

Falling edge moved by the flow's reference constraints
  After global route the stock flow writes its own copy of the constraints, which creates the clock again without
  its waveform. From then on the falling edge of tck sat at 50 ns instead of 40 ns, and the flow's final report
  showed a setup failure of 1.01 ns that the design does not have. flow/waveform.tcl reads the project's constraints
  again after global route.

A mistyped port passed the timing
  A port name mistyped in the constraints gave only a warning in OpenSTA, and the slack was still printed. The flow
  script now fails on any OpenSTA warning or error.

Logic bench
-----------

Six minutes through the wrapper
  The first logic bench through the macro's wrapper took 6 min 24 s (`make logic`). The model stepped at 0.1 ns
  while the buffer moved, at about 50 us of CPU a step in Icarus, and a tester left on the pad while the buffer
  woke up made it step at a twentieth of the pad's 1 ns time constant for the whole wake-up. The bench now steps the
  model at 1 ns, which on a 1 V channel change moves the 1 mV exit by 3.2 ns at most and leaves the final value as it
  was, and the tester is connected only around force words and lets go of the pad at every clear. The bench runs in
  about 15 s.

A clear in the time step of a falling edge
  A por that rose in the same time step as the falling edge of a load came after that edge in the bench's own
  reference, which took the load as done, so the check one time unit later found every switch open and failed twice.
  The register was right. A load's check now stands down when a clear comes before it is read.

Force mode
----------

Park reading does not track the path at 1.6 V
  The park reading (pad through Rs, the force switch and the park switch to vssa) scaled by the typical ratio of
  each level predicts the channel path within 1 % at 0.3 V and within 6 % at 0.95 V, but at 1.6 V it is 29 % low at
  ss_cold and 18 % high at ff_hot (forcepath bench). Near 0 V the path is the NMOS at full drive, which moves with
  vdda, while at 1.6 V it is mostly the PMOS at about 0.7 V of overdrive, which moves with its own threshold and
  its body effect against vdda. The channel path over the park path at 1.6 V runs from 1.46 at ff_hot to 2.43 at
  ss_cold, against 1.73 at tt, so a single table would need the spread below 1.22 to reach 10 %. Three sizings
  were tried, with these ratios at 1.6 V between ff_hot and ss_cold:

  1. the force switch at three times a channel switch (the design): ratio 1.46 to 2.43, error -28.7 to +18.1 %;
  2. the force switch at four times a channel switch (scratch copy): 1.47 to 2.48;
  3. the PMOS of sopab_tg, so of every channel and the park switch, at twice the width (scratch copy): 1.27 to
     2.04.

  None narrows the spread, since every path near 0 V is NMOS alone however the PMOS is sized. The force switch was
  later widened to ten times a channel switch for the path resistance at the crossing corners (Force path above
  5 kohm at 3.0 V and 125 C), which left the error at 1.6 V at -29.4 % (ss_cold) and +18.3 % (ff_hot), and the row
  stays open. The datasheet gives the path resistance per corner beside the ratio table, so
  the tester can bound the error at 1.6 V.

Calibration vectors lost after an operating point
  The first forcepath bench read its DC sweep after the park operating point and found no vectors, because each
  analysis opens a plot of its own. It now takes the sweep's vector by its plot name (dc1).

Power-down charge on the node when entering force
  With the first sequence the buffer powered down at the rising edge of the load that enters force while the
  channel was still closed. The power-down pulls the pair's source, and through the pair's gate capacitance about
  0.5 pC went into the observed node (forceexit bench at tt, 618 mV for some 30 ns on a node with nothing but its
  10 kohm source). The register now opens the selected switch for the high time of a load that enters or leaves
  force and recloses it with the force switch, whose path to the tester takes most of what amux holds. In a scratch
  run at tt the charge into the node fell to 0.039 pC; the force_entry row holds it to 0.1 pC.

Force path above 5 kohm at 3.0 V and 125 C
  With the force switch at three times a channel switch the path from the pad to the forced input reached 5877 ohm
  at sf_hot and 5772 ohm at fs_hot (forcepath bench at the crossing corners), because a channel switch alone reaches
  4.3 kohm there. Scratch copies gave 5179 ohm at six times and 4894 ohm at ten times. The force switch is now ten
  times a channel switch (NMOS 10/0.45 um, PMOS 20/0.4 um) with its gate driver doubled, and the path stays at
  4888 ohm at sf_hot; the loop gain, leakage, feedthrough and force rows were run again at tt, ss_cold and ff_hot.

Exit into the forced channel kicked the node
  A load that left force for the channel that was forced reclosed that channel at the falling edge that releases
  the buffer, and the waking input pair pushed about 0.48 pC into the node (a scratch copy of forceexit at tt, exit
  word for the forced channel; the committed bench then left force for another channel and did not show it). A node
  with 10 pF of its own moved by about 48 mV. A load that leaves force now parks the input whatever the word names,
  so the buffer wakes on vssa and the tester selects its channel after the exit time. The forceexit bench leaves
  force once for another channel and once for the forced one, and force_exit_charge holds the charge that crosses
  from the mux into the node to 0.1 pC (0.0033 pC at tt).

A framing slip while forced released the node
  While a node was forced, a load after other than five shifts parked, as it does in observe mode. The tester holds
  the pad, so the pad could not show the slip, while the node was released and the buffer woke against the tester
  with its sink current (design review, fifth reading). A slip while forced now changes nothing, and the logic bench
  runs tld held over two and three edges, short and long words and a load with no shift while forced.

Exit charge read through the node's source
  The first charge figure for the exit was the integral of the current through the node's 10 kohm source from the
  exit load to 5 us after it. With 10 pF on the node that integral also holds the node's return from the tester's
  1 Mohm, which pulls the node about 6 mV low through the path between the release of the source and the exit load
  (-0.066 pC at tt), and it runs against a kick that raises the node. The bench now measures the charge that
  crosses from the mux into the node with an ammeter at the node's pin, and prints the integral beside it.

