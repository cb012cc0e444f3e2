Design review
=============

The plan was read against the specification before any circuit was drawn, and a second reading added five cases. A
third reading covered the plan for the drawn core, the supply disturbance, the model and the logic, after the first
whole channel had met every row on the schematic, a fourth the plan for force mode, after the observe path was
signed off, and a fifth force mode as built. Each case below was worked through step by step; the last column names
the bench or run that must show the fix. A case of the specification that is covered only by a bench that does not
exist yet is also on the pending list.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 2 pF Cc with a near-threshold pair puts the crossover at 8 to 16 MHz, only 2 to 4 times below the pole of Rs
       with 50 pF, and leaves the tail 0.15 to 0.35 V at ss_cold with a 1.6 V input.
     - high
     - Pair at gm/Id of about 15 in a source-tied well, Cc of 6 pF, 4 MHz crossover.
     - loopgain pm_50p_deg and pm_min_deg; settle at ss_cold
   * - With the pair's drains one NMOS Vgs above ground, a 0.3 V input drives the pair into triode at ff_hot.
     - high
     - Folded first stage, so the pair's drains sit at the sinks' Vdsat; Cc returns to the output-side fold node.
     - offset and psrr at 0.3 V; channels
   * - With gmc close to gm1 the Ahuja loop gain flattens and rises back over 0 dB near 100 MHz at 5 pF with under 50
       degrees there, which a first-crossing bench misses.
     - high
     - gmc at least 3 gm1 at every corner; the margin is taken at every 0 dB crossing.
     - loopgain pm_5p_deg and pm_min_deg
   * - vdda up with vddl at 0 leaves every level-shifter latch at random, so several switches close and short
       observed nodes, and a shifted pd that wakes low turns the buffer on.
     - high
     - sopab_vlok forces every switch latch open and the buffer off on the 3.3 V side, and holds the register in reset
       through a level-down copy.
     - startup most_closed, both supply orders
   * - pd high, vdda at 3.0 V and the pad at 3.6 V at 125 C forward-bias a single pad-to-vdda diode (about 27 uA) and
       let the output PMOS conduct backwards.
     - high
     - Two diodevdd_2kv in series; output PMOS, its power-down switch and gate in a well that follows the higher of
       vdda and drv.
     - leakage at vdda 3.0 and 3.6 V, 125 C
   * - A tester that stops tck right after the load pulse leaves every switch open, and the buffer reads the old
       channel from the floating amux node.
     - medium
     - The new switch closes on the falling edge of the load pulse; with no channel, park holds amux at vssa.
     - channels (tck stops after every load pulse)
   * - A settle bench that steps a source behind a closed switch misses the register, the shifters and the charge of
       the opening switch.
     - medium
     - settle changes channel through the register, timed from the load edge, up and down at both ends of the range.
     - settle
   * - A start-up bench that ramps vdda with pd high can miss a start-up circuit that acts only early in the ramp.
     - medium
     - Ramps of 1 us and 1 ms with pd low, pd release after full discharge and after a 100 ns pulse, both orders.
     - startup
   * - The 125 C off-current of a wide output device can lie anywhere from 1 to 300 nA.
     - medium
     - Output devices at L of 1 um or more, sized against the leakage bench.
     - leakage at ff_hot
   * - Break-before-make taken at half of vdda on the gates overstates the gap, since a 0.3 V channel's NMOS conducts
       down to about 1.1 V on its gate.
     - low
     - The gap is taken where either device starts to conduct at its channel's voltage, with the kit's lowest
       thresholds.
     - channels bbm_gap_ns
   * - 28 dB of loop gain at 100 kHz with 0 dB of open-loop supply gain misses the 30 dB rejection row.
     - low
     - Open-loop supply gain of -20 dB or less, bias lines decoupled to their own rail.
     - psrr at ss_cold

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - While vddl ramps over 1 ms, the monitor can release near 0.8 V before a shifter pull-down can flip a latch at
       about 0.95 V, so two latches that woke on close their channels for about 0.1 ms.
     - high
     - The monitor resets every switch latch with its own NMOS instead of only gating its output.
     - startup: channel 5's latch woken closed with vdda up, vddl at 0 for 20 us and then ramped over 1 ms
   * - An unpowered chip with a positive ESD pulse on the pad: p-type secondary clamps returned to the switched pad
       well rise with the pad and take no current, so the gate behind Rsn sees the pulse.
     - high
     - The positive secondary clamps on drv and sense return to vdda through two diodes in series, like the primary
       diodes. The dpantenna first used there were replaced after the third reading (forward model, below).
     - esd; leakage
   * - With tck at 200 kHz, the new channel closes 2.5 us after the load edge, so a reading at 2 us takes the old
       node from the floating amux.
     - medium
     - The datasheet gives a longest load-pulse high time of 500 ns and says that the channel connects when tck falls;
       settle runs every change once more with a 500 ns load pulse.
     - settle
   * - A gap measured at a slow clock hides an overlap at the shortest 40 ns tck high time.
     - medium
     - channels runs every load pulse at exactly 40 ns high, at every corner.
     - channels bbm_gap_ns
   * - In power-down the output PMOS gate is pulled to the switched well, and the first stage's PMOS cascode whose
       drain is that net forward-biases into vdda.
     - high
     - A series PMOS in the switched well separates the first stage from the output gate and opens in power-down.
     - leakage; loopgain includes the device

