# Test library: swinv

define_template -type delay -index_1 {0.01 0.05 0.2} -index_2 {0.001 0.004 0.012} delay_test
define_template -type power -index_1 {0.01 0.05 0.2} -index_2 {0.001 0.004 0.012} power_test
define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
    -delay delay_test -power power_test -area 1.5 \
    -netlist [file join [file dirname [info script]] swinv.spice] swinv
define_arc -type combinational -related_pin A -pin Y swinv
define_leakage -when "!A" swinv
