Sopab datasheet
===============

Sopab puts one of eight internal nodes of the chip on one analog pad for the production tester. A serial register
in the 1.2 V domain picks the channel, level shifters drive eight transmission gates on the 3.3 V side, and a
unity-gain buffer (a two-stage OTA with a PMOS input pair and Ahuja compensation) drives the pad through a series
resistor and the ESD network. The buffer senses at the pad, after the series resistor. With en = 0 the buffer input
is parked at vssa, and with pd high every switch is open and the pad is high impedance. A vddl monitor holds the
switches open, the buffer off and the register in reset while the logic supply is missing.

In force mode the path runs the other way. The buffer is powered down, a force switch joins drv to amux, and the
tester drives the selected node from the pad through Rs, the force switch and the channel switch.

::

    ain0..7 --(10 kohm)--[sopab_tg x 8]--+-- amux --> sopab_ota --> drv --[Rs]--+-- pad --> tester 5 to 50 pF, 1 Mohm
                                          |   |            ^          |         |
                     vssa --[park, tg]----+   +--[force]---|----------+         |    ESD diodes and clamps on
                              ^ en, enb                    +---- sense --[Rsn]--+    pad, drv and sense
                        sopab_ls x 10                   sopab_bias (beta multiplier, start-up)
                              ^ sel[7:0], park, frc           ^ pd_h = pd or hold
    tck tdi tld pd --> sopab_tap (1.2 V)      sopab_vlok: vddl monitor, holds switches open and the register in reset

The buffer and its bias (sopab_core) are drawn and every figure below that involves them is simulated from the
extracted layout. The mux, shifters, monitor and pad network are simulated from their schematics with junction areas
and estimated wire loads. The register is RTL; it acts in every macro bench through ngspice's d_cosim with Icarus.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 58

   * - Port
     - Domain
     - Direction
     - Function
   * - vdda, vssa
     - 3.0 to 3.6 V
     - supply
     - analog supply and ground
   * - vddl
     - 1.08 to 1.32 V
     - supply
     - logic supply; ground shared with vssa
   * - ain0 to ain7
     - 0.3 to 1.6 V
     - analog in
     - observed nodes, up to 10 kohm source impedance; they must come up with vdda or after it (Tester procedure,
       step 1)
   * - pad
     - 0.3 to 1.6 V
     - analog out
     - to the tester, 5 to 50 pF in parallel with 1 Mohm; high impedance with pd high, and may then sit anywhere
       from 0 to 3.6 V. In force mode it is an input, driven by the tester from 0.3 to 1.6 V
   * - tck
     - 1.2 V
     - in
     - tester clock, 10 MHz at most, high time 40 ns at least
   * - tdi
     - 1.2 V
     - in
     - serial data, MSB first, sampled on the rising edge of tck
   * - tld
     - 1.2 V
     - in
     - load strobe, sampled on the rising edge of tck
   * - pd
     - 1.2 V
     - in
     - power-down, active high, asynchronous; clears the register

Port timing
-----------

The register's inputs are timed against tck, and its outputs go to the level shifters of the 3.3 V side. The
flow's constraints (flow/constraint.sdc) hold exactly these figures at the slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Port
     - Timing
   * - tck
     - 10 MHz at most (100 ns period), high time 40 ns at least; the load pulse's high time is 40 to 500 ns
   * - tdi, tld
     - valid from 10 ns before to 10 ns after each rising edge of tck
   * - pd
     - asynchronous; the tester waits 10 us after releasing it before the first clock
   * - sel[7:0], park, frc, hold (inner)
     - settled within 10 ns of the tck edge that launches them, so that with the level shifter's 20 ns at least
       10 ns of the 40 ns break-before-make gap remains

Tester procedure
----------------

1. Bring up vdda and vddl in either order, with any ramp from 1 us to 1 ms. While vddl is missing the macro holds
   every switch open, the buffer off and the register in reset. The observed nodes must come up with vdda or after
   it. A node that is up while vdda is missing turns on the channel switches' PMOS, whose gates and wells then sit
   near vssa, and joins the nodes to one another and to the pad.
2. Release pd and wait 10 us. The supply current settles within the startup row's time after the release or after
   the end of a supply ramp, and until the bias is up the output stage is held off, so the pad stays below 0.3 V
   (wake_pad row, 5 pF).
