# Corner report: the sign-off arcs items of the release configurations, one
# row for each corner

namespace eval ::weft::report {
    # The arcs check's allowance: 5 % of ngspice or 2 ps, the larger
    variable allowance_pct 5.0
    variable allowance_ps 2.0
    # Upper edges of the histogram's bins, as shares of the allowance
    variable bins {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    # Arcs items that are not delay or slew tables, which the report passes by
    variable other_kinds {capacitance leakage energy setup hold recovery removal pulse works disturbed run}
}

# Name, verdict and arcs items of a sign-off report.json
proc ::weft::report::read_json {path} {
    package require json
    if {![file readable $path]} {
        error "no sign-off report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "$path is not readable JSON"
    }
    foreach key {name verdict checks} {
        if {![dict exists $report $key]} {
            error "$path holds no $key"
        }
    }
    if {![dict exists $report checks arcs items]} {
        error "$path holds no arcs check"
    }
    return [dict create path $path name [dict get $report name] verdict [dict get $report verdict] \
        items [dict get $report checks arcs items]]
}

# Figure of one delay or slew item: the table against ngspice as a share
# of the allowance. An item of another kind gives "", and an item that
# can't be read fails with its name.
proc ::weft::report::figure {item path} {
    variable allowance_pct
    variable allowance_ps
    variable other_kinds
    foreach key {name status text} {
        if {![dict exists $item $key]} {
            error "$path: an arcs item holds no $key"
        }
    }
    set name [dict get $item name]
    if {![regexp {^([A-Za-z0-9_]+)/([A-Za-z0-9]+)/([a-z_]+)(/.*)?$} $name -> cell corner kind rest]} {
        error "$path: cannot read the arcs item $name"
    }
    if {$kind in $other_kinds} {
        return ""
    }
    if {$kind ni {delay slew}
            || ![regexp {^/([A-Za-z0-9_]+-[A-Za-z0-9_]+(?:@[!A-Za-z0-9_&|]+)?(~[a-z]+)?)/(rise|fall)(/between)?$} $rest -> arc sense edge between]} {
        error "$path: cannot read the arcs item $name"
    }
    if {![regexp {at slew ([0-9.eE+-]+) ps \([^)]*\), load ([0-9.eE+-]+) fF} [dict get $item text] -> slew load]
            || ![string is double -strict $slew] || ![string is double -strict $load]} {
        error "$path: arcs item $name gives no slew and load"
    }
    # The models kind gives both figures as numbers; the cells kind gives
    # them in the text alone, to four digits, with ngspice as a range where
    # several side states were run
    if {![dict exists $item table_ps] && ![dict exists $item ngspice_ps]} {
        if {![regexp {^the table gives ([0-9.eE+-]+) ps at slew .*; ngspice ([0-9.eE+-]+)( to ([0-9.eE+-]+))? ps} [dict get $item text] -> table low - high]} {
            error "$path: arcs item $name gives no table and ngspice values"
        }
        dict set item table_ps $table
        dict set item ngspice_ps [expr {$high eq "" ? [list $low] : [list $low $high]}]
    }
    if {![dict exists $item table_ps] || ![string is double -strict [dict get $item table_ps]]} {
        error "$path: arcs item $name holds no table_ps number"
    }
    if {![dict exists $item ngspice_ps] || [llength [dict get $item ngspice_ps]] == 0} {
        error "$path: arcs item $name holds no ngspice_ps"
    }
    set table [dict get $item table_ps]
    # Each ngspice value is judged; the one furthest from the table counts
    set share -1
    foreach value [dict get $item ngspice_ps] {
        if {![string is double -strict $value]} {
            error "$path: arcs item $name holds [list $value] in ngspice_ps, not a number of ps"
        }
        set allowance [expr {max($allowance_pct / 100.0 * abs($value), $allowance_ps)}]
        set candidate [expr {abs($table - $value) / $allowance}]
        if {$candidate > $share} {
            set share $candidate
            set ngspice $value
        }
    }
    return [dict create name $name cell $cell corner $corner quantity $kind arc $arc edge $edge \
        point [expr {$between eq "" ? "grid" : "between"}] slew $slew load $load \
        table $table ngspice $ngspice share $share status [dict get $item status]]
}

# The figure of largest share; the first of equal ones, or "" for none
proc ::weft::report::worst {figures} {
    set found ""
    foreach figure $figures {
        if {$found eq "" || [dict get $figure share] > [dict get $found share]} {
            set found $figure
        }
    }
    return $found
}

# Keys NAME:arcs:ITEM of signoff/pending whose reason starts with tool:
proc ::weft::report::tool_rows {path} {
    if {![file readable $path]} {
        error "no pending list $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z0-9_*-]+):arcs:(\S+)\s+tool:} $line -> name item]} {
            lappend rows [list $name $item]
        }
    }
    return $rows
}

# Whether a tool: row covers an item of a configuration
proc ::weft::report::under_tool {rows configuration item} {
    foreach row $rows {
        lassign $row name pattern
        if {[string match $name $configuration] && [string match $pattern $item]} {
            return 1
        }
    }
    return 0
}

