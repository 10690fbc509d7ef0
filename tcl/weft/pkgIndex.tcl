package ifneeded weft 0.1 [list source [file join $dir weft.tcl]]
