package ifneeded kautrim::production 1.0 [list source [file join $dir production.tcl]]