3. Shift the five-bit word {force, en, ch[2:0]} into tdi, MSB first, with tld low, one bit on each rising edge of
   tck. For observation force is 0. en = 0 parks the buffer input at vssa, so the pad reads below 0.3 V. A load
   acts only when exactly five bits were shifted since the last load, pd or power-on, and any other count parks the
   input, so a framing slip shows at once as a pad below 0.3 V. While a node is forced, such a load changes nothing
   (Force mode below).
4. Hold tld high for one rising edge of tck. The closed switch opens at that edge, and the new channel connects when
   tck falls again, so the tck high time of the load pulse is also the break-before-make gap. Loading the channel
   that is already selected leaves its switch closed.
5. Keep the high time of that load pulse between 40 ns and 500 ns. Within that range the pad is within 1 mV of its
   final value 2 us after the rising edge of the load pulse. The settle bench runs every change at 500 ns high,
   which closes the channel 460 ns later than the shortest pulse on the same change, and the model bench's
   transistor runs print the same changes at 40 ns. A longer high time delays the connection by as much; no bench
   runs it. The final value differs from
   the channel's voltage by the buffer's offset (offset row below), so a reading compares against the channel within
   that offset, not within 1 mV.
6. tck may stop after the load pulse; the channel stays connected.
7. Setting pd opens every switch at once and makes the pad high impedance.

Observing a node
----------------

Closing a channel joins the node to amux, which still holds the previous channel's voltage and the buffer's input
capacitance, so the node takes a share of that charge and steps before its source restores it. The pad follows the
node, and settles within 1 mV once the node has recovered. The node_bump bench gives every observed node 10 kohm
with 10 pF and then with 100 pF to ground, as a decoupled bias or reference node, and closes its channel after a
channel 1 V away, up and down, with a 40 ns load pulse. The new channel closes when tck falls, so a longer pulse
delays each settling time below and the force_exit and force_reload times by its extra high time, and leaves as much
less of the 2 us before the disturbance row's window.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Node with 10 kohm and
     - tt
     - ss_cold
     - ff_hot
   * - 10 pF: largest step of the node
     - -38.3 mV
     - -36.9 mV
     - -40.2 mV
   * - 10 pF: pad within 1 mV after the load edge
     - 0.61 us
     - 0.73 us
     - 0.50 us
   * - 100 pF: largest step of the node
     - -4.23 mV
     - -4.09 mV
     - -4.42 mV
   * - 100 pF: pad within 1 mV after the load edge
     - 0.50 us
     - 0.68 us
     - 0.37 us

The step is the node's largest distance from its source within 2 us of the load edge. In a scratch run of the
bench at tt with 100 pF that kept the waveforms, the node was back within 0.7 mV of its source 0.3 us after the load
edge, faster than its own 1 us time constant, because the input pair's gate charge goes back while the pad slews
towards the node. A node with more capacitance steps less, in proportion, and a node with none is the case of the
settle rows. The figures come from the node_bump bench of the CI run on 2026-12-26, with the core from its
extracted layout and the mux from its schematic. Rows of our own, node_bump_10p and node_bump_100p, hold the
settling to 2 us.

Force mode
----------

In force mode the tester drives the selected node from the pad, to override a bias or reference node or to measure
its impedance with the tester's own source and meter. The buffer is powered down exactly as with pd, so drv is
high impedance, and the force switch (sopab_force) joins drv to amux. The path from the pad is Rs, the force switch
and the channel switch. The force switch is a transmission gate ten times as wide as a channel switch. Its PMOS
sits in a well of its own that follows the higher of vdda and drv, and its gate is driven to that well, so the
switch stays open with the pad at 3.6 V over a 3.0 V vdda while the buffer is down.

1. Observe the node as above and read the pad.
2. Set the tester's source to the reading and connect it to the pad.
3. Load the force word {1, 1, ch} for the channel that is selected now. A force word for any other channel acts as
   an observe word of that channel, so the force switch never meets a newly closed channel. The load's rising edge
   powers the buffer down and opens the channel switch for the high time of the load pulse, and its falling edge
   closes the channel and the force switch together. The power-down of the buffer does not reach the node
   (force_entry row). The reading carries the buffer's offset, so the node moves once by the offset times the
   node's share of the divider of its source and the path, R_node / (R_node + R_path), with the tester's own
   source resistance in the path. For a 10 kohm node at 0.6 V and a source 15 mV off, the forceexit bench gives
   12.4, 12.6 and 12.0 mV at tt, ss_cold and ff_hot, about 0.83 of the offset.
4. Force the node anywhere from 0.3 to 1.6 V. While the tester drives, the node sits at the source voltage less
   the path's drop, the current times the path resistance below.
