# Library description commands

namespace eval ::weft::lib {
    variable templates [dict create]
    variable cells [dict create]
    variable order {}
}

# Forget every template and cell
proc ::weft::lib::clear {} {
    variable templates
    variable cells
    variable order
    set templates [dict create]
    set cells [dict create]
    set order {}
}

# Options of a command, checked against the ones it takes
proc ::weft::lib::options {command arguments allowed required} {
    if {[llength $arguments] % 2 != 1} {
        error "$command: options come in pairs and the name comes last"
    }
    set name [lindex $arguments end]
    set result [dict create]
    foreach {option value} [lrange $arguments 0 end-1] {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || $key ni $allowed} {
            error "$command $name: unknown option $option (takes -[join $allowed {, -}])"
        }
        dict set result $key $value
    }
    foreach key $required {
        if {![dict exists $result $key]} {
            error "$command $name: -$key is required"
        }
    }
    return [list $name $result]
}

# Check that an axis is rising numbers
proc ::weft::lib::check_axis {what axis} {
    if {[llength $axis] < 2} {
        error "$what needs two values at least"
    }
    set last -Inf
    foreach value $axis {
        if {![string is double -strict $value] || $value <= 0 || $value <= $last} {
            error "$what must rise through positive numbers: $axis"
        }
        set last $value
    }
}

proc ::weft::lib::define_template {args} {
    variable templates
    lassign [options define_template $args {type index_1 index_2} {type index_1 index_2}] name settings
    if {[dict get $settings type] ni {delay power}} {
        error "define_template $name: -type is delay or power"
    }
    foreach axis {index_1 index_2} {
        set values [dict get $settings $axis]
        check_axis "define_template $name -$axis" $values

        # Refinement takes the centre of every interval at six digits
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {[catch {weft::interp::midpoint $low $high}]} {
                error "define_template $name -$axis: the interval $low to $high is too short to split at six digits"
            }
        }
    }
    dict set templates $name $settings
    return $name
}

proc ::weft::lib::define_cell {args} {
    variable templates
    variable cells
    variable order
    lassign [options define_cell $args {input output pinlist delay power function netlist area} \
        {input output pinlist delay power function}] name settings
    foreach key {delay power} {
        if {![dict exists $templates [dict get $settings $key]]} {
            error "define_cell $name: no template [dict get $settings $key]"
        }
    }
    foreach pin [concat [dict get $settings input] [dict get $settings output]] {
        if {$pin ni [dict get $settings pinlist]} {
            error "define_cell $name: pin $pin is not in -pinlist"
        }
    }
    foreach {pin expression} [dict get $settings function] {
        if {$pin ni [dict get $settings output]} {
            error "define_cell $name: function of $pin, which is not an output"
        }
        set levels [dict create]
        foreach input [dict get $settings input] {
            dict set levels $input 0
        }
        if {[catch {evaluate $expression $levels} message]} {
            error "define_cell $name: $message"
        }
    }
    foreach pin [dict get $settings output] {
        if {![dict exists [dict get $settings function] $pin]} {
            error "define_cell $name: output $pin has no function"
        }
    }
    if {[dict exists $cells $name]} {
        error "define_cell $name: defined twice"
    }
    dict set settings arcs {}
    dict set settings leakage {}
    dict set cells $name $settings
    lappend order $name
    return $name
}

