* no control
VDD vdd 0 1.8
.end
