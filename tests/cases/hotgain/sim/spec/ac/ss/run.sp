* divider in place of the ac bench, with a plain resistor in place of the kit's segment
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2300
.temp 125
.include cells.spice
V1 in 0 1
.control
op
let gdb = db(v(out))
echo "gain_db = $&gdb"
.endc
.end
