package ifneeded bidgm 0.1 [list source [file join $dir bidgm.tcl]]
