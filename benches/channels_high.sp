Sopab channels: channels 4 to 7 selected in turn through the register
.include header.spice
.include channels.inc
.include channels_high.stim
.csparam first=4 tstop=24.5u

.control
set num_threads=1
.include channels_measure.inc
.endc
.end