# One figure as text: the share, marked where it is past the allowance,
# the error and where it lies
proc ::weft::report::describe {figure} {
    if {$figure eq ""} {
        return "none"
    }
    set share [format %.2f [dict get $figure share]]
    if {[dict get $figure share] > 1.0} {
        set share "**$share past**"
    }
    set error [expr {[dict get $figure table] - [dict get $figure ngspice]}]
    set percent [expr {[dict get $figure ngspice] == 0 ? "" : [format " (%+.2f %%)" [expr {100.0 * $error / abs([dict get $figure ngspice])}]]}]
    return [format "%s: %+.2f ps%s, %s %s %s at %s ps, %s fF" $share $error $percent \
        [dict get $figure cell] [dict get $figure arc] [dict get $figure edge] \
        [dict get $figure slew] [dict get $figure load]]
}

# Cells left out of a corner's library, from left_out.txt beside it
proc ::weft::report::left_out {folder corner} {
    set path [file join $folder $corner left_out.txt]
    if {![file readable $path]} {
        error "corner $corner: no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cells {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)/([A-Za-z0-9]+): \S} $line -> cell named] || $named ne $corner} {
            error "corner $corner: cannot read '$line' in $path"
        }
        lappend cells $cell
    }
    return $cells
}

# Commit of a corner's Liberty, from its first line
proc ::weft::report::liberty_commit {folder corner} {
    set path [file join $folder $corner weft__$corner.lib]
    if {![file readable $path]} {
        error "corner $corner: no Liberty $path"
    }
    set channel [open $path]
    set line [gets $channel]
    close $channel
    if {![regexp {, commit ([0-9a-f]+(\+changes)?)\. \*/$} $line -> commit]} {
        error "corner $corner: the first line of $path names no commit"
    }
    return $commit
}

# Lines of reports/corners.md from the two reports, the corner list, the
# Liberty folder and the pending list
proc ::weft::report::corners {cells_path models_path corners folder pending {run ""}} {
    variable bins
    set tools [tool_rows $pending]
    set reports {}
    set figures {}
    foreach path [list $cells_path $models_path] {
        set report [read_json $path]
        lappend reports $report
        foreach item [dict get $report items] {
            set figure [figure $item $path]
            if {$figure eq ""} {
                continue
            }
            if {[dict get $figure corner] ni $corners} {
                error "$path: arcs item [dict get $figure name] is at a corner that the list does not hold"
            }
            dict set figure configuration [dict get $report name]
            dict set figure tool [under_tool $tools [dict get $report name] [dict get $figure name]]
            lappend figures $figure
        }
    }

    # Every corner has items in both reports
    foreach corner $corners {
        foreach report $reports {
            set found 0
            foreach figure $figures {
                if {[dict get $figure corner] eq $corner && [dict get $figure configuration] eq [dict get $report name]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "corner $corner: [dict get $report path] holds no delay or slew item of it"
            }
        }
    }

    set columns {{grid delay} {grid slew} {between delay} {between slew}}
    set rows {}
    set overall [dict create grid {} between {}]
    set full 0
    foreach corner $corners {
        set own [dict create]
        set tool_count 0
        set tool_worst {}
        foreach figure $figures {
            if {[dict get $figure corner] ne $corner} {
                continue
            }
            if {[dict get $figure tool]} {
                incr tool_count
                lappend tool_worst $figure
                continue
            }
            dict lappend own "[dict get $figure point] [dict get $figure quantity]" $figure
        }
        set cells [list]
        foreach column $columns {
            set found [expr {[dict exists $own $column] ? [worst [dict get $own $column]] : ""}]
            lappend cells [describe $found]
            if {$found ne ""} {
                dict lappend overall [lindex $column 0] $found
            }
        }
        set out [left_out $folder $corner]
        if {[llength $out] == 0} {
            incr full
        }
        set worst_tool [worst $tool_worst]
        lappend cells [expr {[llength $out] == 0 ? "none" : [join $out ", "]}] \
            [expr {$tool_count == 0 ? "none" : "$tool_count, worst [format %.2f [dict get $worst_tool share]]"}] \
            "`[liberty_commit $folder $corner]`"
        lappend rows "| `$corner` | [join $cells { | }] |"
    }

    # Histogram of every item's share, those under tool: rows counted apart
    set counts [histogram [lmap figure $figures {dict get $figure share}] $bins]
    set tool_counts [histogram [lmap figure $figures {expr {[dict get $figure tool] ? [dict get $figure share] : [continue]}}] $bins]

    set names [lmap report $reports {
        format "`%s` (verdict %s)" [dict get $report name] [dict get $report verdict]
    }]
    set lines [list "# Corners" "" \
        "Written by \`bin/weft corners-report\` from [join $names { and }], the report.json files of \`signoff run\` on the release's cells configuration (arcs on the grid) and its models configuration (arcs on and between grid points).[expr {$run eq "" ? "" : " Run: $run."}] Each figure is a delay or slew table of the corner's Liberty against ngspice in the sign-off arcs check, as a share of the allowance of 5 % of ngspice or 2 ps, the larger, with the error in ps and percent and its cell, arc, edge, slew and load. A share past 1.0 is marked. Items under a \`tool:\` row of \`signoff/pending\` stand in a column of their own, and the commit is the one that the corner's Liberty header names." \
        "" "[llength $corners] corners, of which $full hold every cell. [llength $figures] delay and slew items." ""]
    foreach point {grid between} {
        set found [worst [dict get $overall $point]]
        lappend lines "- Worst [expr {$point eq "grid" ? "on the grid" : "between grid points"}], over every corner: [expr {$found eq "" ? "none" : "`[dict get $found corner]`, [describe $found]"}]"
    }
    lappend lines "" \
        "| Corner | Delay on the grid | Slew on the grid | Delay between | Slew between | Left out | Under tool: rows | Commit |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows "" \
        "## Shares of the allowance" "" \
        "Every delay and slew item of both reports." "" \
        "| Share | Items | Of which under tool: rows |" "|---|---|---|"
    set lower 0.0
    foreach edge $bins count [lrange $counts 0 end-1] tool [lrange $tool_counts 0 end-1] {
        lappend lines "| $lower to $edge | $count | $tool |"
        set lower $edge
    }
    lappend lines "| past 1.0 | [lindex $counts end] | [lindex $tool_counts end] |"
    return $lines
}

# Summary and corner pages

namespace eval ::weft::report {
    # Typical set of the summary: typical devices at Tt and Vt
    variable typical_processes {Ktt Khh Khl Klh Kll}
    # Upper edges of the grid-centre histogram, as shares of the
    # refinement's target
    variable centre_bins {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.5 2.0}
}

# Whether a corner is of the typical set
proc ::weft::report::typical {corner} {
    variable typical_processes
    set parts [weft::corners::parse $corner]
    return [expr {[dict get $parts process] in $typical_processes && [dict get $parts temperature_name] eq "Tt"
        && [dict get $parts supply_name] eq "Vt"}]
}

# Median of numbers; an even count takes the mean of the middle two
proc ::weft::report::median {values} {
    set values [numbers $values median]
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
}

# Whether a value is a finite number; NaN makes abs fail, so it is caught
proc ::weft::report::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} below] && $below}]
}

