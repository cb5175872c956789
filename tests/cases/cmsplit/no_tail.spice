.subckt fdota_core VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG
R1 OUTP VSS 1Meg
R2 OUTN VSS 1Meg
R3 INP VSS 1Meg
R4 INN VSS 1Meg
R5 CMC VSS 1Meg
R6 CMG VSS 1Meg
R7 IBIAS VSS 1Meg
.ends fdota_core
