# Verilog models with delays from a Liberty

namespace eval ::weft::verilog {
    # Operating point of the specify delays: input slew (ns) and load (pF)
    variable slew 0.06
    variable load 0.006
    # Largest difference between a committed delay and its table entry (ns)
    variable tolerance 0.001
    variable primitives {not buf and nand or nor xor xnor}
}

# Gate primitive whose truth table is the function's, with inputs in order
proc ::weft::verilog::primitive {function inputs} {
    variable primitives
    set count [llength $inputs]
    foreach gate $primitives {
        if {($gate in {not buf}) != ($count == 1)} {
            continue
        }
        set same 1
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set levels [dict create]
            set ones 0
            set all 1
            set any 0
            for {set bit 0} {$bit < $count} {incr bit} {
                set level [expr {($code >> $bit) & 1}]
                dict set levels [lindex $inputs $bit] $level
                incr ones $level
                set all [expr {$all && $level}]
                set any [expr {$any || $level}]
            }
            set expected [switch -- $gate {
                not {expr {!$any}}
                buf {expr {$any}}
                and {expr {$all}}
                nand {expr {!$all}}
                or {expr {$any}}
                nor {expr {!$any}}
                xor {expr {$ones % 2}}
                xnor {expr {1 - $ones % 2}}
            }]
            if {[weft::lib::evaluate $function $levels] != $expected} {
                set same 0
                break
            }
        }
        if {$same} {
            return $gate
        }
    }
    error "no Verilog gate primitive has the function '$function' of inputs $inputs"
}

# Three-state gate primitive of a buffer or inverter with a one-pin enable
proc ::weft::verilog::three_state_gate {function expression pin inputs} {
    if {![regexp {^\s*(!?)\s*\(?\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)?\s*$} $expression -> negated enable] || $enable ni $inputs} {
        error "no Verilog primitive has the three_state '$expression' of $pin"
    }
    set data [lmap input $inputs {expr {$input eq $enable ? [continue] : $input}}]
    set gate [primitive $function $data]
    if {$gate ni {buf not}} {
        error "no Verilog three-state primitive has the function '$function' of $pin"
    }
    # The pin floats while the expression is true, so the gate drives on its opposite
    set control [expr {$negated eq "" ? 0 : 1}]
    set name [expr {$gate eq "buf" ? "bufif$control" : "notif$control"}]
    return "$name gate_[string tolower $pin] ($pin, [lindex $data 0], $enable);"
}

# Delay table of an arc edge in a Liberty cell
proc ::weft::verilog::arc_table {cell arc quantity} {
    set pin [weft::libread::group $cell pin [dict get $arc pin]]
    set found {}
    foreach timing [weft::libread::groups $pin timing] {
        if {[weft::libread::attribute $timing related_pin] ne [dict get $arc related_pin]} {
            continue
        }
        set type [expr {[weft::libread::has $timing timing_type] ? [weft::libread::attribute $timing timing_type] : "combinational"}]
        if {$type ne [dict get $arc type]} {
            continue
        }
        set when [expr {[weft::libread::has $timing when] ? [weft::libread::attribute $timing when] : ""}]
        if {$when eq [dict get $arc when]} {
            lappend found $timing
        }
    }
    set name "[lindex [dict get $cell args] 0] [string trimright [weft::lib::arc_name $arc {}]]"
    if {[llength $found] != 1} {
        error "$name: the Liberty holds [llength $found] timing groups, not one"
    }
    if {[catch {weft::libread::table [weft::libread::group [lindex $found 0] $quantity]} table]} {
        error "$name: $table"
    }
    return $table
}

# Table value at the operating point, which must lie on the axes
proc ::weft::verilog::table_value {table where} {
    variable slew
    variable load
    foreach {axis value} [list index_1 $slew index_2 $load] {
        if {![dict exists $table $axis]} {
            error "$where: the table has no $axis"
        }
        set values [dict get $table $axis]
        if {$value < [lindex $values 0] || $value > [lindex $values end]} {
            error "$where: $value lies outside $axis ($values)"
        }
    }
    return [weft::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $slew $load]
}

