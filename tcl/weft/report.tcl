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
    set counts [lrepeat [expr {[llength $bins] + 1}] 0]
    set tool_counts $counts
    foreach figure $figures {
        set index [llength $bins]
        foreach edge $bins {
            if {[dict get $figure share] <= $edge} {
                set index [lsearch -exact $bins $edge]
                break
            }
        }
        lset counts $index [expr {[lindex $counts $index] + 1}]
        if {[dict get $figure tool]} {
            lset tool_counts $index [expr {[lindex $tool_counts $index] + 1}]
        }
    }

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
