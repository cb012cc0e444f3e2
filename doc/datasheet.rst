Sopab datasheet
===============

Sopab puts one of eight internal nodes on one pad for the production tester. Figures in this sheet come from the
schematic (junction areas and estimated wire loads), from `signoff sim signoff/sopab.toml BENCH --corner CORNER`
runs made on 2026-12-25; the README's results table gives each at every corner. Nothing is drawn or extracted yet.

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
2. Release pd and wait 10 us. The bias settles within 1.3 us of the release or of the end of a supply ramp at every
   corner (startup bench).
3. Shift the word {en, ch[2:0]} into tdi, MSB first, with tld low, one bit on each rising edge of tck. en = 0 parks
   the buffer input at vssa, so the pad reads below 0.3 V.
4. Hold tld high for one rising edge of tck. Every switch opens at that edge. The new channel connects when tck falls
   again, so the tck high time of the load pulse is also the break-before-make gap.
5. Keep the high time of that load pulse between 40 ns and 500 ns. Within that range the pad is within 1 mV of the
   channel 2 us after the rising edge of the load pulse; the settle bench runs every change at 40 ns and at 500 ns
   high. A longer high time delays the connection by as much; no bench runs it.
6. tck may stop after the load pulse; the channel stays connected.
7. Setting pd opens every switch at once and makes the pad high impedance.

Electrical figures
------------------

Schematic, worst of tt, ss_cold and ff_hot unless a corner is named.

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
     - ff_hot
   * - Break-before-make gap at 40 ns tck high
     - 10 ns min
     - 40.9 ns
     - tt
   * - Settling to 1 mV after a 1 V channel change, 20 pF
     - 2 us
     - 1.11 us
     - ss_cold
   * - Phase margin, 5 pF and 50 pF, every 0 dB crossing
     - 55 deg min
     - 60.6 deg
     - ff_hot, 50 pF
   * - Supply rejection, DC and 100 kHz
     - 60 and 30 dB min
     - 91.4 and 56.9 dB
     - ff_hot, ss_cold
   * - Supply rejection, 1 MHz (stretch)
     - 30 dB min
     - 33.4 dB
     - ss_cold
   * - Offset, mux input to pad, 3 sigma of 50 mismatch samples
     - 15 mV
     - 5.57 mV
     - tt only
   * - Feedthrough from an open channel, 1 Vpp at 1 MHz
     - -50 dB max
     - -88.3 dB
     - ff_hot
   * - Pad leakage with pd high, pad 0 to 3.6 V, 125 C
     - 100 nA
     - 18.4 nA
     - ff_hot
   * - Supply power, channel selected, tck stopped
     - 1.2 mW
     - 0.687 mW
     - tt only
   * - Bias within 5 % after a ramp or pd release
     - 10 us
     - 1.26 us
     - ss_cold
   * - Switches conducting at once during supply ramps and pd
     - 1
     - 1
     - every corner