# Values held to be numbers, at least one
proc ::weft::report::numbers {values what} {
    if {[llength $values] == 0} {
        error "no values for the $what"
    }
    foreach value $values {
        if {![finite $value]} {
            error "[list $value] is not a number, for the $what"
        }
    }
    return $values
}

# Least and greatest of named values: name and value of each, the first of
# equal ones
proc ::weft::report::extremes {named} {
    numbers [lmap {name value} $named {set value}] extremes
    set least {}
    set greatest {}
    foreach {name value} $named {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $name $value]
        }
    }
    return [list {*}$least {*}$greatest]
}

# Mean and standard deviation of a sample, with n - 1 in the variance.
# Values that are all equal give a deviation of exactly zero, which the
# mean's rounding would otherwise leave a little above it.
proc ::weft::report::spread {values} {
    numbers $values spread
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    if {[llength [lsort -unique -real $values]] == 1} {
        return [list [lindex $values 0] 0.0]
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Name of an arc edge from its cache key
proc ::weft::report::key_name {key} {
    lassign $key related pin when edge type
    set arc [dict create related_pin $related pin $pin when $when type [expr {$type eq "" ? "combinational" : $type}]]
    return "[arc_label $arc] $edge"
}

# Label of an arc for the summary, in Liberty's terms
proc ::weft::report::arc_label {arc} {
    set label "[dict get $arc related_pin]→[dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append label " when [dict get $arc when]"
    }
    if {[dict get $arc type] ne "combinational"} {
        append label " [dict get $arc type]"
    }
    return $label
}

# Reference figures of a measured cell, as name, value and unit: each arc
# edge's delay and transition at the middle point of its template, the
# pins' capacitances and the leakage
proc ::weft::report::cell_figures {cell settings measured} {
    set template [dict get $weft::lib::templates [dict get $settings delay]]
    set slews [dict get $template index_1]
    set loads [dict get $template index_2]
    set slew [format %.6g [weft::char::middle $slews]]
    set load [format %.6g [weft::char::middle $loads]]
    set figures {}

    # Arcs at the middle point
    foreach arc [dict get $settings arcs] {
        foreach edge {rise fall} {
            set name [weft::lib::arc_name $arc $edge]
            set key [weft::lib::arc_key $arc $edge]
            if {![dict exists $measured arcs $key]} {
                error "$cell: no table of $name"
            }
            set table [dict get $measured arcs $key]
            foreach part {index_1 index_2 delay} {
                if {![dict exists $table $part]} {
                    error "$cell $name: the table holds no $part"
                }
            }
            set row [lsearch -exact [lmap value [dict get $table index_1] {format %.6g $value}] $slew]
            set column [lsearch -exact [lmap value [dict get $table index_2] {format %.6g $value}] $load]
            if {$row < 0 || $column < 0} {
                error "$cell $name: the table holds no point at slew $slew ns, load $load pF"
            }
            set label [arc_label $arc]
            set quantities {delay cell}
            if {[dict get $arc type] ne "three_state_disable"} {
                lappend quantities transition transition
            }
            foreach {quantity kind} $quantities {
                if {![dict exists $table $quantity]} {
                    error "$cell $name: the table holds no $quantity"
                }
                set figure [expr {$kind eq "cell" ? "cell_$edge" : "${edge}_transition"}]
                lappend figures [list "$label $figure" [figure_value [lindex [dict get $table $quantity] $row $column] 1000 "$cell $label $figure"] ps]
            }
        }
    }

    # Pin capacitances to the threshold, at the middle slew
    foreach pin [dict get $settings input] {
        if {![dict exists $measured pins $pin slew] || [format %.6g [dict get $measured pins $pin slew]] ne $slew} {
            error "$cell pin $pin: no capacitance at the middle slew $slew ns"
        }
        foreach edge {rise fall} {
            if {![dict exists $measured pins $pin $edge first]} {
                error "$cell pin $pin: no $edge capacitance"
            }
            lappend figures [list "$pin ${edge}_capacitance" [figure_value [dict get $measured pins $pin $edge first] 1000 "$cell $pin ${edge}_capacitance"] fF]
        }
    }
    foreach pin [dict keys [dict get $settings three_state]] {
        if {![dict exists $measured outputs $pin capacitance]} {
            error "$cell pin $pin: no capacitance with the driver disabled"
        }
        lappend figures [list "$pin capacitance" [figure_value [dict get $measured outputs $pin capacitance] 1000 "$cell $pin capacitance"] fF]
    }

    # Leakage of each state and the cell's mean
    set powers {}
    set states {}
    foreach state [dict get $settings leakage] {
        set when [dict get $state when]
        if {![dict exists $measured leakage $when power]} {
            error "$cell: no leakage when $when"
        }
        set power [figure_value [dict get $measured leakage $when power] 1000 "$cell leakage_power when $when"]
        lappend powers $power
        lappend states [list "leakage_power when $when" $power pW]
    }
    if {[llength $powers] > 0} {
        lappend figures [list cell_leakage_power [expr {[tcl::mathop::+ {*}$powers] / double([llength $powers])}] pW] {*}$states
    }
    return $figures
}

# A measured value in the summary's unit
proc ::weft::report::figure_value {value scale where} {
    if {![finite $value]} {
        error "$where: [list $value] is not a number"
    }
    return [expr {$value * $scale}]
}

# Number of a figure, to four significant digits
proc ::weft::report::quantity {value unit} {
    return "[format %.4g $value] $unit"
}

# Rows of the summary for one cell: each figure's typ, min, max and mean
# plus or minus three sigma. Figures maps corner to figure list, samples
# is a list of figure lists, one for each sample.
proc ::weft::report::summary_rows {cell corners figures samples} {
    set typical {}
    set names {}
    set values [dict create]
    set units [dict create]
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            continue
        }
        if {[typical $corner]} {
            lappend typical $corner
        }
        foreach figure [dict get $figures $corner] {
            lassign $figure name value unit
            if {$name ni $names} {
                lappend names $name
                dict set units $name $unit
            }
            dict lappend values $name $corner $value
        }
    }
    foreach figure [lindex $samples 0] {
        lassign $figure name value unit
        if {$name ni $names} {
            lappend names $name
            dict set units $name $unit
        }
    }
    if {[llength $names] == 0} {
        error "$cell: neither a corner nor a sample holds the cell"
    }

    set rows {}
    foreach name $names {
        set unit [dict get $units $name]
        set named [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set typ_values [lmap {corner value} $named {expr {$corner in $typical ? $value : [continue]}}]
        set typ [expr {[llength $typ_values] == 0 ? "" : [median $typ_values]}]
        lassign {} least_corner least greatest_corner greatest
        if {[llength $named] > 0} {
            lassign [extremes $named] least_corner least greatest_corner greatest
        }

        set sampled {}
        foreach sample $samples {
            set found [lsearch -exact -index 0 $sample $name]
            if {$found < 0} {
                error "$cell: a sample holds no $name"
            }
            lappend sampled [lindex $sample $found 1]
        }
        set mc [expr {[llength $samples] == 0 ? "" : [spread $sampled]}]
        lappend rows [dict create name $name unit $unit typ $typ typ_count [llength $typ_values] \
            least $least least_corner $least_corner greatest $greatest greatest_corner $greatest_corner \
            corners [expr {[llength $named] / 2}] mc $mc samples [llength $sampled]]
    }
    return $rows
}