5. Disconnect the source from the pad before the load pulse that leaves force. Until that load, the tester's own
   load hangs on the node through the path, and its 1 Mohm pulls a 10 kohm node at 0.6 V about 6 mV low, so keep
   that interval short.
6. Load any observe word to leave force. Its rising edge opens the force switch and the forced channel, and its
   falling edge closes park and releases the buffer, whatever channel the word names. The buffer wakes with its
   input on vssa, so the charge of its waking input pair goes to vssa, and the node that was forced sees only the
   charge of its opening switch (force_exit_charge row, at most 0.1 pC). The pad falls below 0.3 V and is within
   1 mV of its final value within the force_exit row's time, at most 10 us.
7. Wait 10 us after the exit load, then load the observe word of the channel wanted. It settles as any channel
   change. Loading the forced channel again shares amux's charge with the node, as in Observing a node below.

While force is held, a load after any other count than five shifts (tld held over two edges, a short or a long
word) changes nothing, so a slip never releases the node behind the tester's back. pd and the vddl monitor still
release it. A slip of the exit word therefore leaves the node forced, and shows as a pad that still reads the node
through the path, instead of falling below 0.3 V, after the exit time; shift the exit word again. A slip of the
force word in step 3 parks the input with the buffer still running, and the buffer's sink then pulls against the
source with about 130 uA, far more than the node's own current.

The forced range is the observed range. The channel switches' PMOS wells sit on vdda, so a node cannot be forced
above vdda. Above vdda the unselected channels' PMOS, whose gates sit at vdda, start to conduct from amux into
their inputs, so the pad has a limit in force. The forceiso bench drives the pad of a macro on a 3.0 V vdda, forced
on a 10 kohm node at 1.6 V, and finds the highest pad voltage at which the largest current into an unselected input
behind 10 kohm stays below 100 nA:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - vdda at 3.0 V
     - tt
     - ss_cold
     - ff_hot
   * - Highest pad voltage in force, under 100 nA into an unselected input
     - 3.40 V
     - 3.51 V
     - 3.24 V
   * - Current into an unselected input with the pad at 3.6 V
     - 5.2 uA
     - 1.3 uA
     - 12.7 uA

Keep the pad at or below 3.2 V in force with vdda at 3.0 V, that is no more than 0.2 V above vdda. These figures come
from the forceiso bench of the CI run on 2026-12-26, with the core from its extracted layout, and were run with
vdda at 3.0 V only.

The path resistance depends on the level and on process, supply and temperature. The force_path row gives its
largest value from 0.3 to 1.6 V at each corner, with 10 uA either way:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - tt
     - ss_cold
     - ff_hot
   * - Largest path, pad to the forced input
     - 2983 ohm
     - 3759 ohm
     - 3026 ohm

These figures come from the forcepath bench of the CI run on 2026-12-26, with the core from its extracted layout
and the mux from its schematic. At the crossing corners run outside CI the path reaches 4888 ohm (sf_hot, 3.0 V and
125 C; note Crossing corners and mismatch). With slow transistors at 3.0 V and 125 C it exceeds the force_path row's
5000 ohm.

To measure this part's own path, select park (word {0, 0, 0}), load the force word {1, 0, 0}, and push 10 uA into
the pad. The force switch and the park switch, a transmission gate sized like a channel switch, then carry the
current to vssa, and the pad voltage over the current is the park reading. The channel path at a level is the park
reading times the ratio below, taken from the typical corner (forcepath bench at tt, where the park reading is 1716
ohm). Near 0 V the park path is the NMOS alone, so the ratio grows with the level.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Level
     - Channel path over park reading
     - Channel path at tt
   * - 0.3 V
     - 1.074
     - 1844 ohm
   * - 0.95 V
     - 1.362
     - 2337 ohm
   * - 1.6 V
     - 1.732
     - 2973 ohm

The prediction holds to 0.7 % at 0.3 V and to 6.2 % at 0.95 V at ss_cold and ff_hot. At 1.6 V the path is mostly the
PMOS, which the park reading does not see, and the prediction is off by -29.4 % at ss_cold and +18.3 % at ff_hot
(force_calibration row, pending): use the path table above to bound the error there.

Electrical figures
------------------

Each row of the specification and each of our own, with the figure nearest its limit over tt, ss_cold and ff_hot
(and over every sample, temperature or supply that the row runs), the corner where it occurs and what was
simulated. The README's results table gives every corner. A row marked pending or missed is on signoff/pending with
its reason.

