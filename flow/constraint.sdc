current_design sopab_tap

# TESTER CLOCK
# The shortest high time of 40 ns is drawn, because the falling-edge flops take the load that long after the rise.
# No path runs from the falling-edge flops back to the rising ones, so the low time binds nothing.
create_clock -name tck -period 100 -waveform {0 40} [get_ports tck]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]  ;# the input buffers of the channel benches
set_load 0.01 [all_outputs]  ;# a level shifter's input inverter and its wire, in pF

# SERIAL INPUTS
# tdi and tld are held from 10 ns before to 10 ns after each rising edge of tck.
set_input_delay -clock tck -max 90 [get_ports {tdi tld}]
set_input_delay -clock tck -min 10 [get_ports {tdi tld}]

# SWITCH ENABLES AND HOLD
# Each output must settle within 10 ns of the edge that launches it. The rising edge opens a switch, drops frc
# and raises hold, and the falling edge closes a switch, raises frc and drops hold. The two delays below give
# exactly that to both edges' flops. With the level shifter's 20 ns, break-before-make keeps at least 10 ns of
# the 40 ns high time, and so does the buffer's power-down ahead of the force switch. The shifters are not
# clocked, so the hold budget is zero.
set_output_delay -clock tck -min 0 [all_outputs]
set_output_delay -clock tck -max 50 -add_delay [all_outputs]
set_output_delay -clock tck -clock_fall -max 30 -add_delay [all_outputs]

# ASYNCHRONOUS CLEAR
# Recovery and removal are not at stake, because the tester waits 10 us after releasing pd before it clocks,
# and por is released when vddl comes up, before any clocking. The clear also reaches park with no clock.
set_false_path -from [get_ports {pd por}]
