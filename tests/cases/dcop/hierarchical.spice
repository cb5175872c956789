.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS
XCORE VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMC fdota_core
.ends
