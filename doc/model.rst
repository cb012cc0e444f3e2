Sopab real-number model
=======================

model/sopab.sv is the macro for the chip's simulations. It holds the test-access register (instance ``tap`` of
sopab_tap), a model of the vddl monitor, and the real-number model of the mux and the buffer (instance ``model`` of
model/sopab_model.sv). Icarus 13 compiles the three files with ``iverilog -g2012``. The observed nodes, the supplies
and the tester's source come in as real numbers, and the pad voltage goes out. A real net in Icarus has one driver,
so every analog port is one-way: the tester's source at the pad and each node's force source are Thevenin pairs of
a voltage and a resistance.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Type
     - Function
   * - tck, tdi, tld, pd
     - logic in
     - the register's pins as in the datasheet
   * - vddl, vdda
     - real in
     - supplies in volts
   * - ain0 to ain7
     - real in
     - each node's own voltage, seen by the model behind RSOURCE
   * - tester_v, tester_r
     - real in
     - tester's source at the pad in volts and ohms, 1e30 or more while the tester is released
   * - pad
     - real out
     - pad voltage with CLOAD and RLOAD
   * - driven
     - logic out
     - high while the buffer drives the pad, x while an input is unknown
   * - force_v0 to force_v7
     - real out
     - source that the macro presents to each node in force mode, in volts
   * - force_r0 to force_r7
     - real out
     - its resistance in ohms, 1e30 while that channel is not forced

The chip's model of node n takes its voltage from its own source and from force_vn behind force_rn. The macro
reads ain as the node's voltage without the macro, so a node model that feeds back its loaded voltage counts the
path twice.

The vddl monitor holds por high from time zero until vddl first rises through VDDL_ON (0.871 V) and again once it
falls below VDDL_OFF (0.778 V), the trip points of the vlok bench at tt on the schematic. por clears the register
and turns the buffer off, as in the macro.

Normal operation
----------------

With a channel selected, amux charges through R_ON and RSOURCE into C_IN, and park pulls it to 0 V through R_PARK.
The model is written as its equations, one state variable each.

- The input pair's gate-source capacitance C_GS ties amux to the tail node, which follows the input that carries
  the tail current: the pad while a rise slews, amux while a fall slews and halfway between in the linear range.
- The first stage charges Cc. A rise is tail-limited, dV/dt = SR_RISE tanh(vd / V_LIN) with V_LIN = SR_RISE /
  omega_u. A fall is the linear first stage, omega_u vd, clipped at SR_FALL. A leak of omega_u / A0 sets the
  finite DC gain.
- The output falls no faster than I_SINK / (CLOAD + C_PAD + C_DRV), the output sink discharging the load and the
  capacitance at drv once the output PMOS is cut off. The output gate then swings beyond cut-off, so the first
  stage may run ahead of the output, by at most WINDUP, and a sink-limited fall ends with an undershoot. At tt
  the sink bound lies below SR_FALL from about 20 pF up.
- The output stage is the pole pair F_0 and Q_0 of the loop gain at C_REF (20 pF). The pair moves with the load:
  its frequency goes as ((CLOAD + C_PAD) / (C_REF + C_PAD)) to the power PAIR_EXPONENT, and 1 / (Q_0 omega_0)
  grows by PAIR_DAMPING per farad. It drives the pad through RS into CLOAD, C_PAD, RLOAD and the tester.
- The offset is VOS plus VOS_SIGMA times a normal draw of $dist_normal with the seed SEED, so each seed is a
  fixed part. The supply enters at drv with G_SUPPLY_HF and at the input with (G_SUPPLY_LF - G_SUPPLY_HF) / A0.
- Near vssa the sink leaves saturation and the loop loses its gain, so the output stops at V_FLOOR, the parked
  pad's final value on the transistors. The first stage is held there as well, so a parked buffer comes to rest.

The pad's pole (about 1.7 ns at 20 pF) and amux, whose time constant can be shorter than a step with park closed,
are solved exactly over each step. The buffer's states are integrated with a step of STEP (0.1 ns) while the buffer
runs and moves.

Parameters default to the typical corner. A line ``NAME VALUE`` in the file given by ``+sopab_params=FILE``
overrides a parameter at time zero, and an unknown name or a garbled line stops the simulation.

Force mode
----------