.. figures: written by doc/results.py from the signoff reports; edit that script, not this table

From `signoff run signoff/sopab.toml`, `signoff run signoff/sopab_core.toml`, run on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 16 40 14 12 18

   * - Row
     - Figure
     - Limit
     - Worst
     - Where, from
   * - settle
     - channel change through the register between channels 1 V apart, from the load edge to within 1 mV of the final value, 10 kohm sources, 20 pF and 1 Mohm at the pad, worst of four changes up and down at both ends of the input range
     - at most 2 us
     - 1.134 us
     - ss_cold, extracted core
   * - pm_5p
     - loop phase margin with 5 pF and 1 Mohm at the pad
     - at least 55 deg
     - 81.85 deg
     - ff_hot, extracted core
   * - pm_50p
     - loop phase margin with 50 pF and 1 Mohm at the pad
     - at least 55 deg
     - 67.7 deg
     - ff_hot, extracted core
   * - psrr_dc
     - rejection of the 3.3 V supply at the pad, DC
     - at least 60 dB
     - 91.44 dB
     - ff_hot, extracted core
   * - psrr_100k
     - rejection of the 3.3 V supply at the pad, 100 kHz
     - at least 30 dB
     - 59.42 dB
     - ss_cold, extracted core
   * - psrr_1m
     - rejection of the 3.3 V supply at the pad, 1 MHz
     - at least 30 dB
     - 41.07 dB (stretch row)
     - ss_cold, extracted core
   * - offset
     - untrimmed input-referred offset from mux input to pad, the largest of 0.3, 0.95 and 1.6 V inputs in each sample
     - within 15 mV
     - -5.036 mV
     - tt, 3sigma of 50 samples, extracted core
   * - feedthrough
     - 1 Vpp at 1 MHz on an open channel through 10 kohm, seen at the pad while another channel is selected
     - at most -50 dB
     - -88.28 dB
     - ff_hot, extracted core
   * - leakage
     - largest pad current when powered down, pad swept from 0 to 3.6 V, at both ends of the analog supply
     - at most 100 nA
     - 55.73 nA
     - ff_hot temp=125 vdd=3.0, extracted core
   * - power
     - both supplies, a channel selected and the buffer settled, taken from a transient
     - at most 1.2 mW
     - 0.9595 mW
     - tt, extracted core
   * - function_tt
     - each of the eight channels, selected through the serial register, read at the pad 3 us after load
     - at most 15 mV
     - 0.006 mV
     - tt, extracted core
   * - function
     - each of the eight channels, selected through the serial register, read at the pad 3 us after load
     - at most 15 mV
     - 0.018 mV
     - ss_cold, extracted core
   * - break_before_make
     - shortest time between one switch ceasing to conduct and the next starting, taken from the gate voltages where either device conducts at its channel voltage
     - at least 10 ns
     - 40.94 ns
     - tt, extracted core
   * - stability
     - lowest loop phase margin over every 0 dB crossing, at 5, 10, 20 and 50 pF and a 50 pF tester cable, with the pad's ESD and bond-pad capacitance
     - at least 55 deg
     - 67.68 deg
     - ff_hot, extracted core
   * - startup
     - longest of 1 us and 1 ms supply ramps and power-down releases until the bias current is within 5 % of its final value
     - at most 10 us
     - 5.759 us
     - ss_cold, extracted core
   * - one_channel_at_most
     - most switches conducting at once while either supply comes up first and while pd toggles, observed nodes supplied from vdda
     - at most 1
     - 1
     - tt, extracted core
   * - model_agreement
     - real-number model's 1 mV settling time against the transistors' at the same corner, extracted once drawn
     - within 10 %
     - 4.054 %
     - ff_hot, model against extracted core
   * - logic_bench
     - failed checks of the self-checking bench around the model
     - at most 0
     - 0
     - no corner, RTL and model
   * - logic_checks
     - checks made by the self-checking bench
     - at least 100
     - 17629
     - no corner, RTL and model
   * - logic_reset
     - outputs unknown after reset
     - at most 0
     - 0
     - no corner, RTL
   * - flow_setup
     - worst setup slack over the slow and fast corners
     - at least 0 ns
     - 8.335 ns
     - no corner, routed register
   * - flow_hold
     - worst hold slack over the slow and fast corners
     - at least 0 ns
     - 0.1906 ns
     - no corner, routed register
   * - flow_violations
     - routing and DRC violations of the routed register
     - at most 0
     - 0
     - no corner, routed register
   * - force_exit
     - from the load edge that leaves force to the pad within 1 mV of its final value with the input parked, 20 pF, 40 ns load pulse, a wake-up of the buffer, worst of an exit word for another channel and one for the forced channel
     - at most 10 us
     - 7.132 us
     - ss_cold, extracted core
   * - force_entry
     - a node with 10 pF of its own behind 10 kohm, the tester's source at the pad reading plus and minus 15 mV: the node's largest excursion outside the static step times 10 pF, worst of both entries
     - at most 0.1 pC
     - 0.07485 pC
     - ss_cold, extracted core
   * - force_exit_charge
     - charge that crosses from the mux into a node with 10 pF of its own from the exit load to 5 us after it, exit word for the forced channel
     - at most 0.1 pC
     - 0.003795 pC
     - ff_hot, extracted core
   * - force_reload
     - the forced channel observed again 10 us after the exit load, from that load edge to the pad within 1 mV of its final value, 20 pF, 40 ns load pulse, so the buffer is fully up
     - at most 2 us
     - 0.4464 us
     - tt, extracted core
   * - force_most_closed
     - most channel and park switches conducting at once while entering and leaving force through the register, park with the force switch counted twice
     - at most 1
     - 1
     - tt, extracted core
   * - disturbance
     - pad's largest distance from its final value 2 to 4 us after a 1 V channel change up and down, 40 ns load pulse, with 60 mVpp on vdda (16 and 48 MHz tones of 20 mVpp each and 20 mVpp at 50 kHz)
     - at most 1 mV
     - 0.4543 mV
     - ff_hot, extracted core
   * - settle_5p
     - the settle bench's channel changes of 1 V with the smallest tester load, 5 pF and 1 Mohm, since the tester procedure promises 2 us at every load
     - at most 2 us
     - 1.145 us
     - ss_cold cload=5p, extracted core
   * - settle_50p
     - the settle bench's channel changes of 1 V with the largest tester load, 50 pF and 1 Mohm
     - at most 2 us
     - 1.38 us
     - ss_cold cload=50p, extracted core
   * - node_bump_10p
     - pad's settling after a channel change of 1 V up and down, 40 ns load pulse, each observed node decoupled by 10 pF behind its 10 kohm, so the charge that the closing channel shares with it must recover first
     - at most 2 us
     - 0.7332 us
     - ss_cold cnode=10p, extracted core
   * - node_bump_100p
     - the same with 100 pF at each node, 40 ns load pulse, where the node recovers with a 1 us time constant
     - at most 2 us
     - 0.6845 us
     - ss_cold cnode=100p, extracted core
   * - sink_saturation
     - output sink's Vds above its Vdsat with the pad at 0.3 V, from a replica read at the core's nodes
     - at least 100 mV
     - 112.1 mV
     - ff_hot, extracted core
   * - saturation
     - least Vds above Vdsat of the amplifier's other signal devices, inputs at 0.3 and 1.6 V
     - at least 100 mV
     - 114.8 mV
     - ss_cold, extracted core
   * - bias_current
     - beta multiplier branch current 10 us after every supply ramp and power-down release, read on a replica of its resistor
     - 2 to 8 uA
     - 2.964 uA
     - ss_cold, extracted core
   * - wake_pad
     - highest pad voltage from each supply ramp or power-down release to the end of its window, 5 pF and 1 Mohm, input parked, observed nodes supplied from vdda
     - at most 300 mV
     - 40.04 mV
     - ss_cold, extracted core
   * - dc_loop_gain
     - lowest loop gain at 1 Hz over every load and both inputs, so the gain error stays below 0.05 mV at 1.6 V
     - at least 90 dB
     - 92.7 dB
     - ff_hot, extracted core
   * - psrr_worst
     - lowest rejection of the 3.3 V supply at the pad from DC to 100 MHz, inputs at 0.3 and 1.6 V, 20 pF and 1 Mohm at the pad
     - at least 30 dB
     - 26.1 dB (pending)
     - ff_hot, extracted core
   * - model_psrr_100k
     - real-number model's supply rejection at 100 kHz minus the transistors', channel at mid-range
     - within 3 dB
     - 1.044 dB
     - ff_hot, model against extracted core
   * - model_psrr_1m
     - real-number model's supply rejection at 1 MHz minus the transistors', channel at mid-range
     - within 3 dB
     - -1.59 dB
     - ss_cold, model against extracted core
   * - model_psrr_10m
     - real-number model's supply rejection at 10 MHz minus the transistors', where the output stage alone sets it
     - within 3 dB
     - -0.5405 dB
     - ff_hot, model against extracted core
   * - model_agreement_5p
     - real-number model's 1 mV settling time against the transistors' with the smallest tester load, its parameters taken at 20 pF
     - within 10 %
     - 3.5 %
     - ff_hot, model against extracted core
   * - model_agreement_50p
     - real-number model's 1 mV settling time against the transistors' with the largest tester load, its parameters taken at 20 pF
     - within 10 %
     - 7.443 %
     - ff_hot, model against extracted core
   * - model_force_exit
     - real-number model's force exit against the transistors', from the load edge of the word that leaves force to the parked pad within 1 mV of its final value, after a forced node at 0.6 V that the tester released, 20 pF
     - within 10 %
     - 0.2753 %
     - ff_hot, model against extracted core
   * - model_force_node
     - a 10 kohm node at 1.2 V forced from 0.6 V on the pad, the model's node voltage minus the transistors'
     - within 5 mV
     - -2.644 mV
     - ss_cold, model against extracted core
   * - model_reading
     - worst of each channel's settled pad reading on the model minus the transistors', channels spread from 0.3 to 1.6 V. The model carries its offset at 0.95 V alone, while the transistors' offset moves by about 12 uV over the range (function row at ff_hot), so the bound is a tenth of the 1 mV band, eight times that
     - within 0.1 mV
     - -0.01203 mV
     - ff_hot, model against extracted core
   * - force_path
     - largest resistance from the pad to the forced input, 10 uA each way, input from 0.3 to 1.6 V
     - at most 5000 ohm
     - 3759 ohm
     - ss_cold, extracted core
   * - force_calibration
     - channel path at 0.3, 0.95 and 1.6 V predicted from the park reading by the typical ratio, against the simulated path, worst signed error
     - within 10 %
     - -29.37 % (pending)
     - ss_cold, extracted core
   * - force_node
     - a 10 kohm node at 1.2 V forced from 0.6 V, against the divider of its source and the path measured in the same deck
     - within 5 mV
     - 0.9496 mV
     - ss_cold, extracted core
   * - force_isolation
     - largest swing at an unselected input behind 10 kohm, 1 MHz on the pad in force mode
     - at most -50 dB
     - -90.26 dB
     - ss_cold, extracted core
   * - force_off
     - pad current in force mode with the forced node at the pad voltage, pad from 0.3 to 1.6 V
     - at most 100 nA
     - 18.21 nA
     - ff_hot temp=125, extracted core
   * - vlok_trip_up
     - vddl at which the monitor releases, below the lowest vddl of 1.08 V with 80 mV to spare
     - at most 1 V
     - 0.8947 V
     - ss_cold, schematic
   * - vlok_trip_down
     - vddl at which the monitor holds everything again, no lower than half of the nominal vddl
     - at least 0.6 V
     - 0.6923 V
     - ff_hot, schematic
   * - vlok_hysteresis
     - trip-point hysteresis, so that ripple on a slow vddl ramp cannot toggle the reset
     - at least 20 mV
     - 70.64 mV
     - ss_cold, schematic
   * - vlok_idle
     - monitor current from vdda with vddl present
     - at most 1 uA
     - 0.2761 uA
     - ff_hot, schematic
   * - shifter_rise
     - select input to switch enable, closing, within half of the shortest tck high time
     - at most 20 ns
     - 2.05 ns
     - ss_cold, schematic
   * - shifter_fall
     - select input to switch enable, opening, within half of the shortest tck high time
     - at most 20 ns
     - 1.015 ns
     - ss_cold, schematic
   * - shifter_reset
     - monitor reset to switch open with the select input still high
     - at most 20 ns
     - 0.893 ns
     - ss_cold, schematic
   * - switch_ron
     - largest on-resistance of a channel switch from 0.3 to 1.6 V, half of the largest source impedance
     - at most 5000 ohm
     - 3208 ohm
     - ss_cold, schematic
   * - core_current
     - core supply current after a 1 us vdda ramp with pd low, buffer following 0.95 V; near zero if the bias does not start, above 1 mA if its start-up kick stays on
     - 150 to 600 uA
     - 204.4 uA
     - ss_cold temp=-40, extracted core
   * - pad_rs
     - series resistor from the buffer to the pad
     - at most 100 ohm
     - 88.65 ohm
     - ss_cold, schematic
   * - pad_rsn
     - sense-line resistor, which limits the current of the sense clamps into the input gate
     - at least 500 ohm
     - 934.1 ohm
     - ff_hot, schematic
   * - esd_gate
     - peak of the input pair's gate (the sense line) over vssa during a 2 kV human-body discharge of either polarity into the unpowered pad, with the kit's rail clamp on vdda
     - at most 5.3 V
     - 3.195 V
     - ff_hot, extracted core
   * - esd_drv_vdda
     - peak across the output PMOS, drv to vdda, during a 2 kV human-body discharge of either polarity into the unpowered pad
     - at most 5.3 V
     - 3.067 V
     - ss_cold, extracted core
   * - esd_drv_vssa
     - peak across the output NMOS sink, drv to vssa, during a 2 kV human-body discharge of either polarity into the unpowered pad
     - at most 5.3 V
     - 3.291 V
     - ff_hot, extracted core
   * - pm_50p
     - loop phase margin of the core as a unity follower through the pad network, 50 pF and 1 Mohm at the pad, lowest over every 0 dB crossing
     - at least 55 deg
     - 67.7 deg
     - ff_hot, extracted core

