Sopab channels: channels 0 to 3 selected in turn through the register
.include header.spice
.include channels.inc
.include channels_low.stim
.csparam first=0 tstop=24.5u

.control
set num_threads=1
.include channels_measure.inc
.endc
.end
