* Stand-in for fdota: each output at VCM plus set offsets that grow with VDD, behind 100 ns,
* an 18 kOhm and 10 pF supply load and a 100 kOhm reference load.
.subckt fdota VDD VSS INP INN OUTP OUTN VCM IBIAS
RLOAD VDD VSS 18k
CSUPPLY VDD VSS 10p
RREF IBIAS VSS 100k
BP XP VSS V = V(VCM) + ({cm_offset} + {dm_offset}/2 + {cm_slope}*time)*V(VDD)/{vdd}
BN XN VSS V = V(VCM) + ({cm_offset} - {dm_offset}/2 + {cm_slope}*time)*V(VDD)/{vdd}
RP XP OUTP 1k
RN XN OUTN 1k
CP OUTP VSS 100p
CN OUTN VSS 100p
.ends
