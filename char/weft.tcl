# weft library

# Grids for each drive strength: slew (ns) and total output capacitance (pF)
set slews {0.005 0.02 0.06 0.15 0.4 1.0 1.75 2.5}
foreach {strength loads} {
    1 {0.0005 0.002 0.006 0.015 0.04 0.1 0.25 0.6}
    2 {0.001 0.004 0.012 0.03 0.08 0.2 0.5 1.2}
    4 {0.002 0.008 0.024 0.06 0.16 0.4 1.0 2.4}
} {
    define_template -type delay -index_1 $slews -index_2 $loads delay_x$strength
    define_template -type power -index_1 $slews -index_2 $loads power_x$strength
}

# Inverters
foreach strength {1 2 4} {
    set cell weft_inv_$strength
    define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
        -delay delay_x$strength -power power_x$strength $cell
    define_arc -type combinational -related_pin A -pin Y $cell
    define_leakage -when "!A" $cell
    define_leakage -when "A" $cell
}