A force word on the present selection raises hold at its rising tck edge and frc at its falling edge. hold turns
the buffer off exactly as pd does. frc joins the pad to the selected node through RS, the force switch and the
channel switch. The path's resistance depends on the level, so the model takes it at the middle of the pad and the
node, by a quadratic through R_PATH_LOW, R_PATH_MID and R_PATH_HIGH (0.3, 0.95 and 1.6 V). The node's voltage
follows from the path and RSOURCE, which takes a few passes per step.

The pad is then solved with the tester, the load and the path to each forced node behind RSOURCE. force_vn is the
pad's voltage and force_rn the path, so a node model that joins them to its own source finds the same voltage.
Forcing with en = 0 closes the park switch with the force switch, and the pad sees RS, R_FORCE and R_PARK to vssa,
which is the park reading. No force output moves then.

A load that leaves force opens frc at its rising edge, parks the input and drops hold at its falling edge. The
buffer then wakes as after pd (below). With the tester released and frc closed, the node discharges the pad
through the path and RLOAD.

Wake-up
-------

The register parks the input on every release of pd, por or hold, so the buffer always wakes on park. On the
transistors the pad first drops to about 0 V as the sink comes on, is kicked up by 7 to 15 mV when the output stage
is released (1.2 to 3.7 us later over the corners), and then approaches its parked value from above on a slow tail,
while the bias and the first stage settle. It is within 1 mV of its final value T_WAKE after the release.

The model keeps driven low for T_WAKE and drives the pad along that tail, V_FLOOR (or amux plus the offset, if
higher) plus 1 mV times exp((T_WAKE - t) / TAU_WAKE), which it reaches from the pad's level at the release at the
sink's falling rate or at SR_RISE. At T_WAKE the loop takes over 1 mV above the final value. The early drop and the
kick are left out, because only the tail sets the time to the 1 mV band. The tail is followed in long steps of at most
TAU_WAKE / 200, about a thousand for a wake-up.

Unknowns, power-down and stepping
---------------------------------

An unknown level on tck, tdi, tld or pd, a NaN on vddl, vdda or the tester's port, a tester_r of 0 or below, or an
unknown output of the register sets driven to x. The buffer is then taken as off, the switches as open, and the pad
decays through the load. Once every input is known again the buffer wakes as from pd.

The model steps only while something moves. With the buffer off or settled (every rate below 0.1 V/s and every
decay within 0.1 uV of its end), it carries amux and the pad over long steps with their ends held from the last
step. A long step doubles up to 200 ns or a 200th of the pad's time constant, and the model sleeps once every decay
has ended. Any input event ends a long step. The interval up to the event is finished on the old inputs, and the
model then steps at STEP again if the buffer runs. With the buffer off, the pad's value between long steps is the
value at the last one, at most 0.5 % of the way behind its decay.

``make model-speed`` runs benches/model_speed.py, which takes the CPU time of the wrapper behind the register over
1 ms in three cases, each less the same run stopped where that millisecond begins, least of three runs. The model
before this change stepped every 0.1 ns at about 92 s of CPU per simulated millisecond.

.. list-table::
   :header-rows: 1
   :widths: 52 24

   * - Case, 1 ms each
     - CPU s per ms, four runs of make model-speed
   * - idle, channel 1 settled
     - 0.009 to 0.077
   * - powered down by pd
     - 0.050 to 0.30
   * - a channel change every 100 us
     - 1.75 to 1.90

The four runs were made with the model before the wake-up tail, on a machine shared with other simulations, and
one run with the tail gave 0.023, 0.035 and 1.88 s per ms. The idle and powered-down figures are within the spread
of the subtraction, and at least 300 times below the earlier model's. The logic bench (``make logic``, 4 ms of
simulated time through the wrapper) took 12.3 s of CPU.

A channel change keeps the buffer stepping for about 0.83 us (8273 steps, counted in a scratch copy), until every
rate is below 0.1 V/s. With a supply ripple that keeps it stepping, a step cost about 25 us of CPU, against about
15 us for the earlier model in the same kind of run. Function calls are costly in Icarus: taking the unknown checks
once a step and the load's terms once at time zero brought the step down from 51 us.

Parameters
----------

