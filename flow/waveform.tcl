# The stock global route writes a reference SDC and then creates tck again without its waveform, which would
# move the falling edge to 50 ns for the rest of the flow. Read the constraints again to restore the 40 ns.
read_sdc $::env(SOPAB_SDC)
set_propagated_clock [all_clocks]
