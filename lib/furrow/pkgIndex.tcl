package ifneeded furrow 0.1 [list source [file join $dir furrow.tcl]]