The model bench measures every parameter at its corner with the core extracted and every other block from its
schematic, with a 10 kohm source, 1 Mohm at the pad and 20 pF (C_REF) whatever load the bench tests. The values
below come from ``signoff sim signoff/sopab.toml model --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 18 60 22

   * - Name
     - Measured from
     - tt
   * - R_ON
     - 10 mV across a selected switch of the mux at 0.95 V
     - 2067 ohm
   * - R_PARK
     - 10 mV across the park switch
     - 1492 ohm
   * - R_FORCE
     - 10 mV across the force switch at 0.95 V
     - 196 ohm
   * - R_PATH_LOW, _MID, _HIGH
     - 25 mV from the pad to channel 0 forced at 0.3, 0.95 and 1.6 V, macro with the register held
     - 1844, 2340, 2971 ohm
   * - C_IN
     - AC current into amux at 100 kHz, channel 0 selected, buffer following
     - 93.4 fF
   * - C_GS
     - lift of amux while the rising block steps slew, over the slew rate and the source resistance
     - 349 fF
   * - VOS
     - pad minus source, every channel at 0.95 V and channel 0 selected, operating point of the macro
       (model_offset.sp)
     - -3.0 uV
   * - VOS_SIGMA
     - a sixth of the offset row's mean plus and minus 3 sigma at tt (50 samples, extracted core), typed in; the
       model bench sets it to 0
     - 1.18 mV
   * - SR_RISE
     - 30 to 70 % of the two rising block steps, switch, core and pad
     - 3.33 V/us
   * - SR_FALL
     - 30 to 70 % of the two falling block steps
     - 3.50 V/us
   * - I_SINK
     - current into the pad held at 1.3 V with the input at 0.3 V, operating point
     - 133.4 uA
   * - C_DRV
     - I_SINK over the 30 to 70 % slew of a 1 V fall into 40 pF, less the load and C_PAD
     - 17.4 pF
   * - WINDUP
     - bisection on the model's own fall from 1.3 to 0.3 V into 40 pF until it undershoots as far as the same
       fall on the transistors (27.1 mV)
     - 62.1 mV
   * - A0
     - loop gain at 1 Hz, corrected for the dominant pole
     - 106.2 dB
   * - F_U
     - fit of the loop gain from a third of to five times its crossover
     - 3.95 MHz
   * - F_0, Q_0
     - same fit at 20 pF
     - 29.2 MHz, 1.16
   * - PAIR_EXPONENT, PAIR_DAMPING
     - the same fit at 10 pF (33.7 MHz, 1.27) and 40 pF (25.4 MHz, 0.91)
     - -0.206, 0.104 ns/pF
   * - RS
     - 10 mV across the pad network's series resistor
     - 81.5 ohm
   * - C_PAD
     - AC current into the pad at 100 kHz with drv held
     - 271 fF
   * - G_SUPPLY_LF
     - closed-loop supply gain at 1 Hz times 1 + L
     - -1.35
   * - G_SUPPLY_HF
     - closed-loop supply gain at 10 MHz times 1 + L, taken back through RS and the load to drv
     - 0.0363
   * - T_WAKE
     - last exit of the pad from 1 mV of its final value after pd_h falls, park switch closed, pad at 0.95 V
       before the release (model_wake.sp), final value the mean 10 to 12 us after the release
     - 5.15 us
   * - TAU_WAKE
     - the same pad's last exit from 4 mV to its last exit from 1 mV, over ln 4
     - 1.13 us
   * - V_FLOOR
     - the same pad's final value
     - 0.258 mV

The loop gain is that of the loopgain bench, broken at the sense input by the same probe, with the input at
0.95 V. The fit keeps the pad's pole at its measured place and finds the crossover and the output pair, because the
last 1 mV exit depends on the ringing that they set. The supply gains are real numbers with the sign of the
measured gain's real part.

Model bench
-----------

