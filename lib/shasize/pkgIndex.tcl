package ifneeded shasize 0.1 [list source [file join $dir shasize.tcl]]
