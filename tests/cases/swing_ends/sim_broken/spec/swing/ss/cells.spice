* stand-in load of the outputs
.subckt stand_in outp outn
RL outp outn 1meg
.ends
