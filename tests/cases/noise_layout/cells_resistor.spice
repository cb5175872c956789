* a resistor without its value
.subckt fdota OUTP VSS
Rw0 OUTP
.ends