.. end of figures

Supply disturbance
------------------

Above the loop's crossover the rejection rests on the output stage alone and falls to its lowest between 10 and
100 MHz. The table is taken with 20 pF and 1 Mohm at the pad, and gives, for each band, the lowest rejection of the
three corners (psrr bench, inputs at 0.3 and 1.6 V) and the largest single tone on vdda that keeps the pad within
1 mV of its final value. The peaks of several tones add. With 5 pF at the pad the output stage rejects less between
10 and 100 MHz and the largest tone there is smaller, so the table does not hold for the smallest tester load.

.. disturbance: written by doc/results.py from the psrr runs; edit that script, not this table

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Band
     - Lowest rejection
     - Largest tone on vdda
   * - 100 kHz
     - 59.4 dB (ss_cold)
     - the supply range, 600 mVpp
   * - 1 MHz
     - 41.1 dB (ss_cold)
     - 226 mVpp
   * - 10 MHz
     - 27.0 dB (ff_hot)
     - 44.8 mVpp
   * - 100 MHz
     - 37.4 dB (ss_cold)
     - 148 mVpp
   * - anywhere from DC to 100 MHz
     - 26.1 dB (ff_hot)
     - 40.4 mVpp

.. end of disturbance

The disturb row holds the pad, with 20 pF and 1 Mohm, within 1 mV from 2 to 4 us after a 1 V channel change with a
40 ns load pulse and 20 mVpp at 16 MHz, 20 mVpp at 48 MHz and 20 mVpp at 50 kHz on vdda at once.

