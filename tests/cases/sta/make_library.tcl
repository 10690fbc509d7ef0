#!/usr/bin/env tclsh
# Tiny CCS inverter library

namespace eval ::tiny {
    variable vdd 1.8
    variable threshold 0.45
    variable gain {rise 0.33 fall 0.5}
    variable slews {0.01 0.08 0.3}
    variable loads {0.004 0.012 0.03}
    variable points 40
}

# Drain current of a square-law device
proc ::tiny::current {k overdrive vds} {
    if {$overdrive <= 0.0} {
        return 0.0
    }
    if {$vds >= $overdrive} {
        return [expr {0.5 * $k * $overdrive * $overdrive}]
    }
    return [expr {$k * ($overdrive * $vds - 0.5 * $vds * $vds)}]
}

# Simulate one output edge finely and sample its current
proc ::tiny::vector {edge slew load} {
    variable vdd
    variable threshold
    variable gain
    variable points
    set k [dict get $gain $edge]
    set ramp [expr {$slew / 0.6}]
    set start [expr {$ramp * $threshold / $vdd}]
    set step [expr {$ramp / 4000.0}]

    # Integrate the output node until the current has nearly died away
    set v 0.0
    set t $start
    set peak 0.0
    set trace [list [list $t 0.0]]
    while {1} {
        set overdrive [expr {$vdd * min(1.0, $t / $ramp) - $threshold}]
        set i [current $k $overdrive [expr {$vdd - $v}]]
        set peak [expr {max($peak, $i)}]
        lappend trace [list $t $i]
        if {$peak > 0.0 && $i < 0.002 * $peak && $t > $ramp} {
            break
        }
        set v [expr {$v + $i * $step / $load}]
        set t [expr {$t + $step}]
        set step [expr {$peak > 0.0 ? min($ramp / 4000.0, 0.002 * $load * $vdd / $peak) : $ramp / 4000.0}]
    }
    set stop $t

    # Start where the current passes 1 % of its peak, since prima in OpenSTA
    # 3.1.0 drives the node with the current at the rail voltage and a
    # vector that starts at zero current never leaves the rail
    foreach pair $trace {
        if {[lindex $pair 1] >= 0.01 * $peak} {
            set start [lindex $pair 0]
            break
        }
    }

    # Sample on an even time grid
    set times {}
    set currents {}
    set index 0
    for {set n 0} {$n < $points} {incr n} {
        set time [expr {$start + ($stop - $start) * $n / ($points - 1.0)}]
        while {$index < [llength $trace] - 2 && [lindex $trace [expr {$index + 1}] 0] < $time} {
            incr index
        }
        lassign [lindex $trace $index] t0 i0
        lassign [lindex $trace [expr {$index + 1}] ] t1 i1
        set i [expr {$t1 > $t0 ? $i0 + ($i1 - $i0) * ($time - $t0) / ($t1 - $t0) : $i0}]
        lappend times [format %.6g $time]
        lappend currents [format %.5g [expr {$edge eq "fall" ? -$i : $i}]]
    }
    return [dict create reference [format %.6g [expr {$ramp / 2.0}]] times $times currents $currents]
}

# Crossing time of a fraction of the swing, integrating the sampled current
proc ::tiny::crossing {vector load fraction} {
    variable vdd
    set target [expr {$fraction * $vdd * $load}]
    set charge 0.0
    set times [dict get $vector times]
    set currents [lmap i [dict get $vector currents] {expr {abs($i)}}]
    for {set n 1} {$n < [llength $times]} {incr n} {
        set t0 [lindex $times $n-1]
        set h [expr {[lindex $times $n] - $t0}]
        set i0 [lindex $currents $n-1]
        set i1 [lindex $currents $n]
        set next [expr {$charge + 0.5 * ($i0 + $i1) * $h}]
        if {$next >= $target} {
            set a [expr {0.5 * ($i1 - $i0) / $h}]
            set need [expr {$target - $charge}]
            if {abs($a) < 1e-12} {
                return [expr {$t0 + $need / $i0}]
            }
            return [expr {$t0 + (-$i0 + sqrt($i0 * $i0 + 4.0 * $a * $need)) / (2.0 * $a)}]
        }
        set charge $next
    }
    error "the vector never reaches [expr {$fraction * 100}] % of the swing"
}