proc ::weft::lib::define_arc {args} {
    variable cells
    lassign [options define_arc $args {type related_pin pin when} {type related_pin pin}] name settings
    if {![dict exists $cells $name]} {
        error "define_arc: no cell $name"
    }
    set cell [dict get $cells $name]
    if {[dict get $settings type] ne "combinational"} {
        error "define_arc $name: arc type [dict get $settings type] is not built yet"
    }
    if {[dict get $settings related_pin] ni [dict get $cell input]} {
        error "define_arc $name: related pin [dict get $settings related_pin] is not an input"
    }
    if {[dict get $settings pin] ni [dict get $cell output]} {
        error "define_arc $name: pin [dict get $settings pin] is not an output"
    }
    if {![dict exists $settings when]} {
        dict set settings when ""
    }
    # Sense from the function under the side state
    if {[catch {side_levels [dict get $cell input] [dict get $settings related_pin] [dict get $settings when]} levels]} {
        error "define_arc $name: $levels"
    }
    set function [dict get [dict get $cell function] [dict get $settings pin]]
    set low [evaluate $function [dict replace $levels [dict get $settings related_pin] 0]]
    set high [evaluate $function [dict replace $levels [dict get $settings related_pin] 1]]
    if {$low == $high} {
        error "define_arc $name: [dict get $settings pin] does not follow [dict get $settings related_pin] when [dict get $settings when]"
    }
    dict set settings sense [expr {$high ? "positive_unate" : "negative_unate"}]
    dict set settings levels $levels
    dict with cells $name {
        lappend arcs $settings
    }
    return $name
}

proc ::weft::lib::define_leakage {args} {
    variable cells
    lassign [options define_leakage $args {when} {when}] name settings
    if {![dict exists $cells $name]} {
        error "define_leakage: no cell $name"
    }
    set inputs [dict get $cells $name input]
    if {[catch {condition [dict get $settings when] $inputs} levels]} {
        error "define_leakage $name: $levels"
    }
    if {[dict size $levels] != [llength $inputs]} {
        error "define_leakage $name: when [dict get $settings when] must give every input a level"
    }
    dict with cells $name {
        lappend leakage [list when [dict get $settings when] levels $levels]
    }
    return $name
}

# Levels of the inputs other than the related pin, from a when condition
proc ::weft::lib::side_levels {inputs related when} {
    set levels [condition $when $inputs]
    if {[dict exists $levels $related]} {
        error "when $when names the related pin $related"
    }
    foreach input $inputs {
        if {$input ne $related && ![dict exists $levels $input]} {
            error "when '$when' leaves input $input without a level"
        }
    }
    return $levels
}

# Levels named by a condition of the form A&!B
proc ::weft::lib::condition {when inputs} {
    set levels [dict create]
    if {[string trim $when] eq ""} {
        return $levels
    }
    foreach term [split [string map {" " ""} $when] &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> negated pin] || $pin ni $inputs} {
            error "when '$when': '$term' is not an input or its negation"
        }
        if {[dict exists $levels $pin]} {
            error "when '$when' names $pin twice"
        }
        dict set levels $pin [expr {$negated eq "" ? 1 : 0}]
    }
    return $levels
}

# Value of a Liberty function for input levels
proc ::weft::lib::evaluate {function levels} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!()&|*+^']|\s+|.} $function]
    set text ""
    foreach token $tokens {
        switch -regexp -- $token {
            {^\s+$} {append text " "}
            {^[A-Za-z_]} {
                if {![dict exists $levels $token]} {
                    error "function '$function' names $token, which has no level"
                }
                append text [dict get $levels $token]
            }
            {^[&*]$} {append text " && "}
            {^[|+]$} {append text " || "}
            {^\^$} {append text " ^ "}
            {^[!()]$} {append text $token}
            default {error "function '$function': cannot read '$token'"}
        }
    }
    if {[catch {expr $text ? 1 : 0} value]} {
        error "function '$function' does not parse"
    }
    return $value
}

# Commands for library scripts
foreach command {define_template define_cell define_arc define_leakage} {
    interp alias {} ::$command {} ::weft::lib::$command
}

# Cells to characterise, in the order they were defined
proc ::weft::lib::selected {{only {}}} {
    variable cells
    variable order
    if {[llength $order] == 0} {
        error "no cell is defined"
    }
    if {[llength $only] == 0} {
        return $order
    }
    foreach cell $only {
        if {$cell ni $order} {
            error "no cell $cell is defined"
        }
    }
    return [lmap cell $order {expr {$cell in $only ? $cell : [continue]}}]
}