Third reading
-------------

Figures in the last column come from `signoff run signoff/sopab.toml` on 2026-12-25, with the core simulated from
its extracted layout and the other blocks from their schematics, as tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - A 60 mVpp disturbance on vdda at 30 dB of rejection leaves almost 1 mV at the pad, so a settle figure taken
       under disturbance has no band left for the step.
     - high
     - Fixed. The binding settle row stays on a quiet supply. A row of our own holds the pad within 1 mV of its
       final value 2 to 4 us after a 1 V change up and down with 20 mVpp at 16 MHz, 20 mVpp at 48 MHz and
       20 mVpp at 50 kHz on vdda, and the datasheet gives the tolerated disturbance per band.
     - disturb: 0.43 / 0.42 / 0.45 mV; settle 0.94 / 1.14 / 0.80 us
   * - Above crossover the supply gain is set by the output gate's capacitance to vssa against Cc, and more tracking
       capacitance or less gm2 costs phase margin at 50 pF.
     - high
     - Still open and listed. Three recorded attempts (doc/failures.rst, Supply rejection above crossover) found
       the cascode gate line following vdda to be the larger cause. Shared cascode drains, 8 pF on vcn and Cc of
       12 pF with the first stage doubled give 27 dB at worst on the extracted core, short of our own 30 dB aim.
       The 50 pF margin rose meanwhile.
     - psrr worst_db: 27.1 / 27.4 / 26.5 dB, pending; loopgain pm_50p 72.1 / 75.7 / 67.7 deg
   * - A model with only a crossover, a second pole and a hard slew limit cannot place the last 1 mV exit of a
       ringing step within 10 %.
     - medium
     - Fixed. The model's crossover and output pole pair are fitted to the measured loop gain, with the pole of
       Rs and the load at its measured place. A rise is tail-limited through a tanh, a fall is clipped without
       rounding, and the input pair's gate-source capacitance couples amux to the tail node. All four changes are
       compared one by one.
     - model settle_error_pct: 2.6 / 2.1 / 5.4 %; at tt with 18, 20 and 22 pF 2.2, 2.6 and 7.0 % (`make
       model-loads`)
   * - A first-order supply term fitted at 100 kHz makes the model gain supply ripple at 100 MHz.
     - medium
     - Fixed. The open-loop supply gain at 10 MHz is added at drv inside the loop, and the gain at 1 Hz at the
       input, so the rejection falls with the loop gain and levels off at the output stage's figure.
     - model psrr differences at 100 kHz, 1 MHz and 10 MHz: within 1.7 dB at every corner
   * - The plan and the first datasheet said that every switch opens at the load edge, but a load of the channel that
       is already selected leaves its switch closed, as the register is written.
     - low
     - Fixed in the datasheet. The register is right: opening and closing the same switch would drop the channel
       for a gap with nothing to gain. The logic bench checks that such a switch stays closed.
     - logic: failures 0 of 10464 checks
   * - The procedure promised the pad within 1 mV of the channel, but the offset keeps most parts further off.
     - medium
     - Fixed in the datasheet: the pad is within 1 mV of its final value, which differs from the channel by the
       offset.
     - offset: mean plus and minus 3 sigma -3.65 / 3.41 mV at tt (50 samples)
   * - The positive secondary clamps were dpantenna, modelled for reverse bias only, so no simulation showed the
       input gate during a discharge into the unpowered pad.
     - high
     - Fixed. Two diodevdd_2kv in series on drv and on sense, and an NMOS clamp from each to vssa turned on by an RC
       trigger on vdda. The esd bench discharges 2 kV (100 pF through 1.5 kohm) of each polarity into the unpowered
       macro with a rail clamp on vdda outside it, and holds the peaks to the hv devices' 5.3 V drain breakdown
       (SG13G2 Process Specification, sections 2.4 and 2.5).
     - esd gate_v: 2.76 / 2.48 / 3.17 V; drv_vssa_v 3.02 / 2.88 / 3.31 V; drv_vdda_v 2.90 / 3.07 / 2.74 V
   * - The output sink had 7 to 14 mV of Vds above Vdsat with the pad at 0.3 V at the hot corners.
     - medium
     - Fixed. The sink runs from its own diode at 0.5 uA per square. The op bench reads every amplifier device's
       margin through replicas fed from the core's node voltages.
     - op sink_margin_mv: 158 / 187 / 112; sat_margin_mv 157 / 115 / 166; loopgain dc_gain_db 99.9 / 102.4 /
       92.7 dB; crossing corners in doc/crossings.rst
   * - The start-up figure passes with a bias that never starts, and every static bench forces the running state.
     - medium
     - Fixed. The start-up bench reads the bias branch current 10 us after every event through a replica of the
       reference diode, against 2 to 8 uA, and the bias bench holds the core's supply current after a 1 us ramp
       to 150 to 600 uA. Scratch copies of the schematic with the start-up device xmsu cut failed both rows. A
       planted patch of the bias schematic no longer reaches the simulations, which take the core from its layout,
       so the planted circuit fault sits in the pad network.
     - startup bias_ua: 4.19 / 2.96 / 6.17 uA; bias idd_ua 204 to 430 uA over -40 to 125 C
   * - The leakage bench closed park in power-down, which the register never does.
     - low
     - Fixed. Every select and park are driven low.
     - leakage: 41.9 / 37.6 / 53.5 nA
   * - On pd release with the input parked, the pad jumped to 1.42 V at ff_hot with 5 pF.
     - low
     - Fixed. The tail and the output gate are held off until the start-up node rises.
     - startup wake_pad_mv with 5 pF: 27.5 / 40.1 / 32.7 mV

