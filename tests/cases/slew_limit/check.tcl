# Slews and limit violations of slew_past.v in OpenSTA, for
# tests/unit/slew_limit.test: the library, netlist and SPEF come from
# WEFT_LIBERTY, WEFT_VERILOG and WEFT_SPEF
foreach name {LIBERTY VERILOG SPEF} {
    if {![info exists env(WEFT_$name)] || $env(WEFT_$name) eq ""} {
        puts "Error: WEFT_$name is not set"
        exit 1
    }
}
read_liberty $env(WEFT_LIBERTY)
read_verilog $env(WEFT_VERILOG)
link_design slew_past
read_spef $env(WEFT_SPEF)
set_input_transition 0.06 [get_ports in]
set_load 0.01 [get_ports out]
report_check_types -max_slew -max_capacitance -violators
set pins {u1/Y u2/A}
foreach name $pins {
    set pin [get_pins $name]
    puts "weft: slew $name [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
}
puts "weft: done [llength $pins]"
