# Inverter with two fingers

source [file join [file dirname [info script]] .. draw.tcl]

draw_inverter weft_inv_2 2 3 0
finish_cell weft_inv_2
quit -noprompt