The command bench ``model`` (benches/model.py) runs once per corner in its run folder. It reads the load under test
from SIGNOFF_CLOAD (20 pF unless set), and at 20 pF it also tests 5 and 50 pF. It simulates the blocks at 20 pF
(model_blocks.sp, model_offset.sp, model_force.sp, model_wake.sp, model_loop.sp at 10, 20 and 40 pF,
model_steps.sp, model_sink.sp), sets WINDUP by ten runs of the wrapper into 40 pF, and writes the parameter file
with CLOAD set to the load under test. It then runs the wrapper in
Icarus and the transistors (model_settle.sp) through the same four changes. These are the changes of the settle
bench: 0.3 to 1.3 V, 1.3 to 0.3 V, 0.6 to 1.6 V and 1.6 to 0.6 V through tdi, tck and tld at 10 MHz with the 40 ns
load pulse, 10 kohm sources and 1 Mohm. On both waveforms one function takes the final value as the mean from 3.1 to
3.3 us after the load edge and times the last exit from the 1 mV band from the load edge. settle_error_pct is the
largest of the four differences, model minus transistors over transistors, with its sign, and settle_error_5p_pct
and settle_error_50p_pct are the same at 5 and 50 pF. The transistor runs take no parameter of the model, so they
run beside the block runs, one ngspice process each.

At 20 pF the bench also runs the supply rejection on both (a 10 mV sine on vdda, read at the pad by correlation
over 20 us of whole periods, against model_psrr.sp). At any other load it leaves the rejection out and prints a
line that says so.

At every load it runs a force exit on both, the transistors through the register in d_cosim (model_exit.sp) beside
the block runs. Channel 3 (0.6 V behind 10 kohm) is observed from 10 us. The tester takes the pad's reading at
12.4 us, connects that source through 50 ohm at 12.5 us, forces channel 3 with the next word, lets go of the pad at
15.5 us and sends a word that leaves force at 16 us. On the transistors a sample-and-hold of the pad stands for the
tester's source, and the model's run takes its own reading first. force_exit_error_pct is the model's time from
the load edge of that last word to the pad within 1 mV of its final value (the mean 10 to 12 us after the edge),
less the transistors', over the transistors'.

DC bench
--------

The command bench ``modeldc`` (benches/modeldc.py) holds the model's rows that need only operating points, so a
planted fault can reach a model row in well under a minute per corner. It runs model_force.sp, model_offset.sp and
model_reading.sp once per channel, at most two ngspice processes at once. Each reading run holds the whole macro
with one channel selected by kit buffers from static levels, the eight channels at 0.3 to 1.6 V in equal steps
(as in the channels bench) and 1 Mohm at the pad, and starts the operating point from the latches and bias of
select0.inc. The model takes VOS and the force paths from these runs and keeps its other parameters at their
defaults, which do not bear on a settled value. It then selects each channel in turn and reads the pad 3.1 to
3.3 us after each load edge.

- reading_error_mv is the worst of the eight readings of the model less the transistors', with its sign. The model
  carries the offset at 0.95 V alone, and the transistors' offset moves by about 12 uV over the range (the
  function row's worst at ff_hot), so our own row model_reading holds it within 0.1 mV, a tenth of the 1 mV band.
- force_node_error_mv forces channel 0, a node at 1.2 V behind 10 kohm, from a tester at 0.6 V, and compares the
  model's node with the transistors' operating point in model_force.sp (row model_force_node, within 5 mV).

Agreement
---------

Settling to 1 mV in us, transistors and model, at tt, with the parameters taken at 20 pF:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Change
     - 5 pF
     - model
     - 20 pF
     - model
     - 50 pF
     - model
   * - 0.3 to 1.3 V
     - 0.4838
     - 0.4834
     - 0.4722
     - 0.4709
     - 0.4429
     - 0.4338
   * - 1.3 to 0.3 V
     - 0.4550
     - 0.4632
     - 0.4394
     - 0.4509
     - 0.6659
     - 0.6601
   * - 0.6 to 1.6 V
     - 0.4849
     - 0.4834
     - 0.4733
     - 0.4709
     - 0.4439
     - 0.4338
   * - 1.6 to 0.6 V
     - 0.4571
     - 0.4632
     - 0.4421
     - 0.4509
     - 0.6553
     - 0.6601
   * - settle_error_pct
     - 1.81
     -
     - 2.62
     -
     - -2.29
     -

All three columns come from one run of ``signoff sim signoff/sopab.toml model --corner tt``, the model against
the extracted core, which runs the three loads' transistor settle runs, the rejection and the force exit beside the
block runs. It took 3 min 15 s of wall time on a machine shared with other simulations (4 min 33 s on a busier
one). The rows model_agreement (locked, 20 pF), model_agreement_5p and model_agreement_50p hold settle_error_pct,
settle_error_5p_pct and settle_error_50p_pct within 10 %. At 20 pF and below the falls carry the largest errors.
At 50 pF both falls are sink-limited and end with an undershoot.

