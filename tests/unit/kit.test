# Kit cell description tests

# Read the kit description into a clean library, and leave it clean after
proc kit_load {} {
    weft::lib::clear
    uplevel #0 [list source [file join $::root char kit.tcl]]
}

tcltest::test kit-1 {the kit description names its library kit and defines the six kit cells in order} -body {
    puts "  reading char/kit.tcl"
    kit_load
    list $weft::lib::library $weft::lib::order
} -result {kit {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__ebufn_1}}

tcltest::test kit-2 {the kit cells keep the kit's pin names, and the buffer is enabled while TE_B is low} -body {
    kit_load
    lmap cell $weft::lib::order {
        list [dict get $weft::lib::cells $cell input] [dict get $weft::lib::cells $cell output] [dict get $weft::lib::cells $cell three_state]
    }
} -result {{A Y {}} {A Y {}} {A Y {}} {{A B} Y {}} {{A B} Y {}} {{A TE_B} Z {Z "TE_B"}}}

tcltest::test kit-3 {the areas come from the kit's LEF: 1.38, 2.30 and 3.68 um wide by 2.72 um} -body {
    kit_load
    lmap cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__ebufn_1} {
        weft::liberty::lef_area $cell [dict get $weft::lib::cells $cell lef]
    }
} -result {3.7536 6.256 10.0096}

tcltest::test kit-4 {the two-input arcs carry no when and take the one side state that sensitises them} -body {
    kit_load
    lmap cell {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1} {
        lmap arc [dict get $weft::lib::cells $cell arcs] {
            list [dict get $arc related_pin] [dict get $arc when] [dict get $arc levels] [dict get $arc sense]
        }
    }
} -result {{{A {} {B 1} negative_unate} {B {} {A 1} negative_unate}} {{A {} {B 0} negative_unate} {B {} {A 0} negative_unate}}}

tcltest::test kit-5 {the kit cells take the project's grids by drive strength, and the kit's three-state buffer a first index of its own above its larger Z} -body {
    kit_load
    list [lmap cell $weft::lib::order {dict get $weft::lib::cells $cell delay}] \
        [dict get $weft::lib::templates delay_x1 index_2] [lindex [dict get $weft::lib::templates delay_x1z_kit index_2] 0]
} -result {{delay_x1 delay_x2 delay_x4 delay_x1 delay_x1 delay_x1z_kit} {0.0002 0.002 0.006 0.015 0.04 0.1 0.25 0.6} 0.004}

# Design review R31 and R27: the slew axis ends past the 2.53 ns that
# sense_long delivers at GtKssThVl, and the single-strength first load lies
# below logic_short's smallest near capacitance of 0.26 fF
tcltest::test kit-5b {every template's slew axis ends at 3.0 ns or more, and the first loads lie below the smallest near capacitance of the glue nets each strength drives (0.26, 0.89 and 2.58 fF)} -body {
    kit_load
    set ends {}
    dict for {name template} $weft::lib::templates {
        if {[lindex [dict get $template index_1] end] < 3.0} {
            lappend ends $name
        }
    }
    set firsts [lmap {name near} {delay_x1 0.00026 delay_x2 0.00089 delay_x1z 0.00258} {
        expr {[lindex [dict get $weft::lib::templates $name index_2] 0] < $near}
    }]
    list [dict size $weft::lib::templates] $ends $firsts
} -result {10 {} {1 1 1}}

tcltest::test kit-6 {a missing PDK_ROOT stops the description} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        kit_load
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*PDK_ROOT*}

weft::lib::clear
rename kit_load {}