Real-number model
-----------------

model/sopab.sv is the macro for the chip's simulations, with the macro's own pins: tck, tdi, tld and pd as logic,
vddl, vdda and ain0 to ain7 as real voltages, the pad as a real output with driven beside it, and force mode through
one-way Thevenin ports (the tester's source in on tester_v and tester_r, and a force voltage and resistance out for
each channel, force_v0 to force_v7 and force_r0 to force_r7). It holds the register as RTL, a model of the vddl
monitor and the real-number model of the mux and buffer (model/sopab_model.sv). An unknown pin or supply shows as
an unknown driven. The model steps only while the buffer moves, so an idle or powered-down macro costs little. The
note Sopab real-number model gives the ports, the equations, each parameter's value at tt, ss_cold and ff_hot, and
the CPU time of `make model-speed`.

Its parameters default to the typical corner. For another corner, pass ``+sopab_params=FILE`` with one
``NAME VALUE`` line for each parameter to change; the model bench writes such a file at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Meaning
   * - RSOURCE, CLOAD, RLOAD
     - source resistance of every observed node, and the tester load (10 kohm, 20 pF, 1 Mohm by default)
   * - R_ON, R_PARK, C_IN, C_GS
     - channel and park switch resistance, amux capacitance, input pair's gate-source capacitance
   * - R_FORCE, R_PATH_LOW, R_PATH_MID, R_PATH_HIGH
     - force switch resistance, and the path from the pad to a forced input at 0.3, 0.95 and 1.6 V
   * - VOS, VOS_SIGMA, SEED
     - offset added at the input, its spread, and the seed of the part's draw
   * - SR_RISE, SR_FALL, I_SINK, C_DRV, WINDUP
     - slew rates, the output sink's current and the capacitance it discharges with the load, and the first
       stage's lead in a sink-limited fall
   * - A0, F_U, F_0, Q_0, C_REF, PAIR_EXPONENT, PAIR_DAMPING
     - DC loop gain, crossover, and the output pole pair fitted to the loop gain at C_REF with its change with the
       load
   * - RS, C_PAD
     - series resistor and the pad network's capacitance, which with the load give the third pole
   * - G_SUPPLY_LF, G_SUPPLY_HF, VDDA_NOMINAL
     - open-loop supply gain at 1 Hz and at 10 MHz, and the supply at which they were taken
   * - T_WAKE, TAU_WAKE, V_FLOOR
     - time from the release of pd or hold to the pad within 1 mV of its final value with the input parked, the
       time constant of the pad's last 4 mV on the way there, and the parked pad's final value, from a release of
       the transistors' power-down with park closed
   * - STEP
     - integration step while the buffer moves, 0.1 ns

