* no transistors here
CLOAD outp outn 2p
