# Inverter with four fingers

source [file join [file dirname [info script]] .. draw.tcl]

draw_inverter weft_inv_4 4 5 2
finish_cell weft_inv_4
quit -noprompt
