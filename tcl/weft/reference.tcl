# Kit reference report

namespace eval ::weft::reference {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable header {cell arc timing_type table index own_ps kit_ps}
    # Difference from the kit, in percent, beyond which a point is named
    variable named 10.0
    # Allowance of a table against a fresh ngspice run: percent, or ns
    variable limit {5.0 0.002}
    # Histogram bins of the signed difference, in percent
    variable bins {-20 -10 -5 -2.5 0 2.5 5 10 20}
    variable tables {cell_rise {rise delay} cell_fall {fall delay} rise_transition {rise transition} fall_transition {fall transition}}
}

# Entries of the sign-off reference table
proc ::weft::reference::read_entries {path} {
    variable header
    variable tables
    if {![file readable $path]} {
        error "no reference table $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[split [lindex $lines 0] ,] ne $header} {
        error "$path: the first line is not the header [join $header ,]"
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields cell arc type table index own kit
        if {![regexp {^([A-Za-z0-9_]+)-([A-Za-z0-9_]+)$} $arc -> related pin]} {
            error "$path line $number: arc '$arc' is not RELATED-PIN"
        }
        if {![dict exists $tables $table]} {
            error "$path line $number: table '$table' is not a delay or slew table"
        }
        if {![regexp {^(\d+) (\d+)$} $index -> i j]} {
            error "$path line $number: index '$index' is not two grid positions"
        }
        foreach value [list $own $kit] {
            if {![string is double -strict $value] || [string match -nocase *n* $value] || [string match -nocase *inf* $value]} {
                error "$path line $number: '$value' is not a number of ps"
            }
        }
        if {$kit == 0} {
            error "$path line $number: the kit's entry is 0 ps, so its difference has no share"
        }
        lappend entries [dict create cell $cell arc $arc related $related pin $pin type $type table $table \
            i [scan $i %d] j [scan $j %d] own $own kit $kit error [difference $own $kit]]
    }
    if {[llength $entries] == 0} {
        error "$path holds no entry"
    }
    return $entries
}

# Difference of the project's entry from the kit's, in percent of the kit's
proc ::weft::reference::difference {own kit} {
    return [expr {100.0 * ($own - $kit) / abs($kit)}]
}

proc ::weft::reference::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "the median of no value"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Entry of largest difference, the first of equal ones
proc ::weft::reference::worst {entries} {
    set found {}
    foreach entry $entries {
        if {$found eq "" || abs([dict get $entry error]) > abs([dict get $found error])} {
            set found $entry
        }
    }
    if {$found eq ""} {
        error "the worst of no entry"
    }
    return $found
}

# Entries that differ from the kit by more than the named share
proc ::weft::reference::far {entries} {
    variable named
    return [lmap entry $entries {expr {abs([dict get $entry error]) > $named ? $entry : [continue]}}]
}

# Entries grouped by cell, arc, timing type and table, in their first order
proc ::weft::reference::groups {entries} {
    set result [dict create]
    foreach entry $entries {
        dict lappend result [list [dict get $entry cell] [dict get $entry arc] [dict get $entry type] [dict get $entry table]] $entry
    }
    return $result
}

