# Three-state buffer, drive one

source [file join [file dirname [info script]] .. draw_ebufn.tcl]

draw_ebufn weft_ebufn_1 7
finish_cell weft_ebufn_1
quit -noprompt
