.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS
R1 VDD xcore_cms 1k
.ends
