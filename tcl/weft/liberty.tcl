# Liberty writer

namespace eval ::weft::liberty {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Area of a cell from its LEF
proc ::weft::liberty::lef_area {cell} {
    variable root
    set path [file join $root cells $cell $cell.lef]
    if {![file readable $path]} {
        error "$cell: no LEF $path to take the area from"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$cell: LEF $path gives no SIZE"
    }
    return [format %.6g [expr {$width * $height}]]
}

# Numbers as a quoted Liberty list
proc ::weft::liberty::quoted {numbers} {
    return "\"[join [lmap value $numbers {format %.6g $value}] {, }]\""
}

# Table group lines
proc ::weft::liberty::table {indent group template index_1 index_2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($template) \{"]
    lappend lines "$pad  index_1 ([quoted $index_1]);"
    lappend lines "$pad  index_2 ([quoted $index_2]);"
    set quoted_rows [lmap row $rows {quoted $row}]
    lappend lines "$pad  values ([join $quoted_rows ", \\\n$pad    "]);"
    lappend lines "$pad\}"
    return $lines
}

# Write a corner's Liberty from the measurement cache
proc ::weft::liberty::write_library {path corner cache {commit ""}} {
    set parts [weft::corners::parse $corner]
    set vdd [dict get $parts vdd]
    set temp [dict get $parts temp]
    if {[dict get $cache vdd] != $vdd || [dict get $cache temp] != $temp} {
        error "cache [dict get $cache key] was measured at [dict get $cache vdd] V, [dict get $cache temp] C, not at $corner"
    }
    set name "weft__$corner"
    set left_out {}
    set lines {}
    lappend lines "/* Written by bin/weft from the measurement cache [dict get $cache key], run at corner [dict get $cache corner] (section [dict get $cache section])[expr {$commit eq "" ? "" : ", commit $commit"}]. */"
    lappend lines "library ($name) \{"
    foreach line {
        "technology (cmos);"
        "delay_model : table_lookup;"
        "time_unit : \"1ns\";"
        "voltage_unit : \"1V\";"
        "current_unit : \"1mA\";"
        "pulling_resistance_unit : \"1kohm\";"
        "leakage_power_unit : \"1nW\";"
        "capacitive_load_unit (1, pf);"
        "input_threshold_pct_rise : 50;"
        "input_threshold_pct_fall : 50;"
        "output_threshold_pct_rise : 50;"
        "output_threshold_pct_fall : 50;"
        "slew_lower_threshold_pct_rise : 20;"
        "slew_upper_threshold_pct_rise : 80;"
        "slew_lower_threshold_pct_fall : 20;"
        "slew_upper_threshold_pct_fall : 80;"
        "slew_derate_from_library : 1;"
        "default_cell_leakage_power : 0;"
        "default_fanout_load : 1;"
        "default_inout_pin_cap : 0;"
        "default_input_pin_cap : 0;"
        "default_output_pin_cap : 0;"
        "default_leakage_power_density : 0;"
        "nom_process : 1;"
    } {
        lappend lines "  $line"
    }
    lappend lines "  nom_temperature : $temp;" "  nom_voltage : $vdd;"
    lappend lines "  operating_conditions ($corner) \{" "    process : 1;" "    temperature : $temp;" "    voltage : $vdd;" "  \}"
    lappend lines "  default_operating_conditions : $corner;"
    lappend lines "  voltage_map (VDD, $vdd);" "  voltage_map (VSS, 0);"

    dict for {template settings} $weft::lib::templates {
        if {[dict get $settings type] eq "delay"} {
            lappend lines "  lu_table_template ($template) \{" \
                "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;"
        } else {
            lappend lines "  power_lut_template ($template) \{" \
                "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;"
        }
        lappend lines "    index_1 ([quoted [dict get $settings index_1]]);" \
            "    index_2 ([quoted [dict get $settings index_2]]);" "  \}"
    }

    foreach cell [weft::lib::selected] {
        if {![dict exists $cache cells $cell]} {
            error "cache [dict get $cache key] holds no measurement of $cell"
        }
        set measured [dict get $cache cells $cell]
        if {[dict get $measured status] ne "ok"} {
            dict set left_out $cell [dict get $measured problems]
            continue
        }
        lappend lines {*}[cell_lines $cell [dict get $weft::lib::cells $cell] $measured]
    }
    lappend lines "\}"

    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    return $left_out
}

# Lines of one cell
proc ::weft::liberty::cell_lines {cell settings measured} {
    set lines [list "  cell ($cell) \{"]
    set area [expr {[dict exists $settings area] ? [dict get $settings area] : [lef_area $cell]}]
    lappend lines "    area : $area;"

    # Leakage
    set powers {}
    dict for {when values} [dict get $measured leakage] {
        lappend powers [dict get $values power]
    }
    if {[llength $powers] > 0} {
        set mean [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]
        lappend lines "    cell_leakage_power : [format %.6g $mean];"
        dict for {when values} [dict get $measured leakage] {
            lappend lines "    leakage_power () \{" "      when : \"$when\";" \
                "      value : [format %.6g [dict get $values power]];" "    \}"
        }
    }

    # Supplies
    lappend lines "    pg_pin (VPWR) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}"
    lappend lines "    pg_pin (VGND) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"
    lappend lines "    pg_pin (VPB) \{" "      pg_type : nwell;" "      physical_connection : device_layer;" "      voltage_name : VDD;" "    \}"
    lappend lines "    pg_pin (VNB) \{" "      pg_type : pwell;" "      physical_connection : device_layer;" "      voltage_name : VSS;" "    \}"

    # Inputs
    foreach pin [dict get $settings input] {
        set rise [dict get $measured pins $pin rise]
        set fall [dict get $measured pins $pin fall]
        set full [expr {0.5 * ([dict get $rise full] + [dict get $fall full])}]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : VPWR;" "      related_ground_pin : VGND;" \
            "      capacitance : [format %.6g $full];" \
            "      rise_capacitance : [format %.6g [dict get $rise first]];" \
            "      fall_capacitance : [format %.6g [dict get $fall first]];" "    \}"
    }

    # Outputs
    set delay_template [dict get $settings delay]
    set power_template [dict get $settings power]
    foreach pin [dict get $settings output] {
        set template [dict get $weft::lib::templates $delay_template]
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      function : \"[dict get $settings function $pin]\";" \
            "      related_power_pin : VPWR;" "      related_ground_pin : VGND;" \
            "      max_capacitance : [format %.6g [lindex [dict get $template index_2] end]];"
        foreach arc [dict get $settings arcs] {
            if {[dict get $arc pin] ne $pin} {
                continue
            }
            set related [dict get $arc related_pin]
            set when [dict get $arc when]
            set rise [dict get $measured arcs [list $related $pin $when rise]]
            set fall [dict get $measured arcs [list $related $pin $when fall]]
            lappend lines "      timing () \{" "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            lappend lines "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            foreach {group edge quantity} {cell_rise rise delay rise_transition rise transition cell_fall fall delay fall_transition fall transition} {
                set measured_edge [set $edge]
                lappend lines {*}[table 8 $group $delay_template [dict get $measured_edge index_1] \
                    [dict get $measured_edge index_2] [dict get $measured_edge $quantity]]
            }
            lappend lines "      \}"
            lappend lines "      internal_power () \{" "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            foreach {group edge} {rise_power rise fall_power fall} {
                set measured_edge [set $edge]
                lappend lines {*}[table 8 $group $power_template [dict get $measured_edge index_1] \
                    [dict get $measured_edge index_2] [dict get $measured_edge energy]]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}
