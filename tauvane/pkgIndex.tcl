package ifneeded tauvane 0.1 [list source [file join $dir tauvane.tcl]]
