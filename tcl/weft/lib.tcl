# Library description commands

namespace eval ::weft::lib {
    variable library weft
    variable templates [dict create]
    variable cells [dict create]
    variable order {}
}

# Forget the library's name, every template and every cell
proc ::weft::lib::clear {} {
    variable library
    variable templates
    variable cells
    variable order
    set library weft
    set templates [dict create]
    set cells [dict create]
    set order {}
}

# Name of the library, which names its files and caches
proc ::weft::lib::define_library {name} {
    variable library
    variable order
    if {![regexp {^[a-z][a-z0-9_]*$} $name] || [string match *__* $name]} {
        error "define_library: the name '$name' is not lower-case letters, digits and single underscores"
    }
    if {[llength $order] > 0} {
        error "define_library $name: name the library before its first cell"
    }
    set library $name
    return $name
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
    lassign [options define_cell $args {input output pinlist delay power function three_state netlist area lef} \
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
    if {![dict exists $settings three_state]} {
        dict set settings three_state {}
    }

    # Functions and three-state conditions of outputs, over the inputs alone
    set levels [dict create]
    foreach input [dict get $settings input] {
        dict set levels $input 0
    }
    foreach {key prefix} {function "" three_state "three_state of PIN: "} {
        foreach {pin expression} [dict get $settings $key] {
            if {$pin ni [dict get $settings output]} {
                error "define_cell $name: $key of $pin, which is not an output"
            }
            if {[catch {evaluate $expression $levels} message]} {
                error "define_cell $name: [string map [list PIN $pin] $prefix]$message"
            }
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
    set type [dict get $settings type]
    if {$type ni {combinational three_state_enable three_state_disable}} {
        error "define_arc $name: arc type $type is not built yet"
    }
    set related [dict get $settings related_pin]
    set pin [dict get $settings pin]
    if {$related ni [dict get $cell input]} {
        error "define_arc $name: related pin $related is not an input"
    }
    if {$pin ni [dict get $cell output]} {
        error "define_arc $name: pin $pin is not an output"
    }
    if {![dict exists $settings when]} {
        dict set settings when ""
    }
    set when [dict get $settings when]
    set function [dict get [dict get $cell function] $pin]
    set three_state [expr {[dict exists [dict get $cell three_state] $pin] ? [dict get [dict get $cell three_state] $pin] : ""}]
    if {$type ne "combinational" && $three_state eq ""} {
        error "define_arc $name: $type arc to $pin, which has no three_state"
    }

    # Side states that the when condition allows
    if {[catch {side_states [dict get $cell input] $related $when} states]} {
        error "define_arc $name: $states"
    }

    # Input edge and side state of each output edge
    set edges [dict create]
    foreach edge {rise fall} {
        set found {}
        foreach levels $states {
            set low [dict replace $levels $related 0]
            set high [dict replace $levels $related 1]
            if {$type eq "combinational"} {
                # The output follows the related pin, enabled at both of its levels
                if {$three_state ne "" && ([evaluate $three_state $low] || [evaluate $three_state $high])} {
                    continue
                }
                set at_low [evaluate $function $low]
                set at_high [evaluate $function $high]
                if {$at_low == $at_high} {
                    continue
                }
                set input_edge [expr {($at_high == 1) == ($edge eq "rise") ? "rise" : "fall"}]
                set sense [expr {$at_high ? "positive_unate" : "negative_unate"}]
            } else {
                # The related pin switches the output between driven and high impedance
                set off_low [evaluate $three_state $low]
                set off_high [evaluate $three_state $high]
                if {$off_low == $off_high} {
                    continue
                }
                set driven [expr {$off_high ? $low : $high}]
                set level [evaluate $function $driven]
                # An enabled output rises to 1; a disabled one leaves 0 on its rise
                if {$level != (($type eq "three_state_enable") == ($edge eq "rise"))} {
                    continue
                }
                set enabling [expr {$off_high ? "fall" : "rise"}]
                set input_edge [expr {$type eq "three_state_enable" ? $enabling : [opposite $enabling]}]
                set sense [expr {$input_edge eq "rise" ? "positive_unate" : "negative_unate"}]
            }
            lappend found [dict create input_edge $input_edge levels $levels sense $sense]
        }
        if {[llength $found] == 0} {
            error "define_arc $name: $pin does not make a $type $edge from $related when '$when'"
        }
        if {[llength $found] > 1} {
            error "define_arc $name: when '$when' allows [llength $found] side states for the $edge of $pin from $related; name one, since taking the slowest of several is not built yet"
        }
        dict set edges $edge [lindex $found 0]
    }
    set senses [lsort -unique [lmap edge {rise fall} {dict get $edges $edge sense}]]
    if {[llength $senses] != 1} {
        error "define_arc $name: $pin is not unate in $related when '$when'"
    }
    dict set settings sense [lindex $senses 0]
    dict set settings edges $edges
    dict set settings levels [dict get $edges rise levels]
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc pin] eq $pin && [dict get $arc type] eq $type
                && [dict get $arc edges] eq $edges} {
            error "define_arc $name: the $type arc from $related to $pin when '$when' is defined twice (as when '[dict get $arc when]')"
        }
    }
    dict with cells $name {
        lappend arcs $settings
    }
    return $name
}

# Key of an arc edge in the measurement cache; a combinational arc keeps
# the four words that the first caches used
proc ::weft::lib::arc_key {arc edge} {
    set key [list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc when] $edge]
    if {[dict get $arc type] ne "combinational"} {
        lappend key [dict get $arc type]
    }
    return $key
}

# Name of an arc edge for messages
proc ::weft::lib::arc_name {arc edge} {
    set type [expr {[dict get $arc type] eq "combinational" ? "" : " [dict get $arc type]"}]
    return "[dict get $arc related_pin]->[dict get $arc pin]$type when '[dict get $arc when]' $edge"
}

proc ::weft::lib::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# Every state of the inputs other than the related pin that a when allows
proc ::weft::lib::side_states {inputs related when} {
    set levels [condition $when $inputs]
    if {[dict exists $levels $related]} {
        error "when $when names the related pin $related"
    }
    set open [lmap input $inputs {expr {$input ne $related && ![dict exists $levels $input] ? $input : [continue]}}]
    set states {}
    for {set code 0} {$code < (1 << [llength $open])} {incr code} {
        set state $levels
        for {set index 0} {$index < [llength $open]} {incr index} {
            dict set state [lindex $open $index] [expr {($code >> $index) & 1}]
        }
        # Keep the inputs in the cell's order
        set ordered [dict create]
        foreach input $inputs {
            if {$input ne $related} {
                dict set ordered $input [dict get $state $input]
            }
        }
        lappend states $ordered
    }
    return $states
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
foreach command {define_library define_template define_cell define_arc define_leakage} {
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