Supply rejection in dB at 20 pF, whole path for the transistors and the model with channel 0 at 0.95 V, same run as
the 20 pF column:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Frequency
     - transistors
     - model
     - difference
   * - 100 kHz
     - 60.66
     - 60.73
     - 0.07
   * - 1 MHz
     - 42.03
     - 40.89
     - -1.14
   * - 10 MHz
     - 27.98
     - 27.52
     - -0.46

Our own rows model_psrr_100k, model_psrr_1m and model_psrr_10m hold each difference within 3 dB at 20 pF.

The force exit at 20 pF, from the load edge of the word that leaves force to the parked pad within 1 mV, same
runs as the corner table below:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - transistors (us)
     - model (us)
     - force_exit_error_pct
   * - tt
     - 5.186
     - 5.196
     - 0.20
   * - ss_cold
     - 7.345
     - 7.360
     - 0.20
   * - ff_hot
     - 2.468
     - 2.475
     - 0.28

Our own row model_force_exit holds the difference within 10 %. The model is 7 to 15 ns late. With T_WAKE taken as
the bias current within 5 % of its final value, and the pad left undriven until then, the design review of force
mode as landed found the model leaving force 43 % early at tt, 2.96 us against the transistors' 5.17 us, in an
exit to a channel 1 V away.

The DC bench at tt read every channel within 5.5 uV of the transistors (reading_error_mv -0.0055). The forced node
came out at 0.7030 V on the transistors and 0.7040 V in the model, a difference of 1.0 mV (row model_force_node,
within 5 mV). With the force switch at a third of its present width, and the path taken at 0.95 V alone, the model
had been 12 mV high. ``signoff sim signoff/sopab.toml modeldc --corner tt`` took 44 s of wall time, the core's
extraction included, and 34 to 40 s at the other corners.

Corners
-------

``signoff sim signoff/sopab.toml model --corner tt`` and the same at ss_cold and at ff_hot, one after another, ran
the bench at every corner, each at 5, 20 and 50 pF with its own parameters taken at 20 pF, the model against the
extracted core. They took 3 min 15 s, 3 min 55 s and 4 min 6 s. ``signoff sim signoff/sopab.toml modeldc`` ran the
DC bench at each corner the same way. The loop-gain sweeps then went from 100 to 50 points a decade, and the table
gives the figures of the CI run on 2026-12-26 (``signoff run signoff/sopab.toml`` on a clean clone), which moved
the settling figures by at most 0.05 points and left the others as they were.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - settle_error_pct at 5 pF
     - 1.81
     - 1.67
     - 3.50
   * - settle_error_pct at 20 pF
     - 2.62
     - 2.02
     - 4.05
   * - settle_error_pct at 50 pF
     - -2.30
     - 1.96
     - 7.44
   * - psrr differences at 100 kHz, 1 MHz, 10 MHz (dB)
     - 0.07, -1.14, -0.46
     - -0.14, -1.59, -0.41
     - 1.04, -0.89, -0.54
   * - force_exit_error_pct
     - 0.20
     - 0.20
     - 0.28
   * - reading_error_mv (DC bench)
     - -0.0055
     - -0.0057
     - -0.0120
   * - force_node_error_mv (DC bench)
     - 0.96
     - -2.64
     - 2.42
   * - T_WAKE (us), TAU_WAKE (us)
     - 5.15, 1.13
     - 7.32, 1.41
     - 2.43, 0.425
   * - V_FLOOR (mV)
     - 0.258
     - 0.190
     - 4.87
   * - VOS (uV)
     - -3.03
     - -2.18
     - -1.00
   * - I_SINK (uA), C_DRV (pF)
     - 133.4, 17.4
     - 94.6, 18.9
     - 195.7, 15.8
   * - WINDUP (mV), from an undershoot at 40 pF of
     - 62.1, 27.1 mV
     - 56.6, 27.0 mV
     - 70.7, 27.9 mV
   * - R_PATH at 0.3, 0.95, 1.6 V (ohm)
     - 1844, 2340, 2971
     - 1628, 2188, 3683
     - 2199, 2715, 3000
   * - PAIR_EXPONENT, PAIR_DAMPING (ns/pF)
     - -0.206, 0.104
     - -0.175, 0.102
     - -0.239, 0.112

