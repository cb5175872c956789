* divider in place of the ac bench, with a plain resistor in place of the kit's segment
* written by tests/cases/hotgain/stand_in.tcl
.include cells.spice
V1 in 0 1
VG gate 0 0.5
XDUT in out gate 0 divider
.control
op
let gdb = db(v(out))
echo "gain_db = $&gdb"
.endc
.end
