# Two-input NOR

source [file join [file dirname [info script]] .. draw_gates.tcl]

draw_two_input weft_nor2_1 nor 550 1000
finish_cell weft_nor2_1
quit -noprompt