Fourth reading
--------------

After the observe path was signed off, the landed circuits, benches, model, register and flow were read again with
short runs at one corner in scratch copies, and the plan for force mode and the further drawn blocks was read by
hand. The cases below were checked against the files before the plan was changed. Force mode was then built to the
changed plan. Figures in the last column come from `signoff run signoff/sopab.toml` on 2026-12-26, with the core
simulated from its extracted layout and the other blocks from their schematics, as tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The shift register was not cleared by a load, and force would be the first bit shifted. A four-bit word
       after a load of ch1, or one extra edge on a five-bit word, leaves an old bit in the force position, and the
       tester reads a plausible, wrong value through the path.
     - high
     - Fixed. A load acts only after exactly five shifts since the last load or clear, and any other count parks
       the input, so the slip shows as a pad below 0.3 V. A planted copy of the register without the count
       (unframed_load) fails the logic bench.
     - logic: failures 0 of 16031 checks; the four-bit word, the extra edge, the short word and tld held over
       several edges are directed cases
   * - A force word after another force word for a different channel kept the force switch closed while the new
       channel closed, so a 0.3 V node met an amux held at 1.5 V.
     - high
     - Fixed. Force acts only on the present selection, and a force word for anything else is an observe word.
       The tester observes, matches its source, connects and then forces. The force switch cannot meet a newly
       closed channel. The buffer's power-down, which the first build of this sequence did with the channel
       closed, put 0.5 pC into the node, so the channel now opens for the high time of a load that enters or
       leaves force.
     - logic (force on another channel acts as observe); forceexit most_closed: 1 / 1 / 1; entry_pc: 0.027 /
       0.029 / 0.028 pC
   * - Keeping the bias and first stage alive in force mode needs new ports on the drawn core, and the exit still
       waits for the sink gate to recharge.
     - high
     - Fixed. The core is powered down in force exactly as with pd (pd_h is pd or hold, shifted), so the drawn
       core keeps its ports and its layout. The force switch's PMOS has a well of its own that follows the higher
       of vdda and drv. Leaving force is a wake-up. The force switch is ten times a channel switch, wider than the
       two to four times first planned, since a channel switch alone reaches 4.3 kohm at sf_hot (Design failures,
       Force path above 5 kohm at 3.0 V and 125 C).
     - forceoff off_na at 125 C: 12.8 / 11.0 / 18.2 nA; forceexit exit_us: 5.17 / 7.31 / 3.87 us; leakage with
       the force switch: 42.6 / 37.9 / 55.7 nA; force_well fault fails leakage
   * - The model's ports were one-way reals, so neither pad nor ain could be driven from two sides, and a node
       that fights the tester could not be settled.
     - medium
     - Fixed. One-way Thevenin ports: the tester's voltage and resistance come in on ports of their own, and each
       channel gives a force voltage and resistance. The fighting node runs on the model and on the transistors.
     - forcepath node_error_mv: 0.55 / 0.95 / 0.38 mV; model force_node_error_mv: 0.96 / -2.64 / 2.42 mV
   * - One datasheet resistance per corner leaves about 0.9 kohm of doubt in an impedance measurement, 45 % on a
       2 kohm node.
     - medium
     - Built as planned. Forcing the park selection closes the force switch with park, a transmission gate sized
       like a channel switch, and the datasheet gives the ratio of the channel path to the park reading at each
       level. At 1.6 V the ratio does not track, because the park path near 0 V is the NMOS alone and the path at
       1.6 V mostly the PMOS. Three sizings were tried (Design failures, Park reading does not track the path at
       1.6 V), and the row stays on the pending list.
     - forcepath calibration_pct: 0.0 / -29.4 / 18.3 % (pending); path_ohm: 2983 / 3759 / 3026 ohm
   * - The drawn pad network cannot pass LVS through Magic, since the kit's ESD diodes need an extracted netlist of
       our own with wiring capacitance, and a mux drawn with the monitor and the power-down shifter inside would
       not match the sopab_mux schematic.
     - high
     - Plan changed, not built yet. The pad network stays a schematic. Where a drawing groups blocks, the schematic
       gains a level that groups them the same way, and a drawn parent replaces its children on the cell list.
     - nothing yet; the mux and the monitor are drawn next, each with a configuration of its own
   * - The model matched only at the 20 pF it was fitted at: with 50 pF its falls settled 34 % early, and its slew
       figures came from the changes that the agreement row compares.
     - medium
     - Fixed. The falling slew follows the sink current over the load and the capacitance at drv, and the
       output pole pair follows the load by a law fitted at 10, 20 and 40 pF. Every parameter comes from block runs
       at 20 pF, so the rows at 5 and 50 pF test the model away from its fit.
     - model settle_error_pct at 5, 20 and 50 pF: 5 pF 1.8 / 1.7 / 3.5 %; 20 pF 2.6 / 2.0
       / 4.0 %; 50 pF -2.3 / 2.0 / 7.5 %
   * - The model did not drop into a chip simulation: it had the inner enables for ports, treated an unknown
       input as open, always drove the pad, and stepped every 0.1 ns even in power-down. T_WAKE was typed in and VOS
       had no spread.
     - medium
     - Fixed. model/sopab.sv has the macro's pins and holds the register, a model of the vddl monitor and the
       model. An unknown pin shows on driven, the model steps only while the buffer moves, T_WAKE comes from a
       power-down release of the transistors at the corner (2.47 / 4.51 / 1.26 us), and VOS_SIGMA with SEED draws
       a part's offset.
     - model tests; logic bench through the wrapper; `make model-speed` in the model note
   * - The procedure promises 2 us for any load from 5 to 50 pF, but only 20 pF was a row; at 50 pF and ss_cold a
       change takes 1.38 us.
     - medium
     - Fixed. Rows of our own hold the settle bench's changes at 5 and 50 pF to 2 us.
     - settle at 5 pF: 0.95 / 1.15 / 0.81 us; at 50 pF: 1.12 / 1.38 / 0.92 us
   * - The logic bench's decode was the RTL's line copied, its level check compared the pad with whichever switch
       was closed, and the reset test sampled three instants a case.
     - low
     - Fixed. The bench's reference is a typed-out channel table with its own shift count, the pad is held to the
       voltage of the channel that the word asks for, and the reset test watches every output at every change from
       the clear to 500 ns after its release.
     - logic: failures 0 of 16031 checks; reset: 0 unknown outputs over 2406 starting states

