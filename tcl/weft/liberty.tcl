# Liberty writer

namespace eval ::weft::liberty {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Area of a cell from its macro in a LEF, by default the cell's own LEF
proc ::weft::liberty::lef_area {cell {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root cells $cell $cell.lef]
    }
    if {![file readable $path]} {
        error "$cell: no LEF $path to take the area from"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pattern [format {^MACRO[ \t]+%s[ \t]*$(.*?)^END[ \t]+%s[ \t]*$} $cell $cell]
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![regexp -lineanchor $pattern $text -> macro]} {
        error "$cell: LEF $path holds no macro $cell"
    }
    if {![regexp {\ySIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $macro -> width height]} {
        error "$cell: macro $cell in LEF $path gives no SIZE"
    }
    return [format %.6g [expr {$width * $height}]]
}

# Value stored in a cache, or an error that names it
proc ::weft::liberty::lookup {measured what args} {
    if {![dict exists $measured {*}$args]} {
        error "$what: the cache holds no [join $args /]"
    }
    return [dict get $measured {*}$args]
}

# One finite number as Liberty writes it
proc ::weft::liberty::number {value what} {
    if {![string is double -strict $value] || [catch {format %.6g $value} text] || [string match -nocase *inf* $text]} {
        error "$what: [list $value] is not a finite number"
    }
    return $text
}

# Numbers as a quoted Liberty list
proc ::weft::liberty::quoted {numbers {what numbers}} {
    return "\"[join [lmap value $numbers {number $value $what}] {, }]\""
}

# Template of a table's shape, named with its size
proc ::weft::liberty::shape_template {shapesName template type index_1 index_2} {
    upvar 1 $shapesName shapes
    switch -- $type {
        current {set name $template}
        receiver {set name "${template}_[llength $index_1]"}
        default {set name "${template}_[llength $index_1]x[llength $index_2]"}
    }
    # Tables of one size on other axes get a number after the size
    set base $name
    set count 1
    while {[dict exists $shapes $name]} {
        if {[dict get $shapes $name index_1] eq $index_1 && [dict get $shapes $name index_2] eq $index_2} {
            return $name
        }
        set name "${base}_[incr count]"
    }
    dict set shapes $name [dict create type $type index_1 $index_1 index_2 $index_2]
    return $name
}

# Table group lines, on the template of its shape
proc ::weft::liberty::table {shapesName indent group template measured quantity what} {
    upvar 1 $shapesName shapes
    set settings [dict get $weft::lib::templates $template]
    set index_1 [lookup $measured $what index_1]
    set index_2 [lookup $measured $what index_2]
    set rows [lookup $measured $what $quantity]

    # Check the axes against the template and the rows against the axes
    foreach axis {index_1 index_2} {
        set values [set $axis]
        weft::lib::check_axis "$what $axis" $values
        set ends [dict get $settings $axis]
        if {[lindex $values 0] != [lindex $ends 0] || [lindex $values end] != [lindex $ends end]} {
            error "$what: $axis runs from [lindex $values 0] to [lindex $values end], not over the $template axis from [lindex $ends 0] to [lindex $ends end]"
        }
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$what: $quantity has [llength $rows] rows for [llength $index_1] slews"
    }
    foreach row $rows slew $index_1 {
        if {[llength $row] != [llength $index_2]} {
            error "$what: $quantity at slew $slew ns has [llength $row] values for [llength $index_2] loads"
        }
        foreach value $row load $index_2 {
            number $value "$what: $quantity at slew $slew ns, load $load pF"
        }
    }

    set name [shape_template shapes $template [dict get $settings type] $index_1 $index_2]
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($name) \{"]
    lappend lines "$pad  index_1 ([quoted $index_1]);"
    lappend lines "$pad  index_2 ([quoted $index_2]);"
    set quoted_rows [lmap row $rows {quoted $row}]
    lappend lines "$pad  values ([join $quoted_rows ", \\\n$pad    "]);"
    lappend lines "$pad\}"
    return $lines
}

# Write a corner's Liberty from the measurement cache
proc ::weft::liberty::write_library {args} {
    set ccs 0
    if {[lindex $args 0] eq "-ccs"} {
        set ccs 1
        set args [lrange $args 1 end]
    }
    if {[llength $args] < 3 || [llength $args] > 4} {
        error "usage: write_library ?-ccs? PATH CORNER CACHE ?COMMIT?"
    }
    lassign $args path corner cache commit
    set parts [weft::corners::parse $corner]
    set vdd [dict get $parts vdd]
    set temp [dict get $parts temp]
    foreach field {key corner section temp vdd cells} {
        if {![dict exists $cache $field]} {
            error "the measurement cache for $corner holds no $field"
        }
    }

    # Check the cache's devices, temperature and supply against the corner
    set key [dict get $cache key]
    set expected [weft::corners::key $corner [regexp {_r[a-z]+_c[a-z]+$} $key]]
    if {$key ne $expected} {
        error "cache $key was measured for other devices, temperature or supply than $corner, whose cache is $expected"
    }
    if {[dict get $cache vdd] != $vdd || [dict get $cache temp] != $temp} {
        error "cache $key was measured at [dict get $cache vdd] V, [dict get $cache temp] C, not at $corner"
    }

    # Hold every slew of a design inside the slew axes, past whose ends
    # OpenSTA extrapolates the tables with no message
    set max_transition [slew_limit [weft::lib::selected]]

    # Cells, each table on a template of its own shape
    set shapes [dict create]
    set left_out [dict create]
    set cell_lines {}
    foreach cell [weft::lib::selected] {
        if {![dict exists $cache cells $cell]} {
            error "cache $key holds no measurement of $cell"
        }
        set measured [dict get $cache cells $cell]
        set problems [failures $cell [dict get $weft::lib::cells $cell] $measured]
        if {[llength $problems] > 0} {
            dict set left_out $cell $problems
            continue
        }
        lappend cell_lines {*}[cell_lines shapes $cell [dict get $weft::lib::cells $cell] $measured $max_transition $ccs]
    }

    # Header and units
    set name "${weft::lib::library}__$corner"
    set lines {}
    set view [expr {$ccs ? "CCS and NLDM" : "NLDM"}]
    lappend lines "/* $view view written by bin/weft from the measurement cache $key, run at corner [dict get $cache corner] (section [dict get $cache section])[expr {$commit eq "" ? "" : ", commit $commit"}]. */"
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
    lappend lines "  default_max_transition : [number $max_transition "the slew limit"];"
    lappend lines "  nom_temperature : $temp;" "  nom_voltage : $vdd;"
    lappend lines "  operating_conditions ($corner) \{" "    process : 1;" "    temperature : $temp;" "    voltage : $vdd;" "  \}"
    lappend lines "  default_operating_conditions : $corner;"
    lappend lines "  voltage_map (VDD, $vdd);" "  voltage_map (VSS, 0);"

    # Templates of the table shapes in use
    # ABC's read_lib asserts that a table has its template's size, so each
    # shape that refinement made gets a template of its own.
    dict for {template settings} $shapes {
        switch -- [dict get $settings type] {
            delay {
                lappend lines "  lu_table_template ($template) \{" \
                    "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;"
            }
            power {
                lappend lines "  power_lut_template ($template) \{" \
                    "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;"
            }
            receiver {
                lappend lines "  lu_table_template ($template) \{" "    variable_1 : input_net_transition;"
            }
            current {
                lappend lines "  output_current_template ($template) \{" \
                    "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
                    "    variable_3 : time;" "  \}"
                continue
            }
        }
        lappend lines "    index_1 ([quoted [dict get $settings index_1]]);"
        if {[dict get $settings index_2] ne ""} {
            lappend lines "    index_2 ([quoted [dict get $settings index_2]]);"
        }
        lappend lines "  \}"
    }
    lappend lines {*}$cell_lines "\}"

    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    return $left_out
}

# Problems that leave a cell out: its own and those of its arcs
proc ::weft::liberty::failures {cell settings measured} {
    set status [lookup $measured $cell status]
    set problems [expr {[dict exists $measured problems] ? [dict get $measured problems] : {}}]
    foreach arc [dict get $settings arcs] {
        foreach edge {rise fall} {
            set arc_key [weft::lib::arc_key $arc $edge]
            if {![dict exists $measured arcs $arc_key status]} {
                continue
            }
            set arc_status [dict get $measured arcs $arc_key status]
            set name [weft::lib::arc_name $arc $edge]
            if {$arc_status ne "ok" && "$name: $arc_status" ni $problems} {
                lappend problems "$name: $arc_status"
            }
        }
    }
    if {$status ne "ok" && [llength $problems] == 0} {
        lappend problems "status $status"
    }
    return $problems
}

# Lines of one cell
proc ::weft::liberty::cell_lines {shapesName cell settings measured max_transition {ccs 0}} {
    upvar 1 $shapesName shapes
    set lines [list "  cell ($cell) \{"]
    set lef [expr {[dict exists $settings lef] ? [dict get $settings lef] : ""}]
    set area [expr {[dict exists $settings area] ? [dict get $settings area] : [lef_area $cell $lef]}]
    lappend lines "    area : [number $area "$cell area"];"

    # Leakage of each listed state, and their mean
    set states {}
    foreach state [dict get $settings leakage] {
        set when [dict get $state when]
        lappend states $when [number [lookup $measured "$cell leakage when '$when'" leakage $when power] \
            "$cell leakage when '$when'"]
    }
    if {[llength $states] > 0} {
        set powers [dict values $states]
        set mean [expr {[tcl::mathop::+ {*}$powers] / double([llength $powers])}]
        lappend lines "    cell_leakage_power : [number $mean "$cell leakage"];"
        dict for {when power} $states {
            lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : $power;" "    \}"
        }
    }

    # Supplies
    lappend lines "    pg_pin (VPWR) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}"
    lappend lines "    pg_pin (VGND) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"
    lappend lines "    pg_pin (VPB) \{" "      pg_type : nwell;" "      physical_connection : device_layer;" "      voltage_name : VDD;" "    \}"
    lappend lines "    pg_pin (VNB) \{" "      pg_type : pwell;" "      physical_connection : device_layer;" "      voltage_name : VSS;" "    \}"

    # Inputs, each limited to the end of its cell's slew axis, since OpenSTA
    # applies default_max_transition to outputs alone
    set input_limit [lindex [dict get $weft::lib::templates [dict get $settings delay] index_1] end]
    foreach pin [dict get $settings input] {
        set what "$cell pin $pin"
        set charges [dict create]
        foreach edge {rise fall} {
            foreach part {first full} {
                dict set charges $edge $part [number [lookup $measured $what pins $pin $edge $part] "$what $edge $part"]
            }
        }
        set full [weft::measure::swing_capacitance $charges $what]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : VPWR;" "      related_ground_pin : VGND;" \
            "      capacitance : [number $full $what];" \
            "      rise_capacitance : [dict get $charges rise first];" \
            "      fall_capacitance : [dict get $charges fall first];" \
            "      max_transition : [number $input_limit "$what max_transition"];"
        if {$ccs} {
            lappend lines {*}[receiver_lines shapes [dict get $settings delay] $measured $pin $what]
        }
        lappend lines "    \}"
    }

    # Outputs
    set delay_template [dict get $settings delay]
    set power_template [dict get $settings power]
    foreach {template type} [list $delay_template delay $power_template power] {
        if {[dict get $weft::lib::templates $template type] ne $type} {
            error "$cell: template $template is not a $type template"
        }
    }
    foreach pin [dict get $settings output] {
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      function : \"[dict get $settings function $pin]\";"

        # A three-state output names its enable and carries its own capacitance
        if {[dict exists $settings three_state $pin]} {
            set capacitance [lookup $measured "$cell pin $pin" outputs $pin capacitance]
            lappend lines "      three_state : \"[dict get $settings three_state $pin]\";" \
                "      capacitance : [number $capacitance "$cell pin $pin capacitance"];"
        }
        set limit [max_capacitance $cell $pin $settings $measured $max_transition]
        lappend lines "      related_power_pin : VPWR;" "      related_ground_pin : VGND;" \
            "      max_capacitance : $limit;"
        foreach arc [dict get $settings arcs] {
            if {[dict get $arc pin] ne $pin} {
                continue
            }
            set related [dict get $arc related_pin]
            set when [dict get $arc when]
            set type [dict get $arc type]
            set name "$cell [weft::lib::arc_name $arc {}]"
            set name [string trimright $name]
            foreach edge {rise fall} {
                set $edge [lookup $measured "$name $edge" arcs [weft::lib::arc_key $arc $edge]]
            }
            lappend lines "      timing () \{" "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            lappend lines "        timing_sense : [dict get $arc sense];" "        timing_type : $type;"

            # A disable arc has delays and no output waveform. A disabled
            # output makes no transition, which Liberty writes as a scalar 0
            # and OpenSTA requires.
            if {$type eq "three_state_disable"} {
                foreach {group edge} {cell_rise rise cell_fall fall} {
                    lappend lines {*}[table shapes 8 $group $delay_template [set $edge] delay "$name $edge"]
                }
                foreach group {rise_transition fall_transition} {
                    lappend lines "        $group (scalar) \{" "          values (\"0\");" "        \}"
                }
                lappend lines "      \}"
                continue
            }
            foreach {group edge quantity} {cell_rise rise delay rise_transition rise transition cell_fall fall delay fall_transition fall transition} {
                lappend lines {*}[table shapes 8 $group $delay_template [set $edge] $quantity "$name $edge"]
            }
            if {$ccs} {
                foreach edge {rise fall} {
                    lappend lines {*}[current_lines shapes $delay_template [set $edge] $edge "$name $edge"]
                }
            }
            lappend lines "      \}"
            lappend lines "      internal_power () \{" "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            foreach {group edge} {rise_power rise fall_power fall} {
                lappend lines {*}[table shapes 8 $group $power_template [set $edge] energy "$name $edge"]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# Slew limit of a library, the earliest end of its cells' slew axes
proc ::weft::liberty::slew_limit {cells} {
    set ends {}
    foreach cell $cells {
        if {![dict exists $weft::lib::cells $cell]} {
            error "no cell $cell in the library description"
        }
        set template [dict get $weft::lib::cells $cell delay]
        lappend ends [lindex [dict get $weft::lib::templates $template index_1] end]
    }
    if {[llength $ends] == 0} {
        error "no cell to take the slew limit from"
    }
    return [tcl::mathfunc::min {*}$ends]
}

# Least load at which a row of output slews reaches a limit, along the
# straight lines between its points as OpenSTA interpolates; empty when
# the row stays below it
proc ::weft::liberty::crossing_load {loads slews limit what} {
    if {[llength $loads] != [llength $slews] || [llength $loads] < 2} {
        error "$what has [llength $slews] values for [llength $loads] loads"
    }
    if {[lindex $slews 0] >= $limit} {
        error "$what is [lindex $slews 0] ns at the first load, [lindex $loads 0] pF, and already reaches the $limit ns slew limit"
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] \
            below [lrange $slews 0 end-1] above [lrange $slews 1 end] {
        if {$above >= $limit} {
            return [expr {$low + ($high - $low) * ($limit - $below) / double($above - $below)}]
        }
    }
    return ""
}

# A positive number cut down to six significant digits, so that the
# written value never passes it
proc ::weft::liberty::floor_digits {value} {
    if {!([string is double -strict $value] && $value > 0)} {
        error "[list $value] is not a positive number"
    }
    set text [format %.6g $value]
    if {$text > $value} {
        set step [expr {10.0 ** (floor(log10($value)) - 5)}]
        set text [format %.6g [expr {(round($text / $step) - 1) * $step}]]
    }
    return $text
}

# max_capacitance of an output, the least load at which any of its arcs'
# output slews reaches the library's slew limit, or the last load index
# where none does
proc ::weft::liberty::max_capacitance {cell pin settings measured max_transition} {
    set last [lindex [dict get $weft::lib::templates [dict get $settings delay] index_2] end]
    set least $last
    foreach arc [dict get $settings arcs] {
        if {[dict get $arc pin] ne $pin || [dict get $arc type] eq "three_state_disable"} {
            continue
        }
        foreach edge {rise fall} {
            set what "$cell [string trimright [weft::lib::arc_name $arc $edge]]"
            set table [lookup $measured $what arcs [weft::lib::arc_key $arc $edge]]
            set loads [lookup $table $what index_2]
            foreach slew [lookup $table $what index_1] row [lookup $table $what transition] {
                set load [crossing_load $loads $row $max_transition "$what: transition at slew $slew ns"]
                if {$load ne "" && $load < $least} {
                    set least $load
                }
            }
        }
    }
    return [floor_digits $least]
}

# Receiver capacitance tables of an input pin
#
# C1 is the charge from the start of the edge to its 50 % crossing, and C2
# the charge from there to the end, each over half the swing.
proc ::weft::liberty::receiver_lines {shapesName template measured pin what} {
    upvar 1 $shapesName shapes
    set lines [list "      receiver_capacitance () \{"]
    foreach {part index} {first 1 second 2} {
        foreach edge {rise fall} {
            set table [lookup $measured "$what $edge" pins $pin $edge receiver]
            set slews [lookup $table "$what $edge receiver" index_1]
            set values [lookup $table "$what $edge receiver" $part]
            weft::lib::check_axis "$what $edge receiver index_1" $slews
            if {[llength $values] != [llength $slews]} {
                error "$what $edge: [llength $values] receiver values for [llength $slews] slews"
            }
            foreach value $values slew $slews {
                if {!([number $value "$what $edge receiver at $slew ns"] > 0)} {
                    error "$what $edge: receiver capacitance $value pF at $slew ns is not positive"
                }
            }
            set name [shape_template shapes [string map {delay receiver} $template] receiver $slews {}]
            lappend lines "        receiver_capacitance${index}_$edge ($name) \{" \
                "          index_1 ([quoted $slews]);" "          values ([quoted $values]);" "        \}"
        }
    }
    lappend lines "      \}"
    return $lines
}

# Output current group of an arc edge, one vector for each grid point
proc ::weft::liberty::current_lines {shapesName template measured edge what} {
    upvar 1 $shapesName shapes
    set index_1 [lookup $measured $what index_1]
    set index_2 [lookup $measured $what index_2]
    set references [lookup $measured $what reference]
    set waves [lookup $measured $what wave]
    set name [shape_template shapes [string map {delay current} $template] current {} {}]
    set lines [list "        output_current_$edge () \{"]
    foreach slew $index_1 reference_row $references wave_row $waves {
        foreach load $index_2 reference $reference_row wave $wave_row {
            set point "$what output current at slew $slew ns, load $load pF"
            if {[llength $wave] != 2} {
                error "$point: the cache holds no waveform"
            }
            lassign $wave times currents
            if {[llength $times] != [llength $currents] || [llength $times] < 2} {
                error "$point: [llength $times] times for [llength $currents] currents"
            }
            weft::measure::wave_check $times $currents $edge $point
            lappend lines "          vector ($name) \{" \
                "            reference_time : [number $reference $point];" \
                "            index_1 (\"[number $slew $point]\");" "            index_2 (\"[number $load $point]\");" \
                "            index_3 ([quoted $times $point]);" "            values ([quoted $currents $point]);" \
                "          \}"
        }
    }
    lappend lines "        \}"
    return $lines
}

# Worst refinement centre of a cache, as a line
proc ::weft::liberty::worst_centre {cache} {
    set worst {}
    dict for {cell measured} [dict get $cache cells] {
        if {![dict exists $measured arcs]} {
            continue
        }
        dict for {arc table} [dict get $measured arcs] {
            if {![dict exists $table centres]} {
                continue
            }
            foreach centre [dict get $table centres] {
                if {$worst eq "" || [dict get $centre target] > [dict get $worst target]} {
                    set worst [dict replace $centre cell $cell arc $arc]
                }
            }
        }
    }
    if {$worst eq ""} {
        return "no refinement centre in cache [dict get $cache key]"
    }
    lassign [dict get $worst arc] related pin when edge type
    lassign $weft::char::target percent ns
    return [format "worst refinement centre of cache %s: %s %s->%s%s%s %s %s at slew %s ns, load %s pF, %+.3f ps (%+.2f %%), %.2f of the %s %% or %s ps target" \
        [dict get $cache key] [dict get $worst cell] $related $pin [expr {$type eq "" ? "" : " $type"}] \
        [expr {$when eq "" ? "" : " when '$when'"}] \
        $edge [dict get $worst quantity] [dict get $worst slew] [dict get $worst load] \
        [expr {[dict get $worst error] * 1000}] [dict get $worst percent] [dict get $worst target] \
        [format %g $percent] [format %g [expr {$ns * 1000}]]]
}

# Read a written library with ABC's Liberty reader, which Yosys maps with
#
# ABC stops on an assertion when a table's index lengths differ from its
# template's, and skips cells it can't read, so the count of cells it
# reports must equal the file's.
proc ::weft::liberty::abc_check {path} {
    if {![file readable $path]} {
        error "no Liberty file $path"
    }
    if {[auto_execok yosys-abc] eq ""} {
        error "yosys-abc is not on PATH"
    }
    set library [weft::libread::read $path]
    set cells [llength [weft::libread::groups $library cell]]

    # ABC maps no three-state cell, so it must skip those and no other
    set three_state {}
    foreach cell [weft::libread::groups $library cell] {
        foreach pin [weft::libread::groups $cell pin] {
            if {[weft::libread::has $pin three_state]} {
                lappend three_state [lindex [dict get $cell args] 0]
                break
            }
        }
    }
    set status [catch {exec yosys-abc -c "read_lib -w $path" 2>@1} output]
    if {$status || [regexp -nocase {assert|error|abort} $output]} {
        error "ABC fails to read $path: [lindex [split [string trim $output] \n] end]"
    }
    if {![regexp {has (\d+) cells \((\d+) skipped: \d+ seq; (\d+) tri-state} $output -> read skipped tristate]} {
        error "ABC reports no cells for $path"
    }
    set skipped_names [lsort [regexp -all -inline {skipped three-state cell "[^"]+"} $output]]
    set skipped_names [lsort [lmap item $skipped_names {lindex [split $item \"] 1}]]
    if {$read != $cells - [llength $three_state] || $skipped != [llength $three_state]
            || $tristate != [llength $three_state] || $skipped_names ne [lsort $three_state]} {
        error "ABC reads $read cells of $path and skips $skipped ($skipped_names), but the file holds $cells, of which [llength $three_state] are three-state ([join $three_state {, }])"
    }
    return [list $read [llength $three_state]]
}

# Slew and load limits of a read library against its tables
#
# Every input pin must carry a max_transition no later than the end of the
# slew axis of each table it indexes, and the library a
# default_max_transition no later than any table's. At each output's
# max_capacitance, every transition table must stay within that limit at
# every slew, and reach it within a part in 10^4 unless the limit is the
# last load index.
proc ::weft::liberty::check_limits {library} {
    set problems {}
    set inputs 0
    set outputs 0
    set worst 0.0
    set limit [limit_value $library default_max_transition "the library"]
    foreach cell [weft::libread::groups $library cell] {
        set name [lindex [dict get $cell args] 0]

        # Slew axis ends of the tables that each input indexes
        set ends [dict create]
        foreach pin [weft::libread::groups $cell pin] {
            foreach group [weft::libread::groups $pin receiver_capacitance] {
                foreach table [dict get $group groups] {
                    dict lappend ends [lindex [dict get $pin args] 0] \
                        [lindex [dict get [weft::libread::table $table] index_1] end]
                }
            }
            foreach timing [weft::libread::groups $pin timing] {
                set related [weft::libread::unquote [weft::libread::attribute $timing related_pin]]
                foreach table [dict get $timing groups] {
                    if {[weft::libread::has $table index_1]} {
                        dict lappend ends $related [lindex [dict get [weft::libread::table $table] index_1] end]
                    }
                }
            }
        }
        dict for {pin values} $ends {
            set end [tcl::mathfunc::min {*}$values]
            if {$limit > $end} {
                lappend problems "$name: default_max_transition $limit ns passes the end of $pin's slew axis at $end ns"
            }
        }

        foreach pin [weft::libread::groups $cell pin] {
            set pin_name [lindex [dict get $pin args] 0]
            set what "$name pin $pin_name"
            set direction [weft::libread::attribute $pin direction]
            if {$direction eq "input"} {
                incr inputs
                set value [limit_value $pin max_transition $what]
                if {[dict exists $ends $pin_name] && $value > [tcl::mathfunc::min {*}[dict get $ends $pin_name]]} {
                    lappend problems "$what: max_transition $value ns passes the end of its slew axis at [tcl::mathfunc::min {*}[dict get $ends $pin_name]] ns"
                }
                continue
            }
            if {$direction ne "output"} {
                lappend problems "$what: direction $direction is neither input nor output"
                continue
            }
            incr outputs
            set capacitance [limit_value $pin max_capacitance $what]
            set highest 0.0
            set last Inf
            foreach timing [weft::libread::groups $pin timing] {
                foreach table [dict get $timing groups] {
                    if {![weft::libread::has $table index_2]} {
                        continue
                    }
                    set values [weft::libread::table $table]
                    set last [expr {min($last, [lindex [dict get $values index_2] end])}]
                    if {[dict get $table type] ni {rise_transition fall_transition}} {
                        continue
                    }
                    foreach slew [dict get $values index_1] {
                        set slew_value [weft::interp::bilinear [dict get $values index_1] [dict get $values index_2] \
                            [dict get $values values] $slew $capacitance]
                        set highest [expr {max($highest, $slew_value)}]
                    }
                }
            }
            if {$last == Inf} {
                lappend problems "$what: no output slew table to hold max_capacitance against"
                continue
            }
            set worst [expr {max($worst, $highest / $limit)}]
            if {$capacitance > $last} {
                lappend problems "$what: max_capacitance $capacitance pF passes the last load index, $last pF"
            }
            if {$highest > $limit} {
                lappend problems "$what: at max_capacitance $capacitance pF the output slew reaches $highest ns, past the $limit ns limit"
            } elseif {$capacitance < $last && $highest < $limit * (1 - 1e-4)} {
                lappend problems "$what: at max_capacitance $capacitance pF the output slew reaches only $highest ns, so the limit is lower than the $limit ns slew limit needs"
            }
        }
    }
    if {$inputs == 0 || $outputs == 0} {
        lappend problems "the library holds $inputs input and $outputs output pins"
    }
    return [dict create problems $problems inputs $inputs outputs $outputs limit $limit worst $worst]
}

# A positive limit attribute of a group
proc ::weft::liberty::limit_value {group name what} {
    if {![weft::libread::has $group $name]} {
        error "$what has no $name"
    }
    set value [weft::libread::attribute $group $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || !($value > 0)} {
        error "$what: $name [list $value] is not a positive number"
    }
    return $value
}
