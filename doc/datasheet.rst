Sopab datasheet
===============

Sopab puts one of eight internal nodes on one pad for the production tester. Figures in this sheet come from
`signoff run signoff/sopab.toml` of 2026-12-25, with the buffer and its bias (sopab_core) simulated from their
extracted layout and the mux, shifters, monitor and pad network from their schematics; the README's results table
gives each at every corner.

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
     - observed nodes, up to 10 kohm source impedance
   * - pad
     - 0.3 to 1.6 V
     - analog out
     - to the tester, 5 to 50 pF in parallel with 1 Mohm; high impedance with pd high, and may then sit anywhere
       from 0 to 3.6 V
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

Tester procedure
----------------

1. Bring up vdda and vddl in either order, with any ramp from 1 us to 1 ms. While vddl is missing the macro holds
   every switch open, the buffer off and the register in reset.
2. Release pd and wait 10 us. The supply current settles within 5.8 us of the release or of the end of a supply ramp
   at every corner, and until the bias is up the output stage is held off, so the pad stays below 0.3 V (startup
   bench, 5 pF).
3. Shift the word {en, ch[2:0]} into tdi, MSB first, with tld low, one bit on each rising edge of tck. en = 0 parks
   the buffer input at vssa, so the pad reads below 0.3 V.
4. Hold tld high for one rising edge of tck. Every switch opens at that edge. The new channel connects when tck falls
   again, so the tck high time of the load pulse is also the break-before-make gap.
5. Keep the high time of that load pulse between 40 ns and 500 ns. Within that range the pad is within 1 mV of its
   final value 2 us after the rising edge of the load pulse; the settle bench runs every change at 40 ns and at
   500 ns high. A longer high time delays the connection by as much; no bench runs it. The final value differs from
   the channel's voltage by the buffer's offset (offset row below), so a reading compares against the channel within
   that offset, not within 1 mV.
6. tck may stop after the load pulse; the channel stays connected.
7. Setting pd opens every switch at once and makes the pad high impedance.

Electrical figures
------------------

Worst of tt, ss_cold and ff_hot unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Figure
     - Limit
     - Worst
     - Corner
   * - Error at the pad 3 us after load, each channel
     - 15 mV
     - 0.013 mV
     - ss_cold
   * - Break-before-make gap at 40 ns tck high
     - 10 ns min
     - 40.9 ns
     - tt
   * - Settling to 1 mV after a 1 V channel change, 20 pF
     - 2 us
     - 1.14 us
     - ss_cold
   * - Phase margin, 5 pF and 50 pF, every 0 dB crossing
     - 55 deg min
     - 67.7 deg
     - ff_hot, 50 pF
   * - DC loop gain (our own row)
     - 90 dB min
     - 92.7 dB
     - ff_hot
   * - Supply rejection, DC and 100 kHz
     - 60 and 30 dB min
     - 91.1 and 60.0 dB
     - ff_hot, ss_cold
   * - Supply rejection, 1 MHz (stretch)
     - 30 dB min
     - 41.7 dB
     - ss_cold
   * - Supply rejection, lowest from DC to 100 MHz (our own aim, not met)
     - 30 dB min
     - 26.5 dB
     - ff_hot
   * - Offset, mux input to pad, mean plus and minus 3 sigma of 50 mismatch samples
     - 15 mV
     - -3.65 and 3.41 mV
     - tt; ss_cold and ff_hot in doc/crossings.rst
   * - Feedthrough from an open channel, 1 Vpp at 1 MHz
     - -50 dB max
     - -88.3 dB
     - ff_hot
   * - Pad leakage with pd high, pad 0 to 3.6 V, 125 C
     - 100 nA
     - 53.5 nA
     - ff_hot, vdda 3.0 V
   * - Supply power, channel selected, tck stopped
     - 1.2 mW
     - 0.960 mW
     - tt only
   * - Supply current within 5 % after a ramp or pd release
     - 10 us
     - 5.76 us
     - ss_cold
   * - Bias branch current 10 us after a ramp or pd release (our own row)
     - 2 to 8 uA
     - 2.96 to 6.17 uA
     - ss_cold, ff_hot
   * - Highest pad voltage on wake-up, input parked, 5 pF (our own row)
     - 300 mV
     - 40 mV
     - ss_cold
   * - Pad 2 to 4 us after a 1 V change, 60 mVpp on vdda (below, our own row)
     - 1 mV
     - 0.45 mV
     - ff_hot
   * - Peak on the input gate and across the output devices, 2 kV human-body discharge into the unpowered pad (our own rows)
     - 5.3 V
     - 3.31 V
     - ff_hot, drv to vssa
   * - Switches conducting at once during supply ramps and pd
     - 1
     - 1
     - every corner

Supply disturbance
------------------

Above the loop's 4 MHz crossover the rejection rests on the output stage alone and falls to its lowest, 26.5 dB at
ff_hot, between 10 and 100 MHz. The largest disturbance on vdda that keeps the pad within 1 mV of its final value
follows from the lowest rejection of the three corners in each band (psrr bench, inputs at 0.3 and 1.6 V), for a
single tone. The peaks of several tones add.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Band
     - Lowest rejection
     - Largest disturbance on vdda
   * - 100 kHz
     - 60.0 dB
     - 2.0 Vpp
   * - 1 MHz
     - 41.7 dB
     - 244 mVpp
   * - 10 MHz
     - 27.6 dB
     - 48 mVpp
   * - 100 MHz
     - 37.8 dB
     - 156 mVpp
   * - anywhere from DC to 100 MHz
     - 26.5 dB
     - 42 mVpp

The disturb bench holds the pad to 0.45 mV from 2 to 4 us after a 1 V channel change with 20 mVpp at 16 MHz,
20 mVpp at 48 MHz and 20 mVpp at 50 kHz on vdda at once.

Real-number model
-----------------

model/sopab_model.sv models the mux and the buffer for the chip's simulations. It takes the observed nodes, vdda,
the register's switch enables, park and pd, gives the pad voltage, and reads a parameter file for each corner. Its
1 mV settling time after each of the four 1 V channel changes is within 5.4 % of the transistors' at tt, ss_cold
and ff_hot, and its supply rejection at 100 kHz, 1 MHz and 10 MHz within 1.7 dB, from `signoff sim
signoff/sopab.toml model --corner tt,ss_cold,ff_hot`. The note Sopab real-number model gives its equations and its
parameters at each corner.