Fifth reading
-------------

Force mode as built was read again, looking for failures at its limits, its errors and its mode changes, with four
cases run at tt on scratch copies of the force benches with the core extracted, and the procedure followed on a node
with 10 pF and with 100 pF of its own. Two bench cases of the fourth reading are recorded here as well, since they
were repaired with these. Figures in the last column come from `signoff run signoff/sopab.toml` on 2026-12-26, with
the core simulated from its extracted layout and the other blocks from their schematics, as tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Leaving force with a word that names the forced channel, the commonest exit, reclosed that channel at the
       falling edge that releases the buffer, and the waking input pair pushed 0.48 pC into the node, about 48 mV
       on a node with 10 pF of its own. The forceexit bench left force for another channel and hid it.
     - high
     - Fixed. A load that leaves force parks the input whatever the word names, so the buffer wakes on vssa, and the
       tester loads its channel 10 us after the exit. The forceexit bench leaves force once for another channel and
       once for the forced one, and a row of our own holds the charge that crosses from the mux into the node. A
       planted register that takes the word's selection on an exit (exit_selects) fails the logic bench.
     - forceexit exit_charge_pc: 0.0033 / 0.0032 / 0.0038 pC; exit_us: 5.17 / 7.13 / 2.47 us; reload_us: 0.45 /
       0.44 / 0.35 us
   * - The model left force in 2.96 us against the transistors' 5.17 us at tt, because T_WAKE was the bias within
       5 %, not the pad within 1 mV, and no row compared the exits.
     - medium
     - Fixed. T_WAKE is the time from the release of hold to the pad within 1 mV of its final value with park
       closed, from the model bench's own transistor run, and the model follows the pad onto its parked level along
       a tail fitted to that run. A row of our own compares the model's force exit with a transistor force exit that
       the same bench runs.
     - model force_exit_error_pct: 0.20 / 0.20 / 0.28 %; T_WAKE 5.15 / 7.32 / 2.43 us
   * - While a node was forced, a load after other than five shifts parked. The pad is held by the tester, so the
       slip could not show, while the node was released and the buffer woke against the tester.
     - medium
     - Fixed. While force is held, a load after any other count changes nothing; pd and the monitor still clear.
       The datasheet says that a slipped exit word shows as a pad that stays at the node's level. A planted register
       whose slip rule misses a long word (slip_long_word) fails the logic bench.
     - logic: failures 0 of 17629 checks; tld over two and three edges, short and long words and a load
       with no shift while forced are directed cases
   * - Forcing with vdda at 3.0 V and the pad at 3.6 V turns on every unselected channel's PMOS, whose gate sits at
       vdda, and each unselected input takes microamps. The datasheet gave no pad limit in force.
     - medium
     - Stated. The forceiso bench runs a macro on a 3.0 V vdda with the pad swept to 3.6 V, and the datasheet gives
       the highest pad voltage at which an unselected input behind 10 kohm takes less than 100 nA. Making the
       unselected gates follow the higher of vdda and amux would also need their wells to follow, since the drains
       on amux would forward-bias into a well on vdda.
     - forceiso pad_limit_v: 3.40 / 3.51 / 3.24 V; iso_current_na at 3.6 V: 5173 / 1323 / 12670 nA
   * - The procedure sets the source to the pad reading, which carries the buffer's offset, while the bench set it
       to the node's true voltage, which no tester knows.
     - low
     - Fixed. The bench sets the source to the reading plus and minus 15 mV, on a node with 10 pF of its own.
       force_entry now holds the transient beyond the static step, as charge on the node's 10 pF, and the datasheet
       gives the static step as the offset's share of the divider of the node's source and the path.
     - forceexit entry_pc: 0.062 / 0.075 / 0.050 pC; static step at +15 mV: 12.4 / 12.6 / 12.0 mV
   * - The switch-body fault moved the transistors' settling, not the model's, and its patch said the model did
       not see it while r_on and c_in moved.
     - low
     - Fixed. Partly. The patch stands in two entries whose comments say what moves. model_switch_body fails
       model_reading, from a short bench of operating points that reads every channel on the model and on the
       transistors: the open switches at the lowest inputs clamp amux and read a 1.6 V channel as 1.344 V, which the
       model has no junction for. switch_body fails the function row at typical. The planted open start-up kick
       against bias_current is not built yet; it belongs to the layout script and comes with the drawn blocks.
     - faults: model_switch_body and switch_body caught (reading_error_mv and worst_error_mv 255.8 at tt)
   * - The feedthrough row asks for 1 Vpp and the bench was a small-signal AC run. The disturb bench loaded its
       first word 3.2 us after the pd release, and its final-value window held the next word's clocks. The
       datasheet tolerated a 2 Vpp tone at 100 kHz, outside the supply range.
     - low
     - Fixed. A transient of 1 Vpp at 1 MHz with the amplitude correlated over five whole periods; the first word
       10 us after the release and the final value read before the next word; tones capped at the supply range.
     - feedthrough ft_db: -88.6 / -88.8 / -88.3 dB; disturb: 0.43 / 0.42 / 0.45 mV
   * - Four datasheet statements were wider than their runs: nodes up before vdda, the rejection table's 20 pF, the
       force path at slow, 3.0 V and 125 C, and the 40 ns load pulse.
     - medium
     - Stated.
     - no bench; documents only
