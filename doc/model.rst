Sopab real-number model
=======================

model/sopab_model.sv is a real-number SystemVerilog model of the mux and the buffer for the chip's simulations. It
takes the eight observed nodes as Thevenin voltages, the switch enables from sopab_tap, park and pd, and gives the pad
voltage into the tester load. Icarus 13 compiles it with ``iverilog -g2012``. Every state is integrated with a fixed
step of 0.1 ns. The pad's pole (about 1.7 ns at 20 pF) and the input node, whose time constant can be shorter than a
step with park closed, are solved exactly over each step.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Type
     - Function
   * - ain0 to ain7
     - real
     - observed nodes in volts, each behind RSOURCE
   * - vdda
     - real
     - analog supply in volts
   * - sel[7:0]
     - logic
     - switch enables from sopab_tap, one-hot
   * - park
     - logic
     - park switch from amux to vssa
   * - pd
     - logic
     - high turns the buffer off and leaves the pad undriven
   * - pad
     - real
     - pad voltage with CLOAD and RLOAD
   * - driven
     - logic
     - low while the pad is undriven

Structure
---------

The model is written as its equations, one state variable each.

- amux charges through R_ON and RSOURCE of the closed switch into C_IN, and park pulls it to 0 V through R_PARK.
  With every switch open it keeps its charge. The input pair's gate-source capacitance C_GS ties amux to the tail
  node, which follows the input that carries the tail current: the pad while a rise slews, amux while a fall slews
  and halfway between in the linear range. A rise therefore lifts amux by C_GS times the slew rate and the source
  resistance, as in the transistors.
- The first stage charges Cc. A rise is tail-limited, dV/dt = SR_RISE tanh(vd / V_LIN) with V_LIN = SR_RISE / omega_u.
  In a fall the output PMOS turns down, at tt and ff_hot until it is cut off (read from scratch transistor runs
  that saved the output gate), and the sink carries the load. The transistors end a fall abruptly, so the falling
  rate is the linear first stage, omega_u vd, clipped at SR_FALL.
  A leak of omega_u / A0 sets the finite DC gain.
- The output stage is the pole pair F_0 and Q_0 fitted to the loop gain. It drives the pad through RS into CLOAD,
  C_PAD and RLOAD, which is the third pole, computed from the measured RS and C_PAD and the load.
- The offset VOS is added at the input. The supply enters twice: at drv with the open-loop gain G_SUPPLY_HF, so the
  loop divides it by 1 + L and the rejection levels off at the output stage's own figure above crossover, and at
  the input with (G_SUPPLY_LF - G_SUPPLY_HF) / A0, which sets the rejection at DC.
- With pd high the model drives no current and the pad decays through the load. After pd falls the pad stays
  undriven for T_WAKE, 10 us by default, which is the startup row's limit and the tester's wait. The amplifier then
  starts from the pad's voltage.

Parameters default to the typical corner. A line ``NAME VALUE`` in the file given by ``+sopab_params=FILE`` overrides
a parameter at time zero, and an unknown name or a garbled line stops the simulation.

Parameters
----------

The model bench measures every parameter at its corner with the core extracted and every other block from its
schematic, with 20 pF and 1 Mohm at the pad and a 10 kohm source. The values below come from
``signoff sim signoff/sopab.toml model --corner tt,ss_cold,ff_hot``.

