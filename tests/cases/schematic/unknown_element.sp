* bench with an element that has no symbol

VDD vdd 0 1

BSRC out 0 v=1

.control
op
.endc
.end
