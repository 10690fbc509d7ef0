# Inverter with one finger

source [file join [file dirname [info script]] .. draw.tcl]

draw_inverter weft_inv_1 1 3 0
finish_cell weft_inv_1
quit -noprompt