.. list-table::
   :header-rows: 1
   :widths: 16 42 14 14 14

   * - Name
     - Measured from
     - tt
     - ss_cold
     - ff_hot
   * - R_ON
     - 10 mV across a selected switch of the mux at 0.95 V
     - 2067 ohm
     - 1916 ohm
     - 2417 ohm
   * - R_PARK
     - 10 mV across the park switch
     - 1492 ohm
     - 1292 ohm
     - 1802 ohm
   * - C_IN
     - AC current into amux at 100 kHz, channel 0 selected, buffer following
     - 81.2 fF
     - 81.5 fF
     - 81.3 fF
   * - C_GS
     - lift of amux while the rising block steps slew, over the slew rate and the source resistance
     - 349 fF
     - 348 fF
     - 368 fF
   * - VOS
     - pad minus source at 0.95 V, operating point
     - -3.0 uV
     - -2.2 uV
     - -3.8 uV
   * - SR_RISE
     - 30 to 70 % of the two rising block steps, switch, core and pad
     - 3.33 V/us
     - 2.14 V/us
     - 5.42 V/us
   * - SR_FALL
     - 30 to 70 % of the two falling block steps
     - 3.50 V/us
     - 2.26 V/us
     - 5.49 V/us
   * - A0
     - loop gain at 1 Hz, corrected for the dominant pole
     - 106.2 dB
     - 107.9 dB
     - 101.9 dB
   * - F_U
     - fit of the loop gain from a third of to five times its crossover
     - 3.95 MHz
     - 3.31 MHz
     - 4.66 MHz
   * - F_0, Q_0
     - same fit
     - 29.2 MHz, 1.16
     - 26.4 MHz, 1.51
     - 30.5 MHz, 0.95
   * - RS
     - 10 mV across the pad network's series resistor
     - 81.5 ohm
     - 88.6 ohm
     - 74.8 ohm
   * - C_PAD
     - AC current into the pad at 100 kHz with drv held
     - 271 fF
     - 268 fF
     - 298 fF
   * - G_SUPPLY_LF
     - closed-loop supply gain at 1 Hz times 1 + L
     - -1.35
     - -0.61
     - -2.16
   * - G_SUPPLY_HF
     - closed-loop supply gain at 10 MHz times 1 + L, taken back through RS and the load to drv
     - 0.0343
     - 0.0328
     - 0.0367

The loop gain is that of the loopgain bench, broken at the sense input by the same probe, with the input at
0.95 V. The fit keeps the pad's pole at its measured place and finds the crossover and the output pair, because the
last 1 mV exit depends on the ringing that they set. The supply gains are real numbers with the sign of the
measured gain's real part. At 1 Hz and at 10 MHz the measured gain lies within 5 degrees of the real axis at
every corner.

Model bench
-----------

The command bench ``model`` (benches/model.py) runs once per corner in its run folder and needs about 3.5 minutes
on one core. It simulates the blocks (model_blocks.sp, model_loop.sp, model_steps.sp), writes the parameter file,
runs the model in Icarus behind the register, and runs the same four changes and the supply rejection on the
transistors (model_settle.sp, model_psrr.sp). The changes are those of the settle bench (0.3 to 1.3 V, 1.3 to
0.3 V, 0.6 to 1.6 V and 1.6 to 0.6 V through tdi, tck and tld at 10 MHz with the 40 ns load pulse, 10 kohm
sources, 20 pF and 1 Mohm). On both waveforms one function takes the final value as the mean from 3.1 to 3.3 us
after the load edge and times the last exit from the 1 mV band from the load edge. settle_error_pct is the largest
of the four differences, model minus transistors over transistors, with its sign. The model's supply rejection
comes from a 10 mV sine on vdda, read at the pad by correlation over 20 us of whole periods.

Agreement
---------

Settling to 1 mV in us, transistors and model, from the same run as the parameters:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Change
     - tt
     - model
     - ss_cold
     - model
     - ff_hot
     - model
   * - 0.3 to 1.3 V
     - 0.4724
     - 0.4711
     - 0.6653
     - 0.6649
     - 0.3293
     - 0.3304
   * - 1.3 to 0.3 V
     - 0.4394
     - 0.4510
     - 0.6190
     - 0.6318
     - 0.3075
     - 0.3240
   * - 0.6 to 1.6 V
     - 0.4735
     - 0.4711
     - 0.6672
     - 0.6649
     - 0.3301
     - 0.3304
   * - 1.6 to 0.6 V
     - 0.4422
     - 0.4510
     - 0.6229
     - 0.6318
     - 0.3092
     - 0.3240
   * - settle_error_pct
     - 2.64
     -
     - 2.06
     -
     - 5.36
     -

The row model_agreement holds settle_error_pct within 10 % at each corner. The falls carry the largest errors,
because the transistors leave a fall more abruptly than the clipped linear stage does.