# Write the library to standard output
proc ::tiny::main {} {
    variable slews
    variable loads
    variable points
    set quoted_slews "\"[join $slews {, }]\""
    set quoted_loads "\"[join $loads {, }]\""
    set lines {}
    lappend lines "/* Hand-written test library for the OpenSTA tests. Its currents come from a"
    lappend lines "   square-law inverter model and are not measured. Written by"
    lappend lines "   tclsh make_library.tcl > tiny_ccs.lib */"
    lappend lines "library (tiny_ccs) \{"
    foreach line {
        "technology (cmos);" "delay_model : table_lookup;"
        "time_unit : \"1ns\";" "voltage_unit : \"1V\";" "current_unit : \"1mA\";"
        "pulling_resistance_unit : \"1kohm\";" "leakage_power_unit : \"1nW\";"
        "capacitive_load_unit (1, pf);"
        "input_threshold_pct_rise : 50;" "input_threshold_pct_fall : 50;"
        "output_threshold_pct_rise : 50;" "output_threshold_pct_fall : 50;"
        "slew_lower_threshold_pct_rise : 20;" "slew_upper_threshold_pct_rise : 80;"
        "slew_lower_threshold_pct_fall : 20;" "slew_upper_threshold_pct_fall : 80;"
        "slew_derate_from_library : 1;"
        "nom_process : 1;" "nom_temperature : 27;" "nom_voltage : 1.8;"
        "voltage_map (VDD, 1.8);" "voltage_map (VSS, 0);"
    } {
        lappend lines "  $line"
    }
    lappend lines "  lu_table_template (delay_3x3) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 ($quoted_slews);" \
        "    index_2 ($quoted_loads);" "  \}"
    lappend lines "  output_current_template (ccs_3x3) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    variable_3 : time;" "  \}"
    lappend lines "  cell (tiny_inv) \{" "    area : 1.5;"
    lappend lines "    pin (A) \{" "      direction : input;" "      capacitance : 0.002;" \
        "      rise_capacitance : 0.002;" "      fall_capacitance : 0.002;" "    \}"
    lappend lines "    pin (Y) \{" "      direction : output;" "      function : \"!A\";" "      timing () \{" \
        "        related_pin : \"A\";" "        timing_sense : negative_unate;"

    # Delay and transition from the sampled currents themselves
    foreach edge {rise fall} {
        set delays {}
        set transitions {}
        set vectors {}
        foreach slew $slews {
            set delay_row {}
            set transition_row {}
            foreach load $loads {
                set vector [vector $edge $slew $load]
                lappend vectors [list $slew $load $vector]
                lappend delay_row [format %.5g [expr {[crossing $vector $load 0.5] - [dict get $vector reference]}]]
                lappend transition_row [format %.5g [expr {[crossing $vector $load 0.8] - [crossing $vector $load 0.2]}]]
            }
            lappend delays "\"[join $delay_row {, }]\""
            lappend transitions "\"[join $transition_row {, }]\""
        }
        foreach {group rows} [list cell_$edge $delays ${edge}_transition $transitions] {
            lappend lines "        $group (delay_3x3) \{" "          index_1 ($quoted_slews);" \
                "          index_2 ($quoted_loads);" "          values ([join $rows {, }]);" "        \}"
        }
        lappend lines "        output_current_$edge () \{"
        foreach item $vectors {
            lassign $item slew load vector
            lappend lines "          vector (ccs_3x3) \{" \
                "            reference_time : [dict get $vector reference];" \
                "            index_1 (\"$slew\");" "            index_2 (\"$load\");" \
                "            index_3 (\"[join [dict get $vector times] {, }]\");" \
                "            values (\"[join [dict get $vector currents] {, }]\");" "          \}"
        }
        lappend lines "        \}"
    }
    lappend lines "      \}" "    \}" "  \}" "\}"
    puts [join $lines \n]
}

::tiny::main