# Text of a cell's model, and the unrounded delays of its specify lines
proc ::weft::verilog::model {cell corner library liberty_name} {
    variable slew
    variable load
    set settings [dict get $weft::lib::cells $cell]
    set inputs [dict get $settings input]
    set outputs [dict get $settings output]
    set supplies [lmap pin [dict get $settings pinlist] {
        expr {$pin in $inputs || $pin in $outputs ? [continue] : $pin}
    }]
    if {[catch {weft::libread::group $library cell $cell} liberty_cell]} {
        error "$liberty_name holds no cell $cell"
    }

    set lines [list "// $cell functional model with the delays of $corner" \
        "// Written by bin/weft verilog from $liberty_name" "// (make verilog writes it again after a change of the cell or its tables)" \
        "" "`timescale 1ns / 1ps" "`celldefine" "module $cell ([join [concat $outputs $inputs] {, }]"]
    if {[llength $supplies] > 0} {
        lappend lines "`ifdef USE_POWER_PINS" "    , [join $supplies {, }]" "`endif"
    }
    lappend lines ");"
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    if {[llength $supplies] > 0} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach pin $supplies {
            lappend lines "    inout $pin;"
        }
        lappend lines "`endif"
    }

    # Logic, one gate primitive for each output
    lappend lines ""
    foreach pin $outputs {
        set function [dict get [dict get $settings function] $pin]
        if {[dict exists $settings three_state $pin]} {
            lappend lines "    [three_state_gate $function [dict get $settings three_state $pin] $pin $inputs]"
            continue
        }
        set gate [primitive $function $inputs]
        lappend lines "    $gate gate_[string tolower $pin] ([join [concat $pin $inputs] {, }]);"
    }

    # Path delays at the operating point
    set values {}
    lappend lines "" "    // cell_rise and cell_fall at $slew ns input slew and $load pF load" "    specify"
    set three_state_paths [dict create]
    foreach arc [dict get $settings arcs] {
        set delays {}
        foreach quantity {cell_rise cell_fall} {
            set where "$liberty_name $cell [weft::lib::arc_name $arc {}]$quantity"
            set value [table_value [arc_table $liberty_cell $arc $quantity] $where]
            if {!($value > 0)} {
                error "$where: the delay $value ns at the operating point can't stand in a specify block"
            }
            lappend delays $value
        }
        set path "[dict get $arc related_pin] => [dict get $arc pin]"
        if {[dict get $arc type] ne "combinational"} {
            dict set three_state_paths $path [dict get $arc type] $delays
            continue
        }
        lappend values {*}$delays
        set condition [expr {[dict get $arc when] eq "" ? "" : "if ([condition [dict get $arc when]]) "}]
        lappend lines [format "        %s(%s) = (%.3f, %.3f);" $condition $path {*}$delays]
    }

    # Enable and disable of a three-state output in one path of six delays:
    # 0->1 and 1->0 take the enable's, 0->Z and 1->Z the disable's
    dict for {path types} $three_state_paths {
        if {![dict exists $types three_state_enable] || ![dict exists $types three_state_disable]} {
            error "$cell: the three-state path ($path) needs both an enable and a disable arc"
        }
        lassign [dict get $types three_state_enable] to_one to_zero
        lassign [dict get $types three_state_disable] from_zero from_one
        set delays [list $to_one $to_zero $from_zero $to_one $from_one $to_zero]
        lappend values {*}$delays
        lappend lines [format "        (%s) = (%.3f, %.3f, %.3f, %.3f, %.3f, %.3f);" $path {*}$delays]
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine"
    return [list "[join $lines \n]\n" $values]
}

# Verilog condition of a Liberty when
proc ::weft::verilog::condition {when} {
    return [string map {& " && " | " || "} [string map {" " ""} $when]]
}

# Path of a cell's committed model
proc ::weft::verilog::path {root cell} {
    return [file join $root cells $cell $cell.v]
}

# Write the models of every selected cell into a folder of cell folders
proc ::weft::verilog::write {root corner liberty_path} {
    set library [weft::libread::read $liberty_path]
    set name [file join build liberty $corner [file tail $liberty_path]]
    foreach cell [weft::lib::selected] {
        lassign [model $cell $corner $library $name] text
        set path [path $root $cell]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote $path"
    }
}

# Compare each committed model with a fresh one, delays within the tolerance
proc ::weft::verilog::check {root corner liberty_path} {
    variable tolerance
    set library [weft::libread::read $liberty_path]
    set name [file join build liberty $corner [file tail $liberty_path]]
    set problems {}
    foreach cell [weft::lib::selected] {
        lassign [model $cell $corner $library $name] text values
        set path [path $root $cell]
        if {![file readable $path]} {
            lappend problems "$path: missing"
            continue
        }
        set channel [open $path]
        set committed [read $channel]
        close $channel
        lappend problems {*}[compare $path $committed $text $values $tolerance]
    }
    if {[llength $problems] > 0} {
        error "the Verilog models disagree with $name (make verilog writes them again):\n  [join $problems "\n  "]"
    }
    return [llength [weft::lib::selected]]
}

# Differences of a committed model from a fresh one
#
# Lines must be equal, except that a specify path's delays may differ from
# the unrounded table values by the tolerance.
proc ::weft::verilog::compare {path committed fresh values tolerance} {
    set old [split [string trimright $committed \n] \n]
    set new [split [string trimright $fresh \n] \n]
    set problems {}
    set next 0
    set pattern {^(.*=>.*=\s*)\(([^()]*)\);\s*$}
    for {set index 0} {$index < max([llength $old], [llength $new])} {incr index} {
        set line [lindex $old $index]
        set expected [lindex $new $index]
        set where "$path line [expr {$index + 1}]"
        if {[regexp $pattern $expected -> head numbers]} {
            set count [llength [split $numbers ,]]
            set wanted [lrange $values $next [expr {$next + $count - 1}]]
            incr next $count
            if {![regexp $pattern $line -> old_head old_numbers] || $old_head ne $head} {
                lappend problems "$where: expected a path like '[string trim $expected]', found '[string trim $line]'"
                break
            }
            set found [lmap value [split $old_numbers ,] {string trim $value}]
            if {[llength $found] != $count} {
                lappend problems "$where: [llength $found] delays, expected $count"
                continue
            }
            set labels [expr {$count == 2 ? {rise fall} : {0->1 1->0 0->Z Z->1 1->Z Z->0}}]
            foreach value $found table $wanted label $labels {
                if {![string is double -strict $value]} {
                    lappend problems "$where: the $label delay '$value' is not a number"
                } elseif {abs($value - $table) > $tolerance} {
                    lappend problems [format "%s: the %s delay %s ns is %.2f ps from the table's %.5f ns" \
                        $where $label $value [expr {1000 * ($value - $table)}] $table]
                }
            }
        } elseif {$line ne $expected} {
            # Report the first other difference alone, since the lines after it may be shifted
            lappend problems "$where: expected '$expected', found '$line'"
            break
        }
    }
    return $problems
}