# Mean plus or minus three sigma as text; a sigma of zero is said, and
# the offset of typ is given in sigma only where sigma is not zero
proc ::weft::report::spread_text {row} {
    if {[dict get $row mc] eq ""} {
        return [list "no samples" ""]
    }
    lassign [dict get $row mc] mean sigma
    set unit [dict get $row unit]
    if {$sigma == 0} {
        return [list "[quantity $mean $unit], σ = 0: the [dict get $row samples] samples are equal" "σ = 0"]
    }
    set text "[format %.4g $mean] ± [format %.3g [expr {3 * $sigma}]] $unit"
    if {$mean != 0} {
        append text [format " (σ %.3g %%)" [expr {100.0 * $sigma / abs($mean)}]]
    }
    set offset ""
    if {[dict get $row typ] ne ""} {
        set offset [format "%+.2f σ" [expr {([dict get $row typ] - $mean) / $sigma}]]
    }
    return [list $text $offset]
}

# Figures of each corner of a list from its cache, less the cells left out
# of its Liberty. Caches maps each corner to its cache file. Gives figures
# (corner, then cell, to its figure list), left (corner to left-out
# cells), commits and keys (corner to the Liberty's commit and cache key).
proc ::weft::report::load_corners {corners caches liberty} {
    set result [dict create figures {} left {} commits {} keys {} caches {}]
    foreach corner $corners {
        if {![dict exists $caches $corner]} {
            error "corner $corner: no cache is named for it"
        }
        set path [dict get $caches $corner]
        if {[catch {weft::char::read_cache $path} cache]} {
            error "corner $corner: $cache"
        }
        set key [file tail [file dirname $path]]
        if {[dict get $cache key] ne $key} {
            error "corner $corner: the cache $path holds key [dict get $cache key], not $key"
        }
        set left [left_out $liberty $corner]
        dict set result left $corner $left
        dict set result commits $corner [liberty_commit $liberty $corner]
        dict set result keys $corner $key
        foreach cell [weft::lib::selected] {
            if {$cell in $left} {
                continue
            }
            if {![dict exists $cache cells $cell]} {
                error "corner $corner: the cache $path holds no $cell"
            }
            set measured [dict get $cache cells $cell]
            if {![dict exists $measured status] || [dict get $measured status] ne "ok"} {
                error "corner $corner: $cell failed in the cache $path but stands in the Liberty"
            }
            if {[catch {cell_figures $cell [dict get $weft::lib::cells $cell] $measured} figures]} {
                error "corner $corner: $figures"
            }
            dict set result figures $corner $cell $figures
            dict set result caches $corner $cell $measured
        }
    }
    return $result
}

