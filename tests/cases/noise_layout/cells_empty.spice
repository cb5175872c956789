* no devices
.subckt fdota OUTP VSS
.ends