The model's settling against the transistors is held at 5, 20 and 50 pF (rows model_agreement_5p, model_agreement
and model_agreement_50p), its rejection by model_psrr_100k, model_psrr_1m and model_psrr_10m, and its exit from
force by model_force_exit, all from the model bench. A short bench of operating points, modeldc, holds each
channel's settled reading (model_reading) and a node fighting the tester (model_force_node). The wake-up follows the
transistors' pad from the release to T_WAKE as a slew at the sink's or the rising rate onto an exponential tail,
and the model drives from T_WAKE on. It leaves out the level shifters' delay of about 2 ns, the switches' charge injection, the
change of the buffer's parameters with the input level (taken at 0.95 V), any other shape of the wake-up and the
leakage in power-down.

Register
--------

sopab_tap is a five-bit shift register {force, en, ch[2:0]} with registered one-hot outputs. A rising edge of tck
with tld high loads the decoded selection into the rising-edge register, which opens the old switch at once, and the
falling-edge register closes the new one half a clock later. An output is high only where both registers agree.
pd, and the power-on reset from the vddl monitor, clear both registers, the shift register and its count
asynchronously and open every switch.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Word {force, en, ch}
     - Load while observing
     - Load while forced
   * - 0, 1, n
     - observe channel n
     - leave force onto park
   * - 0, 0, any
     - park: amux at vssa, the pad below 0.3 V
     - leave force onto park
   * - 1, 1, n
     - force channel n, if channel n is selected now; otherwise observe channel n
     - stay forced, if channel n is the forced one; otherwise leave force onto park
   * - 1, 0, any
     - force on park, if park is selected now; otherwise park
     - stay forced, if park is forced; otherwise leave force onto park
   * - any word, after other than exactly five shifts
     - park
     - nothing changes

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Output
     - Function
   * - sel[7:0]
     - channel switch enables, one-hot
   * - park
     - park switch enable; never high together with a sel bit
   * - frc
     - force switch enable, high where both edge registers hold force
   * - hold
     - buffer power-down, high while either edge register holds force

