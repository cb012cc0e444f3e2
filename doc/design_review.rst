Design review
=============

The plan was read against the specification before any circuit was drawn, and a second reading added five cases.
Each case below was worked by hand; the last column names the bench or run that must show the fix. A case that is
covered only by a bench that does not exist yet is also on the pending list.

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
     - The positive secondary clamps on drv and sense return to vdda through two dpantenna in series, each in its own
       well, like the primary diodes.
     - leakage (the clamps are in its path); no ESD bench exists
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
