package ifneeded cabin 0.1 [list source [file join $dir cabin.tcl]]
