* run at ss, 1.62 V, 125 C, res high, cap high
.temp 125
.param vdd=1.62
.include cells.spice
.control
ac dec 50 0.1 1G
meas ac gain_db find gdb at=1
.endc
.end