The largest figure, 7.44 % at ff_hot with 50 pF, comes from the rises, which the model takes 7 % longer to settle
there (0.3098 against 0.2884 us from 0.3 to 1.3 V), while its falls agree within 1.2 %.

What the model leaves out
-------------------------

- The output gate's excursion while the sink carries a fall, which gives the transistors' falls their undershoot
  at heavy loads and at ff_hot.
- The delay of the level shifters and the kit buffers between sel and the switch, about 2 ns, and the charge that a
  switch dumps on amux when it opens.
- Any change of the observe-mode parameters with the input level. They are taken at 0.95 V. Only the force path
  follows the level.
- The first part of a wake-up, the pad's drop toward vssa as the sink comes on and its kick when the output stage
  is released. The model follows the tail alone.
- Leakage with the buffer off and the ESD network's diodes, so the pad is never clamped.
- vdda below its range. A vdda that is a number is taken as present.

Planted fault
-------------

The patch tests/cases/faults/switch_body.patch ties the body of the channel switch's PMOS to the channel input.
Each switch's drain junction to amux then conducts once amux is a diode drop above that switch's input, so the
switches at the lowest open inputs clamp amux, and the current that they draw through the 10 kohm sources pulls a
high channel's reading down. The patch stands in two entries of the configuration:

- model_switch_body fails model_reading. On a scratch copy with the patch applied, ``signoff sim
  signoff/sopab.toml modeldc --corner tt`` read 1.3442 V for the channel at 1.6 V, 1.2670 V for 1.4143 V and
  1.1698 V for 1.2286 V on the transistors. The model's VOS, taken with every input at 0.95 V where no junction
  conducts, stayed at -3.03 uV, so the model read each channel right and reading_error_mv was 255.8. The run took
  35 s, and model_force_node stayed met at -3.6 mV.
- switch_body fails the function row at typical (function_tt), since a fault's row runs its corners one after
  another. The channels bench on the same copy gave worst_error_mv 255.8 at tt, in 3 min 35 s as one deck; in the
  CI run on 2026-12-26 the fault took 200 s with the bench's two decks side by side.

The patch was aimed at model_agreement before, whose bench takes 3 to 4 minutes a corner. There it gave
settle_error_pct 32.1 % at tt, because the clamped changes are smaller than 1 V and the transistors settle sooner.

Other slips were tried first on the earlier model, each on a scratch copy with ``signoff sim signoff/sopab.toml
model --corner tt``, and none failed a model row:

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Slip in circuits/sopab_pad.spice
     - What the bench printed
   * - xrs ten times too long, Rs of 783 ohm
     - settle_error_pct 1.5 %, psrr differences 0.86, -0.43 and -0.18 dB
   * - csense of 20 pF instead of 20 fF
     - settle_error_pct -8.0 % at tt, -2.5 % at ss_cold, 2.0 % at ff_hot
   * - xrsn ten times too long, Rsn of 10 kohm
     - settle_error_pct 5.8 %

Earlier versions
----------------

- With the tanh on both edges and no gate-source coupling the falls settled late: settle_error_pct was 7.8 % at tt,
  5.8 % at ss_cold and 13.1 % at ff_hot. In a scratch Python copy of the model, run on the bench's saved waveforms,
  the coupling alone brought ff_hot to about 10 %. Clipping the falls without the tanh's rounding then gave 5.4 % in
  the bench.
- With SR_FALL, F_0 and Q_0 fixed at their 20 pF values, and the parameters measured at the load under test, the
  falls at 50 pF settled in 0.437 us against the transistors' 0.66 us. With the parameters at 20 pF, the pair's law
  and the sink bound over the load alone (I_SINK / (CLOAD + C_PAD)), settle_error_pct was -25.1 % at 50 pF: the
  transistors fell at 1.96 V/us against the model's 2.65 V/us. C_DRV brought it to -6.6 % at tt and -10.6 % at
  ff_hot, where the transistors' falls end with an undershoot of 32 mV. WINDUP brought these to -2.3 % and 7.3 %.