# Counts of signed differences in the bins, the lowest open below
proc ::weft::reference::histogram {values {edges ""}} {
    variable bins
    if {$edges eq ""} {
        set edges $bins
    }
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set bin 0
        foreach edge $edges {
            if {$value >= $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Histogram as text lines, bars scaled to the largest count
proc ::weft::reference::histogram_lines {values {width 50}} {
    variable bins
    set counts [histogram $values]
    set largest [tcl::mathfunc::max {*}$counts]
    set labels {}
    set low -Inf
    foreach high [concat $bins Inf] {
        lappend labels [format "%6s to %-6s" [expr {$low == -Inf ? "below" : "$low %"}] [expr {$high == Inf ? "above" : "$high %"}]]
        set low $high
    }
    set lines {}
    foreach label $labels count $counts {
        set bar [expr {$largest == 0 ? 0 : int(ceil(double($count) * $width / $largest))}]
        lappend lines [format "%s %5d %s" $label $count [string repeat # $bar]]
    }
    return $lines
}

# Text of one cell from a Liberty file, cut out so that a whole kit library
# needs no parsing
proc ::weft::reference::cell_text {text cell path} {
    if {![regexp -indices "cell \\(\"?[string map {. \\.} $cell]\"?\\) \\\{" $text found]} {
        error "$path holds no cell $cell"
    }
    set start [lindex $found 0]
    set depth 0
    set position [lindex $found 1]
    while {1} {
        set next [string first "\}" $text $position]
        set open [string first "\{" $text $position]
        if {$next < 0} {
            error "$path: cell $cell has no closing brace"
        }
        if {$open >= 0 && $open < $next} {
            incr depth
            set position [expr {$open + 1}]
        } else {
            incr depth -1
            set position [expr {$next + 1}]
            if {$depth == 0} {
                set found [string range $text $start $next]
                if {[regexp -start 1 {\ycell\s*\(} $found]} {
                    error "$path: cell $cell holds another cell group before its closing brace"
                }
                return $found
            }
        }
    }
}

# Cells of a Liberty file as libread groups, read from their text alone
proc ::weft::reference::read_cells {path cells} {
    set text [weft::proof::slurp $path "Liberty file"]
    set parts [lmap cell $cells {cell_text $text $cell $path}]
    if {[catch {weft::libread::parse "library (cut) \{\n[join $parts \n]\n\}"} library]} {
        error "$path: $library"
    }
    set result [dict create]
    foreach cell $cells {
        dict set result $cell [weft::libread::group $library cell $cell]
    }
    return $result
}

# Table of a timing group of a cell group
proc ::weft::reference::table {cell_group cell related pin type table} {
    set pin_group [weft::libread::group $cell_group pin $pin]
    set found {}
    foreach timing [weft::libread::groups $pin_group timing] {
        set timing_type [expr {[weft::libread::has $timing timing_type] ? [weft::libread::attribute $timing timing_type] : "combinational"}]
        if {[weft::libread::attribute $timing related_pin] eq $related && $timing_type eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$cell $related->$pin $type: [llength $found] timing groups, not one"
    }
    set groups [weft::libread::groups [lindex $found 0] $table]
    if {[llength $groups] != 1} {
        error "$cell $related->$pin $type: [llength $groups] $table tables, not one"
    }
    return [weft::libread::table [lindex $groups 0]]
}

# Position of the point of an axis nearest a value, by ratio
proc ::weft::reference::nearest {axis value} {
    set best 0
    for {set index 1} {$index < [llength $axis]} {incr index} {
        if {abs(log([lindex $axis $index] / $value)) < abs(log([lindex $axis $best] / $value))} {
            set best $index
        }
    }
    return $best
}

# Whether a value agrees with a simulated one within the allowance
proc ::weft::reference::agrees {simulated value} {
    variable limit
    return [expr {abs([weft::interp::miss $simulated $value {*}$limit]) <= 1}]
}

# Likely cause of the difference at a point, from three fresh runs: the
# extracted cell at the point, and the extracted cell and the kit's
# schematic at the kit's nearest grid point
proc ::weft::reference::cause {kit_entry extracted schematic} {
    if {[agrees $extracted $kit_entry]} {
        return grid
    }
    if {[agrees $schematic $kit_entry]} {
        return netlist
    }
    return measurement
}

# Subcircuit of a cell from a netlist file, written alone to a file
proc ::weft::reference::subcircuit {netlist cell path} {
    set text [weft::proof::slurp $netlist "schematic netlist"]
    set pattern [format {^\.subckt[ \t]+%s[ \t]} $cell]
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![regexp -nocase -lineanchor -indices $pattern $text start]} {
        error "the schematic netlist $netlist holds no .subckt $cell"
    }
    set start [lindex $start 0]
    if {![regexp -nocase -lineanchor -indices -start $start {^\.ends\y[^\n]*} $text end]} {
        error "the schematic netlist $netlist holds no .ends for $cell"
    }
    set found [string range $text $start [lindex $end 1]]
    if {[regexp -nocase -lineanchor -start 1 {^\.subckt\y} $found]} {
        error "the schematic netlist $netlist holds another .subckt before the .ends of $cell"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* $cell, cut from $netlist\n$found"
    close $channel
    return $path
}

# Sign-off figures of a run: the reference item and figure, and the delay
# and slew items of the arcs check
proc ::weft::reference::read_signoff {path corner} {
    package require json
    if {![file readable $path]} {
        error "no sign-off report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        error "$path is not readable JSON"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "$path holds no $key"
        }
    }
    if {![dict exists $report checks reference items]} {
        error "$path holds no reference check"
    }
    set figure kit_median_error_${corner}_extracted_pct
    if {![dict exists $report checks reference figures $figure value]} {
        error "$path holds no figure $figure"
    }
    set item {}
    foreach candidate [dict get $report checks reference items] {
        if {[dict get $candidate name] eq "$corner/extracted"} {
            set item $candidate
        }
    }
    if {$item eq ""} {
        error "$path holds no reference item $corner/extracted"
    }
    set arcs {}
    if {[dict exists $report checks arcs items]} {
        foreach candidate [dict get $report checks arcs items] {
            if {[dict exists $candidate table_ps]} {
                lappend arcs [arc_item $candidate $path]
            }
        }
    }
    return [dict create verdict [dict get $report verdict] median [dict get $report checks reference figures $figure value] \
        status [dict get $item status] text [dict get $item text] arcs $arcs]
}

# Point and figures of a delay or slew item of the arcs check
proc ::weft::reference::arc_item {item path} {
    set name [dict get $item name]
    if {![regexp {^([A-Za-z0-9_]+)/([A-Za-z0-9]+)/(delay|slew)/([A-Za-z0-9_]+)-([A-Za-z0-9_]+)(~[a-z]+)?/(rise|fall)(/between)?$} \
            $name -> cell corner quantity related pin enable edge between]} {
        error "$path: arcs item $name is not CELL/CORNER/delay|slew/ARC/EDGE"
    }
    if {![regexp {at slew ([0-9.e+-]+) ps \([^)]*\), load ([0-9.e+-]+) fF} [dict get $item text] -> slew load]} {
        error "$path: arcs item $name gives no slew and load"
    }
    if {![dict exists $item ngspice_ps] || [llength [dict get $item ngspice_ps]] == 0} {
        error "$path: arcs item $name holds no ngspice_ps"
    }
    set ngspice [dict get $item ngspice_ps]
    foreach value [concat [dict get $item table_ps] $ngspice] {
        if {![string is double -strict $value]} {
            error "$path: arcs item $name holds [list $value], not a number of ps"
        }
    }
    set table [dict get {delay {rise cell_rise fall cell_fall} slew {rise rise_transition fall fall_transition}} $quantity $edge]
    return [dict create name $name cell $cell related $related pin $pin \
        type [expr {$enable eq "" ? "combinational" : "three_state_enable"}] table $table \
        point [expr {$between eq "" ? "grid" : "between"}] status [dict get $item status] \
        slew [expr {$slew / 1000.0}] load [expr {$load / 1000.0}] own [dict get $item table_ps] \
        ngspice [expr {[tcl::mathop::+ {*}$ngspice] / [llength $ngspice]}]]
}

# Value of a table at a point inside its axes, or "" outside them
proc ::weft::reference::inside {table slew load} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    if {$slew < [lindex $index_1 0] || $slew > [lindex $index_1 end] || $load < [lindex $index_2 0] || $load > [lindex $index_2 end]} {
        return ""
    }
    return [weft::interp::bilinear $index_1 $index_2 [dict get $table values] $slew $load]
}

# Fresh run of an arc edge at a point, in ns
proc ::weft::reference::simulate {sessionName settings cell netlist parts arc type table slew load capacitance} {
    variable tables
    upvar 1 $sessionName session
    lassign [dict get $tables $table] edge quantity
    set found {}
    foreach candidate [dict get $settings arcs] {
        if {[dict get $candidate related_pin] eq [dict get $arc related] && [dict get $candidate pin] eq [dict get $arc pin]
                && [dict get $candidate type] eq $type} {
            lappend found $candidate
        }
    }
    if {[llength $found] != 1} {
        error "$cell [dict get $arc related]->[dict get $arc pin] $type: the description holds [llength $found] such arcs, not one"
    }
    set described [lindex $found 0]
    set bench [weft::measure::bench $cell [dict get $settings input] [dict get $settings output] $netlist $parts \
        [dict keys [dict get $settings three_state]]]
    set measured [dict create related [dict get $described related_pin] pin [dict get $described pin] type $type \
        when [dict get $described when] edge $edge input_edge [dict get $described edges $edge input_edge] \
        levels [dict get $described edges $edge levels] offset [expr {$capacitance * 1e-12}]]
    set values [weft::measure::arc_point session $bench $measured [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
    return [dict get $values $quantity]
}

# Write the report of a corner's kit reference run
proc ::weft::reference::report {corner args} {
    variable root
    variable named
    variable limit
    set options [dict create -library [file join $root char kit.tcl] -signoff [file join $root build signoff kit] \
        -folder [file join $root build reference] -commit "" -o ""]
    foreach {option value} $args {
        if {![dict exists $options $option] && $option ni {-kit -schematic -liberty}} {
            error "reference: unknown option $option (takes -library, -signoff, -kit, -schematic, -liberty, -folder, -commit, -o)"
        }
        dict set options $option $value
    }
    foreach option {-kit -schematic -liberty} {
        if {![dict exists $options $option]} {
            error "reference: $option is required"
        }
    }
    dict with options {}
    set parts [weft::corners::parse $corner]
    set entries [read_entries [file join ${-signoff} models reference.$corner.csv]]
    set signoff [read_signoff [file join ${-signoff} report.json] $corner]
    set described [weft::replay::describe ${-library}]
    set cells [lsort -unique [lmap entry $entries {dict get $entry cell}]]
    foreach cell $cells {
        if {![dict exists $described cells $cell]} {
            error "$cell: the reference table names a cell that ${-library} does not describe"
        }
    }
    set own [read_cells ${-liberty} $cells]
    set kit [read_cells ${-kit} $cells]
    set grouped [groups $entries]

    # Fresh runs at the worst point of each table beyond the named difference
    set session [weft::ngspice::open_session [file join ${-folder} $corner]]
    set beyond {}
    set points [dict create]
    set misses 0
    try {
        dict for {key members} $grouped {
            lassign $key cell arc type table
            set related [dict get [lindex $members 0] related]
            set pin [dict get [lindex $members 0] pin]
            set own_table [table [dict get $own $cell] $cell $related $pin $type $table]
            foreach entry $members {
                point $own_table $entry $key
            }
            dict set points $key [lrange [point $own_table [worst $members] $key] 0 1]
            set far [far $members]
            if {[llength $far] == 0} {
                continue
            }
            set spans [lmap entry $far {point $own_table $entry $key}]
            set entry [worst $far]
            set kit_table [table [dict get $kit $cell] $cell $related $pin $type $table]
            lassign [point $own_table $entry $key] slew load written
            set k1 [nearest [dict get $kit_table index_1] $slew]
            set k2 [nearest [dict get $kit_table index_2] $load]
            set kit_slew [lindex [dict get $kit_table index_1] $k1]
            set kit_load [lindex [dict get $kit_table index_2] $k2]
            set kit_entry [lindex [dict get $kit_table values] $k1 $k2]

            # C_Z of a three-state output, off the index as in characterisation
            set capacitance 0.0
            set settings [dict get $described cells $cell]
            if {[dict exists $settings three_state $pin]} {
                set capacitance [weft::libread::attribute [weft::libread::group [dict get $own $cell] pin $pin] capacitance]
            }
            set extracted_netlist [weft::char::netlist $cell $settings]
            set schematic_netlist [subcircuit ${-schematic} $cell [file join ${-folder} $corner schematic $cell.spice]]
            puts "reference $corner: $cell $arc $type $table at slew $slew ns, load $load pF and the kit's $kit_slew ns, $kit_load pF"
            set at_point [simulate session $settings $cell $extracted_netlist $parts $entry $type $table $slew $load $capacitance]
            set at_kit [simulate session $settings $cell $extracted_netlist $parts $entry $type $table $kit_slew $kit_load $capacitance]
            set schematic [simulate session $settings $cell $schematic_netlist $parts $entry $type $table $kit_slew $kit_load $capacitance]
            set own_agrees [agrees $at_point $written]
            if {!$own_agrees} {
                incr misses
            }
            set slews [lsort -real -unique [lmap span $spans {lindex $span 0}]]
            set loads [lsort -real -unique [lmap span $spans {lindex $span 1}]]
            lappend beyond [dict create cell $cell arc $arc type $type table $table count [llength $far] total [llength $members] \
                span [list [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]] \
                entry $entry slew $slew load $load at_point $at_point written $written own_agrees $own_agrees \
                kit_at_point [expr {[dict get $entry kit] / 1000.0}] kit_slew $kit_slew kit_load $kit_load kit_entry $kit_entry \
                at_kit $at_kit schematic $schematic cause [cause $kit_entry $at_kit $schematic]]
        }
    } finally {
        weft::ngspice::close_session session
    }

    set lines [report_lines $corner ${-commit} $signoff $entries $grouped $points $beyond $kit ${-kit}]
    if {${-o} ne ""} {
        file mkdir [file dirname ${-o}]
        set channel [open ${-o}.part w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force ${-o}.part ${-o}
    }
    return [dict create lines $lines misses $misses beyond $beyond]
}

# Lines of the report
proc ::weft::reference::report_lines {corner commit signoff entries grouped points beyond kit kit_path} {
    variable named
    variable limit
    set run "`signoff run signoff/kit.toml` at corner $corner[expr {$commit eq "" ? "" : ", commit $commit"}]"
    set lines [list "# Kit cells against the kit's own tables" ""]
    lappend lines "Written by `bin/weft reference $corner` from the sign-off run $run. It reads that run's reference table\
        (`models/reference.$corner.csv`) and `report.json`, the project's Liberty of the kit cells, the kit's Liberty\
        [file tail $kit_path] and the kit's schematic netlist, and runs ngspice at each point of the section on\
        differences beyond [format %g $named] %. The difference of an entry is (project − kit) / |kit|, at the project's grid points\
        that lie inside the kit's axes." ""
    lappend lines "## Sign-off" ""
    lappend lines "The reference check [string toupper [dict get $signoff status]]: [dict get $signoff text]." \
        "The run ends SIGNOFF [string toupper [dict get $signoff verdict]]." ""

    # Medians and worst entries
    lappend lines "## Difference by cell and table" ""
    lappend lines "| Cell | Arc | Table | Entries | Median of size | Median | Worst | Worst at (ns, pF) | Beyond [format %g $named] % |" \
        "|---|---|---|---|---|---|---|---|---|"
    set cells [dict create]
    dict for {key members} $grouped {
        lassign $key cell arc type table
        dict lappend cells $cell {*}$members
        set sizes [lmap entry $members {expr {abs([dict get $entry error])}}]
        set signed [lmap entry $members {dict get $entry error}]
        set entry [worst $members]
        lappend lines [format "| %s | %s%s | %s | %d | %.2f %% | %+.2f %% | %+.2f %% (%+.2f ps) | %s | %d |" [short $cell] $arc \
            [expr {$type eq "combinational" ? "" : " ($type)"}] $table [llength $members] [median $sizes] [median $signed] \
            [dict get $entry error] [expr {[dict get $entry own] - [dict get $entry kit]}] [join [dict get $points $key] {, }] \
            [llength [far $members]]]
    }
    lappend lines "" "| Cell | Entries | Median of size | Worst | Beyond [format %g $named] % |" "|---|---|---|---|---|"
    dict for {cell members} $cells {
        set sizes [lmap entry $members {expr {abs([dict get $entry error])}}]
        set entry [worst $members]
        lappend lines [format "| %s | %d | %.2f %% | %+.2f %% (%s %s) | %d |" [short $cell] [llength $members] [median $sizes] \
            [dict get $entry error] [dict get $entry arc] [dict get $entry table] [llength [far $members]]]
    }
    set sizes [lmap entry $entries {expr {abs([dict get $entry error])}}]
    lappend lines "" [format "All %d entries: median of size %.3f %%, worst %+.2f %%." [llength $entries] [median $sizes] \
        [dict get [worst $entries] error]] ""

    # Histograms
    lappend lines "## Histogram of the signed difference" "" "All cells:" "" "```text"
    lappend lines {*}[histogram_lines [lmap entry $entries {dict get $entry error}]] "```" ""
    dict for {cell members} $cells {
        lappend lines "[short $cell]:" "" "```text" {*}[histogram_lines [lmap entry $members {dict get $entry error}] 30] "```" ""
    }

    # Points beyond the named difference
    lappend lines "## Differences beyond [format %g $named] %" ""
    lappend lines "Each row is one table with entries beyond [format %g $named] %, with the slews and loads that those entries span, and its worst entry. ngspice runs the extracted kit cell\
        at that point with the project's deck, and both the extracted cell and the kit's schematic at the kit's grid point\
        nearest to it. A value agrees with a run within the larger of [lindex $limit 0] % and [format %g [expr {[lindex $limit 1] * 1000}]] ps.\
        The likely cause is the kit's grid where the kit's own entry agrees with the extracted cell, its netlist where it\
        agrees with the schematic alone, and its own measurement where it agrees with neither. The schematic runs of a\
        three-state output take the extracted cell's own capacitance off the index." ""
    if {[llength $beyond] == 0} {
        lappend lines "No entry differs by more than [format %g $named] %." ""
    } else {
        lappend lines "| Cell | Arc | Table | Beyond | Their span (ns; pF) | Worst point (ns, pF) | Project (ps) | Kit (ps) | ngspice (ps) | Nearer ngspice | Kit point (ns, pF) | Kit entry (ps) | ngspice extracted (ps) | ngspice schematic (ps) | Likely cause |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach row $beyond {
            dict with row {
                set nearer [expr {abs($written - $at_point) <= abs($kit_at_point - $at_point) ? "project" : "kit"}]
                set project_note [expr {$own_agrees ? "" : " (misses)"}]
                lappend lines [format "| %s | %s | %s | %d of %d | %s to %s; %s to %s | %s, %s | %.2f%s | %.2f | %.2f | %s | %s, %s | %.2f | %.2f | %.2f | %s |" \
                    [short $cell] $arc $table $count $total {*}$span $slew $load [expr {$written * 1000}] $project_note \
                    [expr {$kit_at_point * 1000}] [expr {$at_point * 1000}] $nearer [format %.4g $kit_slew] [format %.4g $kit_load] \
                    [expr {$kit_entry * 1000}] [expr {$at_kit * 1000}] [expr {$schematic * 1000}] [dict get {grid "the kit's grid" netlist "the kit's netlist" measurement "the kit's own measurement"} $cause]]
            }
        }
        lappend lines ""
    }

    # The kit's tables at the points of the sign-off arcs check
    lappend lines "## The kit's tables at the arcs check's points" ""
    lappend lines "The sign-off arcs check ran ngspice on the extracted kit cells at these points. The kit's value is its\
        table interpolated there, and none is given outside its axes." ""
    lappend lines "| Item | Point (ns, pF) | ngspice (ps) | Project (ps) | Kit (ps) | Nearer ngspice | Check |" "|---|---|---|---|---|---|---|"
    foreach item [dict get $signoff arcs] {
        dict with item {}
        if {![dict exists $kit $cell]} {
            continue
        }
        set kit_table [table [dict get $kit $cell] $cell $related $pin $type $table]
        set kit_value [inside $kit_table $slew $load]
        set kit_text [expr {$kit_value eq "" ? "outside" : [format %.2f [expr {$kit_value * 1000}]]}]
        set nearer [expr {$kit_value eq "" ? "" : (abs($own - $ngspice) <= abs($kit_value * 1000 - $ngspice) ? "project" : "kit")}]
        lappend lines [format "| %s | %s, %s | %.2f | %.2f | %s | %s | %s |" $name [format %.4g $slew] [format %.4g $load] \
            $ngspice $own $kit_text $nearer $status]
    }
    return $lines
}

# Cell name without the kit's prefix
proc ::weft::reference::short {cell} {
    return [regsub {^sky130_fd_sc_hd__} $cell ""]
}

# Slew, load and value of the written table at an entry's grid position,
# which must hold the entry's own value
proc ::weft::reference::point {table entry key} {
    set i [dict get $entry i]
    set j [dict get $entry j]
    if {$i >= [llength [dict get $table index_1]] || $j >= [llength [dict get $table index_2]]} {
        error "[join $key { }]: grid position $i $j lies outside the written table"
    }
    set written [lindex [dict get $table values] $i $j]
    if {abs($written * 1000 - [dict get $entry own]) > 0.002 + 1e-5 * abs([dict get $entry own])} {
        error "[join $key { }] at $i $j: the written table holds [expr {$written * 1000}] ps, the reference table [dict get $entry own] ps"
    }
    return [list [lindex [dict get $table index_1] $i] [lindex [dict get $table index_2] $j] $written]
}