Supply rejection in dB, whole path for the transistors and the model with channel 0 at 0.95 V, same run:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Frequency
     - tt, model, difference
     - ss_cold, model, difference
     - ff_hot, model, difference
   * - 100 kHz
     - 61.19, 61.24, 0.05
     - 60.22, 60.07, -0.15
     - 61.01, 62.07, 1.06
   * - 1 MHz
     - 42.64, 41.40, -1.24
     - 42.02, 40.34, -1.69
     - 43.17, 42.16, -1.00
   * - 10 MHz
     - 28.50, 28.03, -0.46
     - 29.01, 28.60, -0.41
     - 27.69, 27.14, -0.55

Our own rows model_psrr_100k, model_psrr_1m and model_psrr_10m hold each difference within 3 dB. At 1 MHz the model
rejects a little less than the transistors, because the open-loop supply gain there lies a little below the 10 MHz
value that the model uses at every frequency.

Other loads
-----------

``make model-loads`` runs the bench at typical with 18, 20 and 22 pF at the pad, on the model and the transistors
alike, each with its own block simulations. It took 6.6 minutes on two cores.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - 18 pF
     - 20 pF
     - 22 pF
   * - settle_error_pct
     - 2.23
     - 2.64
     - 7.01
   * - 1.3 to 0.3 V, transistors and model (us)
     - 0.4423, 0.4521
     - 0.4394, 0.4510
     - 0.4235, 0.4532
   * - 0.3 to 1.3 V, transistors and model (us)
     - 0.4740, 0.4730
     - 0.4724, 0.4711
     - 0.4707, 0.4692
   * - SR_FALL (V/us)
     - 3.51
     - 3.50
     - 3.45
   * - psrr differences at 100 kHz, 1 MHz, 10 MHz (dB)
     - 0.06, -1.23, -0.46
     - 0.05, -1.24, -0.46
     - 0.04, -1.24, -0.46

The rises agree within 0.6 % at every load. With 22 pF the sink limits the falls more, and the transistors' fall
ends sharper and earlier still (12.5 mV from its final value 340 ns after the load edge, against 24.6 mV at 20 pF),
which the model does not follow. The figure stays inside the row's 10 %, with less margin than at 20 pF.

What the model leaves out
-------------------------

- The output gate's excursion while the sink carries a fall, which sharpens the end of the fall at heavy loads and
  at ff_hot.
- The delay of the level shifters and the kit buffers between sel and the switch, about 2 ns, and the charge that a
  switch dumps on amux when it opens.
- Any change of the parameters with the input level. They are taken at 0.95 V.
- The wake-up itself. The pad stays undriven for T_WAKE and then follows the loop from wherever it was.
- Leakage with pd high and the ESD network's diodes, so the pad is never clamped.

Planted fault
-------------

The fault model_switch_body (tests/cases/faults/switch_body.patch) ties the body of the channel switch's PMOS to the
channel input. Every open switch then clamps amux to a diode drop above its own input, so ch2 settles at 1.211 V
instead of 1.3 V and ch4 at 1.367 V instead of 1.6 V. The model's parameters, measured with every input at mid-range,
do not change, and settle_error_pct went to 32.2 % at tt, which fails model_agreement.

Other slips were tried first, each on a scratch copy with ``signoff sim signoff/sopab.toml model --corner tt``, and
none failed a model row:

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

The long Rs first failed model_psrr_100k by 3.9 dB. That pointed at a fault in the model. The supply gain at 10 MHz
was taken at the pad and then added at drv, so the pad's own pole filtered it twice. It is now taken back to drv
before it is added, which moved the clean figures by less than 0.1 dB, and the slip is no longer seen. The same slip on the switch's NMOS, its body on the channel input, gave 27.1 %.

Earlier versions
----------------

- With the tanh on both edges and no gate-source coupling the falls settled late: settle_error_pct was 7.8 % at tt,
  5.8 % at ss_cold and 13.1 % at ff_hot. In a scratch Python copy of the model, run on the bench's saved waveforms,
  the coupling alone brought ff_hot to about 10 %. Clipping the falls without the tanh's rounding then gave 5.4 % in
  the bench.
- A falling stage whose excess current winds up a bounded gate state was tried in the same scratch copy. It matched
  one corner or another depending on two extra constants that no block simulation gives, and was dropped.
