# Test library: swtri

define_template -type delay -index_1 {0.01 0.1 0.2} -index_2 {0.002 0.011 0.02} delay_tri
define_template -type power -index_1 {0.01 0.1 0.2} -index_2 {0.002 0.011 0.02} power_tri
define_cell -input {A TE_B} -output {Z} -pinlist {A TE_B Z VPWR VGND VPB VNB} -function {Z "A"} \
    -three_state {Z "TE_B"} -delay delay_tri -power power_tri -area 3.75 \
    -netlist [file join [file dirname [info script]] swtri.spice] swtri
define_arc -type combinational -related_pin A -pin Z swtri
define_arc -type three_state_enable -related_pin TE_B -pin Z swtri
define_arc -type three_state_disable -related_pin TE_B -pin Z swtri
define_leakage -when "!A&!TE_B" swtri
define_leakage -when "A&TE_B" swtri