# Figures of each sample of a set, cell by cell
proc ::weft::report::load_samples {samples} {
    set result [dict create]
    foreach sample $samples {
        dict for {cell measured} [dict get $sample cells] {
            if {![dict exists $weft::lib::cells $cell]} {
                error "seed [dict get $sample seed]: $cell is not a cell of the library"
            }
            if {[catch {cell_figures $cell [dict get $weft::lib::cells $cell] $measured} figures]} {
                error "seed [dict get $sample seed]: $figures"
            }
            dict lappend result $cell $figures
        }
    }
    return $result
}

# Lines of the summary
proc ::weft::report::summary {corners loaded samples mc_corner run {list_name ""}} {
    set cells [weft::lib::selected]
    set sample_figures [load_samples $samples]
    set commits [lsort -unique [dict values [dict get $loaded commits]]]
    set typical [lmap corner $corners {expr {[typical $corner] ? "`$corner`" : [continue]}}]
    if {[llength $typical] == 0} {
        error "the corner list holds no typical corner (Ktt, Khh, Khl, Klh or Kll at Tt and Vt)"
    }
    if {[llength $samples] > 0} {
        set first [lindex $samples 0]
        set seeds [lmap sample $samples {dict get $sample seed}]
        set mc_text "mean ± 3σ is taken over the [llength $samples] mismatch samples at `$mc_corner` with MC_MM_SWITCH=[dict get $first switch], seeds [tcl::mathfunc::min {*}$seeds] to [tcl::mathfunc::max {*}$seeds], one ngspice process each, at commit `[dict get $first commit]`, with n − 1 in the variance"
    } else {
        set mc_text "no mismatch samples were given, so the mean ± 3σ column is empty"
    }
    set lines [list "# Summary" "" \
        "Written by `bin/weft report`.[expr {$run eq "" ? "" : " Run: $run."}] Each figure is a delay or transition at the middle slew and load of its arc's template, a pin capacitance to the delay threshold at the middle slew, or a leakage power. The columns reduce them as the reference simulation flow does (the document titled \"Simulation\", section \"Get a table out\"): typ is the median over [join $typical {, }], as characterised, min and max are the real extremes over the [llength $corners] corners[expr {$list_name eq "" ? "" : " of `$list_name`"}] with the corner named, and $mc_text. typ − mean gives the typical value's offset from the mismatch mean in σ." \
        "" "typ, min and max come from each corner's measurement cache, less the cells left out of its Liberty. [expr {[llength $commits] == 1 ? "Every corner's Liberty header names commit `[lindex $commits 0]`." : "The corners' Liberty headers name the commits in the table at the end."}]" ""]
    foreach cell $cells {
        set figures [dict create]
        dict for {corner held} [dict get $loaded figures] {
            if {[dict exists $held $cell]} {
                dict set figures $corner [dict get $held $cell]
            }
        }
        set cell_samples [expr {[dict exists $sample_figures $cell] ? [dict get $sample_figures $cell] : {}}]
        if {[llength $samples] > 0 && [llength $cell_samples] != [llength $samples]} {
            error "$cell: [llength $cell_samples] of [llength $samples] samples hold the cell"
        }
        set rows [summary_rows $cell $corners $figures $cell_samples]
        set count [dict size $figures]
        lappend lines "## $cell" "" "[expr {$count == [llength $corners] ? "Every corner holds" : "$count of [llength $corners] corners hold"}] the cell." "" \
            "| Figure | typ | min | max | mean ± 3σ | typ − mean |" "|---|---|---|---|---|---|"
        foreach row $rows {
            lassign [spread_text $row] spread offset
            set unit [dict get $row unit]
            set typ [expr {[dict get $row typ] eq "" ? "none" : [quantity [dict get $row typ] $unit]}]
            set extremes {}
            foreach side {least greatest} {
                lappend extremes [expr {[dict get $row $side] eq "" ? "none" : "[quantity [dict get $row $side] $unit] (`[dict get $row ${side}_corner]`)"}]
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s |" [dict get $row name] $typ {*}$extremes $spread $offset]
        }
        lappend lines ""
    }

    # Cells left out, and the commits where they differ
    set left {}
    dict for {corner cells_out} [dict get $loaded left] {
        foreach cell $cells_out {
            dict lappend left $cell "`$corner`"
        }
    }
    lappend lines "## Left out" ""
    if {[dict size $left] == 0} {
        lappend lines "Every corner's Liberty holds every cell."
    } else {
        lappend lines "These cells are left out of the Liberty at the corners named, so those corners give them no figure." "" \
            "| Cell | Corners |" "|---|---|"
        dict for {cell named} $left {
            lappend lines "| $cell | [join $named {, }] |"
        }
    }
    if {[llength $commits] > 1} {
        lappend lines "" "## Commits" "" "| Corner | Cache | Commit |" "|---|---|---|"
        foreach corner $corners {
            lappend lines "| `$corner` | `[dict get $loaded keys $corner]` | `[dict get $loaded commits $corner]` |"
        }
    }
    return $lines
}

# Histogram rows of shares against upper bin edges, with a last row past them
proc ::weft::report::histogram {shares edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach share $shares {
        set index [llength $edges]
        for {set bin 0} {$bin < [llength $edges]} {incr bin} {
            if {$share <= [lindex $edges $bin]} {
                set index $bin
                break
            }
        }
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

# Delay and slew items of a models configuration's report.json, each
# marked where a tool: row of the pending list covers it, read once for
# every corner page
proc ::weft::report::read_models {path pending} {
    set report [read_json $path]
    set tools [tool_rows $pending]
    set figures {}
    foreach item [dict get $report items] {
        set figure [figure $item $path]
        if {$figure ne ""} {
            dict set figure tool [under_tool $tools [dict get $report name] [dict get $figure name]]
            lappend figures $figure
        }
    }
    return [dict create path $path name [dict get $report name] verdict [dict get $report verdict] figures $figures]
}

# Lines of one corner's page: the refinement's grid centres from the cache,
# the models configuration's arcs items from read_models and the nets
# bench's items from load_nets
proc ::weft::report::corner_page {corner loaded models nets run} {
    variable centre_bins
    variable bins
    set left [dict get $loaded left $corner]
    set centres {}
    set worst_centre {}
    set edges 0
    if {[dict exists $loaded caches $corner]} {
        dict for {cell measured} [dict get $loaded caches $corner] {
            dict for {key table} [dict get $measured arcs] {
                incr edges
                if {![dict exists $table centres]} {
                    error "corner $corner: $cell [join $key] holds no centres"
                }
                foreach centre [dict get $table centres] {
                    foreach part {target error percent slew load} {
                        if {![dict exists $centre $part] || ![string is double -strict [dict get $centre $part]]} {
                            error "corner $corner: a centre of $cell [join $key] holds no $part"
                        }
                    }
                    lappend centres [dict get $centre target]
                    if {$worst_centre eq "" || [dict get $centre target] > [lindex $worst_centre 0]} {
                        set worst_centre [list [dict get $centre target] $cell $key $centre]
                    }
                }
            }
        }
    }

    # Arcs items of this corner
    set items [dict create grid {} between {}]
    set tool_items {}
    foreach figure [dict get $models figures] {
        if {[dict get $figure corner] ne $corner} {
            continue
        }
        if {[dict get $figure tool]} {
            lappend tool_items $figure
        } else {
            dict lappend items [dict get $figure point] $figure
        }
    }
    if {[llength [dict get $items grid]] + [llength [dict get $items between]] + [llength $tool_items] == 0} {
        error "corner $corner: [dict get $models path] holds no delay or slew item of it"
    }

    set lines [list "# $corner" "" \
        "Written by `bin/weft report`.[expr {$run eq "" ? "" : " Run: $run."}] The Liberty header names commit `[dict get $loaded commits $corner]` and the measurement cache `[dict get $loaded keys $corner]`. The sign-off items come from `[dict get $models name]` (verdict [dict get $models verdict]), the models configuration." \
        "" "Left out of the Liberty: [expr {[llength $left] == 0 ? "none" : [join $left {, }]}]." "" \
        "## Grid centres" "" \
        "Each centre of a refined table is simulated and compared with bilinear interpolation of its four corners. The share is the centre's error over the refinement's target of 2.5 % or 1 ps, the larger, for the worse of delay and transition. [llength $centres] centres of $edges arc edges."]
    if {$worst_centre ne ""} {
        lassign $worst_centre share cell key centre
        lappend lines "" [format "Worst centre: %.2f of the target, %+.2f ps (%+.2f %%) in the %s of %s %s at %s ns, %s pF." $share \
            [expr {1000 * [dict get $centre error]}] [dict get $centre percent] [dict get $centre quantity] $cell [key_name $key] \
            [dict get $centre slew] [dict get $centre load]]
    }
    lappend lines "" "| Share of the target | Centres |" "|---|---|"
    set lower 0.0
    foreach edge $centre_bins count [lrange [histogram $centres $centre_bins] 0 end-1] {
        lappend lines "| $lower to $edge | $count |"
        set lower $edge
    }
    lappend lines "| past $lower | [lindex [histogram $centres $centre_bins] end] |"

    lappend lines "" "## Sign-off arcs items" "" \
        "Each delay and slew item of the models configuration at this corner, the table against ngspice as a share of the allowance of 5 % of ngspice or 2 ps, the larger. Items under a `tool:` row of `signoff/pending` are counted apart." ""
    foreach point {grid between} {
        set found [worst [dict get $items $point]]
        lappend lines "- Worst [expr {$point eq "grid" ? "on the grid" : "between grid points"}]: [describe $found]"
    }
    set found [worst $tool_items]
    lappend lines "- Under tool: rows: [llength $tool_items] items[expr {$found eq "" ? "" : ", worst [format %.2f [dict get $found share]]"}]" "" \
        "| Share | On the grid | Between | Under tool: rows |" "|---|---|---|---|"
    set shares [dict create]
    foreach point {grid between} {
        dict set shares $point [histogram [lmap figure [dict get $items $point] {dict get $figure share}] $bins]
    }
    set tool_counts [histogram [lmap figure $tool_items {dict get $figure share}] $bins]
    set lower 0.0
    for {set bin 0} {$bin <= [llength $bins]} {incr bin} {
        set label [expr {$bin < [llength $bins] ? "$lower to [lindex $bins $bin]" : "past 1.0"}]
        lappend lines "| $label | [lindex [dict get $shares grid] $bin] | [lindex [dict get $shares between] $bin] | [lindex $tool_counts $bin] |"
        if {$bin < [llength $bins]} {
            set lower [lindex $bins $bin]
        }
    }
    lappend lines "" {*}[net_proof $corner $nets]
    return $lines
}

# Net proof

namespace eval ::weft::report {
    # Proof nets and figures of the nets bench, in the order of the tables
    variable proof_nets {sense_long sense_tree bus_enable bus logic_short path}
    variable net_figures {sta_delay prima_delay receiver_delay receiver_slew pi_delay stage_delay reduced_delay path_delay}
}

# Figures that the bench gives a proof net, in the order of the tables
proc ::weft::report::figures_of_net {net} {
    return [weft::bench::net_figures $net]
}

# Figures of every proof net at each corner of a list, from the nets.dict
# files of the nets bench, FOLDER/NET/CORNER/nets.dict. Gives figures
# (corner, then net, then figure, to its items and worst) and commits
# (corner, then net, to the bench's commit).
proc ::weft::report::load_nets {folder corners} {
    variable proof_nets
    if {[llength $corners] == 0} {
        error "no corner to read the nets bench at"
    }
    set result [dict create figures {} commits {}]
    foreach corner $corners {
        foreach net $proof_nets {
            set path [file join $folder $net $corner nets.dict]
            set where "net $net at $corner"
            set held [weft::bench::read_result $path $net $corner {commit figures}]
            set figures [figures_of_net $net]
            foreach figure $figures {
                dict set result figures $corner $net $figure [net_figure [dict get $held figures] $figure "$where: $path"]
            }

            # Refuse figures the net does not have
            foreach figure [dict keys [dict get $held figures]] {
                if {$figure ni $figures} {
                    error "$where: $path holds the figure $figure, which the net does not have"
                }
            }
            dict set result commits $corner $net [dict get $held commit]
        }
    }
    return $result
}

# Items and worst of one figure of a nets.dict, each item checked
proc ::weft::report::net_figure {figures figure where} {
    if {[catch {dict size $figures}] || ![dict exists $figures $figure]} {
        error "$where holds no figure $figure"
    }
    set held [dict get $figures $figure]
    if {[catch {dict size $held}] || ![dict exists $held items] || ![dict exists $held worst]} {
        error "$where: the figure $figure holds no items and worst"
    }
    set items [dict get $held items]
    if {[llength $items] == 0} {
        error "$where: the figure $figure holds no item"
    }
    foreach item $items {
        if {[catch {dict size $item}]} {
            error "$where: an item of $figure is not a dict"
        }
        foreach key {edge pin quantity reference value share} {
            if {![dict exists $item $key]} {
                error "$where: an item of $figure holds no $key"
            }
        }
        if {[dict get $item edge] ni {rise fall} || [dict get $item quantity] ni {delay transition}} {
            error "$where: an item of $figure holds edge [dict get $item edge] and quantity [dict get $item quantity]"
        }
        foreach key {reference value share} {
            if {![finite [dict get $item $key]]} {
                error "$where: an item of $figure holds [list [dict get $item $key]] as its $key, not a number"
            }
        }
    }

    # Sign-off printed the worst item's share, so the report must find the same
    set printed [dict get $held worst]
    if {[catch {dict get $printed share} share] || ![finite $share]} {
        error "$where: the worst of $figure holds no share"
    }
    set found [dict get [worst $items] share]
    if {$share != $found} {
        error "$where: the worst of $figure holds share $share, but its greatest item $found"
    }
    return [dict create items $items worst $printed]
}

# Items of one figure at a corner, each with its net, in the order of the
# nets that have the figure
proc ::weft::report::net_items {nets corner figure} {
    variable proof_nets
    set items {}
    foreach net $proof_nets {
        if {$figure ni [figures_of_net $net]} {
            continue
        }
        foreach item [dict get $nets figures $corner $net $figure items] {
            lappend items [dict replace $item net $net corner $corner figure $figure]
        }
    }
    return $items
}

# Commits that the bench's runs at the corners name, as text
proc ::weft::report::net_commits {nets corners} {
    set commits {}
    foreach corner $corners {
        lappend commits {*}[dict values [dict get $nets commits $corner]]
    }
    set commits [lsort -unique $commits]
    return "[expr {[llength $commits] == 1 ? "commit" : "commits"}] [join [lmap commit $commits {format `%s` $commit}] {, }]"
}

# A share to two decimals, marked where it is past the allowance
proc ::weft::report::share_text {share} {
    set text [format %.2f $share]
    if {$share > 1.0} {
        return "**$text past**"
    }
    return $text
}

# Labels of histogram rows against upper bin edges, with a last row past them
proc ::weft::report::bin_labels {edges} {
    set labels {}
    set lower 0.0
    foreach edge $edges {
        lappend labels "$lower to $edge"
        set lower $edge
    }
    lappend labels "past $lower"
    return $labels
}

# Lines of the net proof section of a corner's page
proc ::weft::report::net_proof {corner nets} {
    variable bins
    variable net_figures
    set lines [list "## Net proof" ""]
    set held [dict keys [dict get $nets figures]]
    if {$corner ni $held} {
        lappend lines "The nets bench runs at [join [lmap name $held {format `%s` $name}] {, }] alone, so this corner holds no net proof."
        return $lines
    }

    lappend lines "Each item of the nets bench compares a delay or transition of a proof net with the reference run, ngspice on the net's full extracted RC, as a share of the allowance of 5 % of the reference or 2 ps, the larger (10 % or 4 ps for prima_delay, 10 % or 2 ps for stage_delay). The stage_delay items run from the driver's input through each load cell to its output. Only `bus` is timed on its reduced model, so the reduced_delay column holds the items of `bus` alone. A figure passes at a share of 1.0 or less, and sign-off takes its worst item. The items come from the `nets.dict` files of `signoff run` on the configuration `weft`, at [net_commits $nets $corner]. Note that `bus_enable` is taken on its enabling edge alone, because the disabling edge leaves every Z floating and is held by the disable replay (`tests/replay.tcl disable`)." ""

    # Worst item and histogram column of each figure
    set columns {}
    foreach figure $net_figures {
        set items [net_items $nets $corner $figure]
        set found [worst $items]
        lappend lines [format "- Worst %s: %s, `%s` %s input, %s %s" $figure [share_text [dict get $found share]] \
            [dict get $found net] [dict get $found edge] [dict get $found pin] [dict get $found quantity]]
        lappend columns [histogram [lmap item $items {dict get $item share}] $bins]
    }
    lappend lines "" "| Share | [join $net_figures { | }] |" "|---|[string repeat ---| [llength $net_figures]]"
    set bin 0
    foreach label [bin_labels $bins] {
        lappend lines "| $label | [join [lmap column $columns {lindex $column $bin}] { | }] |"
        incr bin
    }
    return $lines
}

# Lines of nets.md: the worst share of every net and figure at each corner
# that load_nets read, and every item
proc ::weft::report::nets_page {nets run} {
    variable proof_nets
    set corners [dict keys [dict get $nets figures]]
    set lines [list "# Net proof" "" \
        "Written by `bin/weft report`.[expr {$run eq "" ? "" : " Run: $run."}] The nets bench runs each proof net of the glue block, and the path bench the timed path, under `signoff run` on the configuration `weft`, and the figures below come from their `nets.dict` files at [net_commits $nets $corners]. Each item compares a delay or transition with the reference run, ngspice on the net's full extracted RC (for the path, every cell's transistors with every net's full network), as a share of the allowance. The allowance is a part of the reference or a floor, the larger, and a figure passes at a share of 1.0 or less." "" \
        "| Figure | Compared with the reference run | Allowance |" "|---|---|---|" \
        "| sta_delay | OpenSTA ccs_ceff delay from the driver's input to each load pin | 5 % or 2 ps |" \
        "| prima_delay | OpenSTA prima delay from the driver's input to each load pin | 10 % or 4 ps |" \
        "| receiver_delay | receiver playback delay from the driver's input to each load pin | 5 % or 2 ps |" \
        "| receiver_slew | receiver playback 20 to 80 % transition at each load pin | 5 % or 2 ps |" \
        "| pi_delay | pi model delay and transition at the driver pin | 5 % or 2 ps |" \
        "| stage_delay | OpenSTA ccs_ceff delay from the driver's input to the output of each load cell, against the same two stages | 10 % or 2 ps |" \
        "| reduced_delay | OpenSTA ccs_ceff delay from the driver's input to each load pin of `bus` on its reduced model, on both edges | 5 % or 2 ps |" \
        "| path_delay | OpenSTA ccs_ceff arrival at `bus_out` from the input of `sense_driver` on the path through the enabling edge of `bus_enable`, with `bus_data` low and high | 10 % or 2 ps |" "" \
        "The reduced model of `bus` is a pi at the driver and an Elmore delay to each load pin, loaded by `sta/read_reduced.tcl` with `sta::set_pi_model` and `sta::set_elmore`. No other net is timed on a reduced model, so no other net has reduced_delay." "" \
        "Note that `bus_enable` is taken on its enabling edge alone, because the disabling edge leaves every Z floating and is held by the disable replay (`tests/replay.tcl disable`)." "" \
        "## Worst shares" "" "A share past 1.0 is marked." "" \
        "| Net | Figure | [join [lmap corner $corners {format `%s` $corner}] { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
    foreach net $proof_nets {
        foreach figure [figures_of_net $net] {
            set shares [lmap corner $corners {share_text [dict get [worst [dict get $nets figures $corner $net $figure items]] share]}]
            lappend lines "| `$net` | $figure | [join $shares { | }] |"
        }
    }

    # Every item, by net, corner and figure
    lappend lines "" "## Items" "" \
        "| Net | Corner | Figure | Input edge | Pin | Quantity | Reference (ps) | Value (ps) | Error (%) | Share |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach net $proof_nets {
        foreach corner $corners {
            foreach figure [figures_of_net $net] {
                foreach item [dict get $nets figures $corner $net $figure items] {
                    set reference [dict get $item reference]
                    set value [dict get $item value]
                    set error ""
                    if {$reference != 0} {
                        set error [format %+.2f [expr {100.0 * ($value - $reference) / abs($reference)}]]
                    }
                    lappend lines [format "| `%s` | `%s` | %s | %s | %s | %s | %.2f | %.2f | %s | %s |" $net $corner $figure \
                        [dict get $item edge] [dict get $item pin] [dict get $item quantity] [expr {1e12 * $reference}] \
                        [expr {1e12 * $value}] $error [share_text [dict get $item share]]]
                }
            }
        }
    }
    return $lines
}
