# Two-input NAND

source [file join [file dirname [info script]] .. draw_gates.tcl]

draw_two_input weft_nand2_1 nand 650 850
finish_cell weft_nand2_1
quit -noprompt