A load that enters force raises hold at its rising edge and frc at its falling edge, so the buffer is down a load
pulse's high time before the force switch closes. A load that leaves force drops frc and the forced selection at its
rising edge, and hold falls with park's closing at its falling edge. pd and the power-on reset clear force like
everything else.

The register goes through the kit's stock OpenROAD flow (flow/run.sh) at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate. The routed block, from the flow bench of the CI run on
2026-12-26, is 112.6 by 112.6 um with 165 cells, 28 of them flops. Its slack and violations are the flow rows above. The
self-checking testbench (tb/sopab_tap_tb.sv) runs the register inside the model's wrapper against a reference
written apart from the RTL, and the reset test (tb/sopab_tap_reset.sv) counts unknown outputs over the whole of
every clear.

.. image:: sopab_tap.png
   :width: 300

Curves
------

Each curve is drawn by doc/plots.py from the bench runs it names, with the core simulated from its extracted
layout. The curves below come from the run folders of the CI run on 2026-12-26; `make plots` reruns the same
benches and draws them again.

.. image:: settle.png

The four 1 V channel changes of the settle bench at tt, ss_cold and ff_hot, 20 pF and 1 Mohm, each with a 500 ns
load pulse, so the new channel closes 0.5 us after the load edge and amux floats until then (settle bench).

.. image:: loopgain.png

Loop gain with 5 and 50 pF at the pad, inputs at 0.3 and 1.6 V, at tt (loopgain bench).

.. image:: rejection.png

Rejection of vdda at the pad at tt, ss_cold and ff_hot, inputs at 0.3 and 1.6 V (psrr bench).

.. image:: model.png

The model bench's four channel changes at tt, the real-number model against the transistors with the extracted
core, both driven by the same tester sequence (model bench).
