* bench whose reference current has a waveform other than pwl

VDD vdd 0 1
IBIAS vdd ibias dc 5u sin(0 5u 1k)

.control
op
.endc
.end
