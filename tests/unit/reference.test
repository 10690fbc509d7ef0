# Kit reference report tests

namespace eval ::reference_test {
    variable folder [file join $::root build unit reference]
    variable cases [file join $::root tests cases reference]
    variable header cell,arc,timing_type,table,index,own_ps,kit_ps
    variable key {capin_1 A-Z combinational cell_rise}
}
file delete -force $::reference_test::folder
file mkdir $::reference_test::folder

# Text of a case file
proc ::reference_test::text {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text to a scratch file
proc ::reference_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a reference table of one good row and the rows given
proc ::reference_test::csv {name args} {
    variable header
    return [write $name.csv [join [list $header capin_1,A-Z,combinational,cell_rise,0\ 1,110,100 {*}$args] \n]\n]
}

# Entries with names and differences only
proc ::reference_test::entries {pairs} {
    lmap {name error} $pairs {dict create name $name error $error}
}

# Label, count and bar of each histogram line
proc ::reference_test::bars {lines} {
    lmap line $lines {
        regexp {^(.*\S)\s+(\d+) (#*)$} $line -> label count bar
        list [string trim $label] $count [string length $bar]
    }
}

# A 3x3 table of nine different entries
proc ::reference_test::table {} {
    dict create index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1} \
        values {{0.0123 0.012 0.014} {0.013 0.015 0.018} {0.016 0.0195 0.025}}
}

# Reference table entries

tcltest::test reference-1 {read_entries parses the fields of each row and the error share against the kit's magnitude} -body {
    puts "reference: read_entries of good.csv"
    set entries [weft::reference::read_entries [file join $reference_test::cases good.csv]]
    list [llength $entries] [lindex $entries 1] [lmap entry $entries {format %+.3f [dict get $entry error]}] \
        [lmap entry $entries {list [dict get $entry related] [dict get $entry pin] [dict get $entry type] [dict get $entry table] [dict get $entry i] [dict get $entry j]}]
} -result {3 {cell capin_1 arc A-Z related A pin Z type combinational table cell_rise i 2 j 1 own 90 kit -100 error 190.0} {+10.000 +190.000 -9.000} {{A Z combinational cell_rise 0 1} {A Z combinational cell_rise 2 1} {TE_B Z three_state_enable rise_transition 1 2}}}

tcltest::test reference-2 {read_entries fails on a missing file} -body {
    weft::reference::read_entries [file join $reference_test::folder nowhere.csv]
} -returnCodes error -match glob -result {no reference table */nowhere.csv}

tcltest::test reference-3 {read_entries fails on a wrong header} -body {
    set path [reference_test::write type_header.csv "cell,arc,type,table,index,own_ps,kit_ps\ncapin_1,A-Z,combinational,cell_rise,0 1,110,100\n"]
    weft::reference::read_entries $path
} -returnCodes error -match glob -result {*type_header.csv: the first line is not the header cell,arc,timing_type,table,index,own_ps,kit_ps}

tcltest::test reference-4 {read_entries fails on an empty file} -body {
    weft::reference::read_entries [reference_test::write empty.csv ""]
} -returnCodes error -match glob -result {*empty.csv: the first line is not the header *}

tcltest::test reference-5 {read_entries fails on a row with a missing field, naming its line} -body {
    weft::reference::read_entries [reference_test::csv short capin_1,A-Z,combinational,cell_rise,1\ 1,120]
} -returnCodes error -match glob -result {*short.csv line 3: 6 fields, not 7}

tcltest::test reference-6 {read_entries fails on a garbled number} -body {
    weft::reference::read_entries [reference_test::csv garbled capin_1,A-Z,combinational,cell_rise,1\ 1,12O,100]
} -returnCodes error -match glob -result {*garbled.csv line 3: '12O' is not a number of ps}

tcltest::test reference-7 {read_entries fails on a nan kit entry} -body {
    weft::reference::read_entries [reference_test::csv nan capin_1,A-Z,combinational,cell_rise,1\ 1,120,nan]
} -returnCodes error -match glob -result {*nan.csv line 3: 'nan' is not a number of ps}

tcltest::test reference-8 {read_entries fails on an infinite own entry} -body {
    weft::reference::read_entries [reference_test::csv inf capin_1,A-Z,combinational,cell_rise,1\ 1,-Inf,100]
} -returnCodes error -match glob -result {*inf.csv line 3: '-Inf' is not a number of ps}

tcltest::test reference-9 {read_entries fails on a garbled index} -body {
    weft::reference::read_entries [reference_test::csv index capin_1,A-Z,combinational,cell_rise,1\ one,120,100]
} -returnCodes error -match glob -result {*index.csv line 3: index '1 one' is not two grid positions}

tcltest::test reference-10 {read_entries fails on an arc without a dash} -body {
    weft::reference::read_entries [reference_test::csv dash capin_1,AZ,combinational,cell_rise,1\ 1,120,100]
} -returnCodes error -match glob -result {*dash.csv line 3: arc 'AZ' is not RELATED-PIN}

tcltest::test reference-11 {read_entries fails on an unknown table name} -body {
    weft::reference::read_entries [reference_test::csv table capin_1,A-Z,combinational,cell_delay,1\ 1,120,100]
} -returnCodes error -match glob -result {*table.csv line 3: table 'cell_delay' is not a delay or slew table}

tcltest::test reference-12 {read_entries fails on a kit entry of 0} -body {
    weft::reference::read_entries [reference_test::csv zero capin_1,A-Z,combinational,cell_rise,1\ 1,120,0.0]
} -returnCodes error -match glob -result {*zero.csv line 3: the kit's entry is 0 ps, so its difference has no share}

tcltest::test reference-13 {read_entries fails on a header without a row} -body {
    weft::reference::read_entries [file join $reference_test::cases header_only.csv]
} -returnCodes error -match glob -result {*header_only.csv holds no entry}

# Difference, median, worst and far

tcltest::test reference-14 {difference is a share of the kit's magnitude, whatever the kit's sign} -body {
    lmap {own kit} {110 100 90 100 90 -100 -90 -100} {weft::reference::difference $own $kit}
} -result {10.0 -10.0 190.0 10.0}

tcltest::test reference-15 {median of an odd count is the middle value, sorted by number} -body {
    list [weft::reference::median {5 -1 3}] [weft::reference::median {10 9 2}]
} -result {3 9}

tcltest::test reference-16 {median of an even count is the mean of the two middle values} -body {
    list [weft::reference::median {4 -2 10 1}] [weft::reference::median {7 3}]
} -result {2.5 5.0}

tcltest::test reference-17 {median of no value fails} -body {
    weft::reference::median {}
} -returnCodes error -result {the median of no value}

tcltest::test reference-18 {worst takes the largest size in both orders, and the first of equal sizes} -body {
    lmap pairs {{a 3 b -7} {b -7 a 3} {a 5 b -5} {b -5 a 5} {a -2 b 1 c -2.5}} {
        dict get [weft::reference::worst [reference_test::entries $pairs]] name
    }
} -result {b b a b c}

tcltest::test reference-19 {worst of no entry fails} -body {
    weft::reference::worst {}
} -returnCodes error -result {the worst of no entry}

tcltest::test reference-20 {far keeps entries past 10 % on both sides and leaves those at exactly 10 %} -body {
    set entries {}
    foreach {name own} {up 110 down 90 past_up 110.001 past_down 89.999 same 100} {
        lappend entries [dict create name $name error [weft::reference::difference $own 100]]
    }
    lmap entry [weft::reference::far $entries] {dict get $entry name}
} -result {past_up past_down}

tcltest::test reference-21 {groups gathers entries by cell, arc, timing type and table in their first order} -body {
    set entries [weft::reference::read_entries [reference_test::csv groups capin_1,TE_B-Z,three_state_enable,cell_rise,0\ 0,50,50 capin_1,A-Z,combinational,cell_rise,1\ 1,120,100]]
    set grouped [weft::reference::groups $entries]
    list [dict keys $grouped] [lmap members [dict values $grouped] {lmap entry $members {list [dict get $entry i] [dict get $entry j]}}]
} -result {{{capin_1 A-Z combinational cell_rise} {capin_1 TE_B-Z three_state_enable cell_rise}} {{{0 1} {1 1}} {{0 0}}}}

# Histogram

tcltest::test reference-22 {histogram puts a value on an edge in the upper bin, and each value alone lands in its labelled bin} -body {
    puts "reference: histogram bins of single values"
    lmap value {-5 0 9.999 10.0 -25 25 -20 20} {
        set counts [weft::reference::histogram [list $value]]
        list $value [lsearch $counts 1] [lindex [lindex [reference_test::bars [weft::reference::histogram_lines [list $value]]] [lsearch $counts 1]] 0]
    }
} -result {{-5 3 {-5 % to -2.5 %}} {0 5 {0 % to 2.5 %}} {9.999 7 {5 % to 10 %}} {10.0 8 {10 % to 20 %}} {-25 0 {below to -20 %}} {25 9 {20 % to above}} {-20 1 {-20 % to -10 %}} {20 9 {20 % to above}}}

tcltest::test reference-23 {histogram counts several values and takes other edges} -body {
    list [weft::reference::histogram {-5 9.999 10.0 -25 25 0 -2.5 20 -20 1}] [weft::reference::histogram {1 2 3} {2}]
} -result {{1 1 0 1 1 2 0 1 1 2} {1 2}}

tcltest::test reference-24 {histogram_lines scales the largest bar to the width, rounds a bar up, and prints an empty bar for a zero count} -body {
    weft::reference::histogram_lines {1 1 1 -25} 10
} -result [list { below to -20 %      1 ####} { -20 % to -10 %      0 } { -10 % to -5 %       0 } {  -5 % to -2.5 %     0 } \
    {-2.5 % to 0 %        0 } {   0 % to 2.5 %      3 ##########} { 2.5 % to 5 %        0 } {   5 % to 10 %       0 } \
    {  10 % to 20 %       0 } {  20 % to above      0 }]

tcltest::test reference-25 {histogram_lines gives the largest bar 50 marks by default and half of it to half the count} -body {
    lmap bar [reference_test::bars [weft::reference::histogram_lines {1 1 -25 30 30}]] {lrange $bar 1 2}
} -result {{1 25} {0 0} {0 0} {0 0} {0 0} {2 50} {0 0} {0 0} {0 0} {2 50}}

tcltest::test reference-26 {histogram_lines of no value prints ten empty bars} -body {
    lmap bar [reference_test::bars [weft::reference::histogram_lines {}]] {lrange $bar 1 2}
} -result {{0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0}}

# Nearest grid point

tcltest::test reference-27 {nearest goes by ratio below, above, on and between the points of an axis} -body {
    # 0.04 and 0.4 lie nearer the lower point by difference and the upper one by ratio
    lmap value {0.001 5.0 0.1 0.03 0.04 0.3 0.4} {weft::reference::nearest {0.01 0.1 1.0} $value}
} -result {0 2 1 0 1 1 2}

# Agreement and cause

tcltest::test reference-28 {agrees holds just inside 5 % of a long run and not just past it, above and below} -body {
    lmap value {1.0499 1.0501 0.9501 0.9499} {weft::reference::agrees 1.0 $value}
} -result {1 0 1 0}

tcltest::test reference-29 {agrees holds just inside the 2 ps floor of a short run and not just past it, above and below} -body {
    lmap value {0.0119 0.0121 0.0081 0.0079} {weft::reference::agrees 0.010 $value}
} -result {1 0 1 0}

tcltest::test reference-30 {cause is the grid, the netlist or the measurement, and the grid where both runs agree} -body {
    list [weft::reference::cause 1.0 1.04 1.5] [weft::reference::cause 1.0 1.5 1.04] [weft::reference::cause 1.0 1.5 1.5] \
        [weft::reference::cause 1.0 1.01 1.01]
} -result {grid netlist measurement grid}

tcltest::test reference-31 {cause leaves the grid just past 5 % of the extracted run} -body {
    list [weft::reference::cause 1.0499 1.0 1.5] [weft::reference::cause 1.0501 1.0 1.0501] [weft::reference::cause 1.0501 1.0 1.5]
} -result {grid netlist measurement}

# Value inside a table

tcltest::test reference-32 {inside interpolates a point off the grid in both axes of the last interval as a hand calculation gives} -body {
    set table [dict create index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1} values {{1 2 4} {3 5 8} {6 9 15}}]
    # Weights 2/3 and 1/3 on the slews 0.1 and 1.0, 7/9 and 2/9 on the loads 0.01 and 0.1
    set hand [expr {(2.0 / 3) * (7.0 / 9) * 5 + (2.0 / 3) * (2.0 / 9) * 8 + (1.0 / 3) * (7.0 / 9) * 9 + (1.0 / 3) * (2.0 / 9) * 15}]
    list [format %.6f $hand] [expr {abs([weft::reference::inside $table 0.4 0.03] - $hand) < 1e-12}] \
        [expr {abs([weft::reference::inside $table 0.04 0.004] - 19.0 / 9) < 1e-12}]
} -result {7.222222 1 1}

tcltest::test reference-33 {inside gives the corner entries on the ends of the axes and nothing just outside either axis} -body {
    set table [dict create index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1} values {{1 2 4} {3 5 8} {6 9 15}}]
    lmap {slew load} {0.01 0.001 1.0 0.1 0.0099 0.03 1.01 0.03 0.4 0.00099 0.4 0.101} {
        set value [weft::reference::inside $table $slew $load]
        expr {$value eq "" ? "outside" : $value}
    }
} -result {1.0 15.0 outside outside outside outside}

# Liberty cells

tcltest::test reference-34 {cell_text cuts a cell that follows one whose name begins with its own} -body {
    puts "reference: cut capin_1 from two_cells.lib"
    set cut [weft::reference::cell_text [reference_test::text two_cells.lib] capin_1 two_cells.lib]
    list [expr {[lindex [split $cut \n] 0] eq "cell (capin_1) \{"}] [expr {[lindex [split $cut \n] end] eq "  \}"}] \
        [llength [split $cut \n]] [string first capin_12 $cut] [regexp -all {timing \(\)} $cut] [regexp -all \{ $cut] [regexp -all \} $cut]
} -result {1 1 39 -1 2 9 9}

tcltest::test reference-35 {cell_text cuts a quoted cell that comes first and stops at its own closing brace} -body {
    set cut [weft::reference::cell_text [reference_test::text two_cells.lib] capin_12 two_cells.lib]
    list [expr {[lindex [split $cut \n] 0] eq "cell (\"capin_12\") \{"}] [expr {[lindex [split $cut \n] end] eq "  \}"}] \
        [llength [split $cut \n]] [string first "cell (capin_1)" $cut] [regexp -all {timing \(\)} $cut] [regexp -all \{ $cut] [regexp -all \} $cut]
} -result {1 1 33 -1 2 8 8}

tcltest::test reference-36 {cell_text fails on a missing cell, and on a name that only begins the others} -body {
    set text [reference_test::text two_cells.lib]
    list [catch {weft::reference::cell_text $text capin_3 two_cells.lib} message] $message \
        [catch {weft::reference::cell_text $text capin two_cells.lib} message] $message
} -result {1 {two_cells.lib holds no cell capin_3} 1 {two_cells.lib holds no cell capin}}

tcltest::test reference-37 {cell_text fails on a cell cut off before its closing brace} -body {
    set text [reference_test::text two_cells.lib]
    weft::reference::cell_text [string range $text 0 [string first "      timing ()" $text [string first "cell (capin_1)" $text]]-1] capin_1 cut.lib
} -returnCodes error -result {cut.lib: cell capin_1 has no closing brace}

tcltest::test reference-38 {cell_text fails on a cell whose closing brace is missing before the next cell} -body {
    set text [string map {"  \}\n  cell (capin_1) \{" "  cell (capin_1) \{"} [reference_test::text two_cells.lib]]
    weft::reference::cell_text $text capin_12 unclosed.lib
} -returnCodes error -match glob -result {unclosed.lib*capin_12*}

tcltest::test reference-39 {read_cells gives cell groups whose tables table finds by related pin and timing type} -body {
    puts "reference: read_cells of two_cells.lib"
    set cells [weft::reference::read_cells [file join $reference_test::cases two_cells.lib] {capin_1 capin_12}]
    list [dict keys $cells] [dict get $cells capin_1 args] \
        [weft::reference::table [dict get $cells capin_1] capin_1 TE_B Z three_state_enable cell_rise] \
        [dict get [weft::reference::table [dict get $cells capin_1] capin_1 A Z combinational cell_fall] values]
} -result {{capin_1 capin_12} capin_1 {index_1 {0.02 0.2 2.0} index_2 {0.002 0.02 0.2} values {{0.041 0.042 0.044} {0.043 0.045 0.048} {0.046 0.049 0.055}}} {{0.031 0.032 0.034} {0.033 0.035 0.038} {0.036 0.039 0.045}}}

tcltest::test reference-40 {table fails when no timing group matches, naming the cell and the arc} -body {
    set cells [weft::reference::read_cells [file join $reference_test::cases two_cells.lib] {capin_1}]
    weft::reference::table [dict get $cells capin_1] capin_1 TE_B Z three_state_disable cell_rise
} -returnCodes error -result {capin_1 TE_B->Z three_state_disable: 0 timing groups, not one}

tcltest::test reference-41 {table fails when two timing groups match} -body {
    set cells [weft::reference::read_cells [file join $reference_test::cases two_cells.lib] {capin_12}]
    weft::reference::table [dict get $cells capin_12] capin_12 A Y combinational cell_rise
} -returnCodes error -result {capin_12 A->Y combinational: 2 timing groups, not one}

tcltest::test reference-42 {table fails on a timing group without the table} -body {
    set cells [weft::reference::read_cells [file join $reference_test::cases two_cells.lib] {capin_1}]
    weft::reference::table [dict get $cells capin_1] capin_1 TE_B Z three_state_enable cell_fall
} -returnCodes error -result {capin_1 TE_B->Z three_state_enable: 0 cell_fall tables, not one}

tcltest::test reference-43 {read_cells fails on a missing file and on a missing cell} -body {
    set path [file join $reference_test::cases two_cells.lib]
    list [catch {weft::reference::read_cells [file join $reference_test::folder nowhere.lib] {capin_1}} message] [string match {cannot read the Liberty file */nowhere.lib} $message] \
        [catch {weft::reference::read_cells $path {capin_1 capin_3}} message] [expr {$message eq "$path holds no cell capin_3"}]
} -result {1 1 1 1}

# Schematic subcircuits

tcltest::test reference-44 {subcircuit writes the subcircuit alone that follows one whose name begins with its own} -body {
    puts "reference: cut capin_1 from cells.spice"
    set netlist [file join $reference_test::cases cells.spice]
    set path [weft::reference::subcircuit $netlist capin_1 [file join $reference_test::folder schematic capin_1.spice]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    expr {$text eq "* capin_1, cut from $netlist\n.subckt capin_1 A TE_B Z VPWR VGND VPB VNB\nc_a A VGND 2f\nc_te_b TE_B VGND 1.5f\nr_z Z VGND 1meg\n.ends capin_1\n" ? "alone" : $text}
} -result alone

tcltest::test reference-45 {subcircuit cuts the first subcircuit at its bare .ends and an upper case one at its own} -body {
    set netlist [file join $reference_test::cases cells.spice]
    lmap cell {capin_12 capin_2} {
        set channel [open [weft::reference::subcircuit $netlist $cell [file join $reference_test::folder schematic $cell.spice]]]
        set lines [lrange [split [string trimright [read $channel] \n] \n] 1 end]
        close $channel
        list [lindex $lines 0] [lindex $lines end] [llength $lines]
    }
} -result {{{.subckt capin_12 A B Y VPWR VGND VPB VNB} .ends 5} {{.SUBCKT capin_2 A Y VPWR VGND VPB VNB} {.ENDS capin_2} 3}}

tcltest::test reference-46 {subcircuit fails on a missing .subckt, and on a name that only begins the others} -body {
    set netlist [file join $reference_test::cases cells.spice]
    lmap cell {capin_3 capin} {
        catch {weft::reference::subcircuit $netlist $cell [file join $reference_test::folder schematic $cell.spice]} message
        expr {$message eq "the schematic netlist $netlist holds no .subckt $cell" ? "fails" : $message}
    }
} -result {fails fails}

tcltest::test reference-47 {subcircuit fails on a last subcircuit without .ends} -body {
    set netlist [reference_test::write no_ends.spice [string map {".ENDS capin_2\n" ""} [reference_test::text cells.spice]]]
    weft::reference::subcircuit $netlist capin_2 [file join $reference_test::folder schematic no_ends.spice]
} -returnCodes error -match glob -result {the schematic netlist */no_ends.spice holds no .ends for capin_2}

tcltest::test reference-48 {subcircuit fails on a subcircuit whose .ends is missing before the next .subckt} -body {
    set netlist [reference_test::write no_middle_ends.spice [string map {".ends capin_1\n" ""} [reference_test::text cells.spice]]]
    weft::reference::subcircuit $netlist capin_1 [file join $reference_test::folder schematic no_middle_ends.spice]
} -returnCodes error -match glob -result {the schematic netlist */no_middle_ends.spice holds another .subckt before the .ends of capin_1}

tcltest::test reference-49 {subcircuit fails on a missing netlist} -body {
    weft::reference::subcircuit [file join $reference_test::folder nowhere.spice] capin_1 [file join $reference_test::folder schematic nowhere.spice]
} -returnCodes error -match glob -result {cannot read the schematic netlist */nowhere.spice}

# Written table at an entry

tcltest::test reference-50 {point gives the slew, load and value at the entry's position} -body {
    weft::reference::point [reference_test::table] [dict create i 2 j 1 own 19.5] $reference_test::key
} -result {1.0 0.01 0.0195}

tcltest::test reference-51 {point passes within 0.002 ps and 1e-5 of the entry and fails just past it, above and below} -body {
    # The allowance at 12.3 ps is 0.002123 ps
    lmap own {12.3021 12.3022 12.2979 12.2978} {
        expr {[catch {weft::reference::point [reference_test::table] [dict create i 0 j 0 own $own] $reference_test::key}] ? "fails" : "passes"}
    }
} -result {passes fails passes fails}

tcltest::test reference-52 {point fails on an entry of exchanged positions, naming the table and the position} -body {
    weft::reference::point [reference_test::table] [dict create i 1 j 2 own 19.5] $reference_test::key
} -returnCodes error -match glob -result {capin_1 A-Z combinational cell_rise at 1 2: the written table holds 18* ps, the reference table 19.5 ps}

tcltest::test reference-53 {point fails on a position outside the table in either axis} -body {
    lmap {i j} {3 0 0 3} {
        catch {weft::reference::point [reference_test::table] [dict create i $i j $j own 12.3] $reference_test::key} message
        set message
    }
} -result {{capin_1 A-Z combinational cell_rise: grid position 3 0 lies outside the written table} {capin_1 A-Z combinational cell_rise: grid position 0 3 lies outside the written table}}

# Sign-off report

tcltest::test reference-54 {read_signoff gives the verdict, the reference figure and item, and the arcs items with table values} -body {
    puts "reference: read_signoff of report.json"
    set signoff [weft::reference::read_signoff [file join $reference_test::cases report.json] GtKttTtVt]
    list [dict get $signoff verdict] [dict get $signoff median] [dict get $signoff status] [dict get $signoff text] [llength [dict get $signoff arcs]]
} -result {FAIL 4.25 pass {4.25 % (at most 10), the median of 3 entries; capin_1 is furthest, at 4.25%} 2}

tcltest::test reference-55 {read_signoff converts each arcs item's point to ns and pF and takes the mean of its ngspice values} -body {
    set signoff [weft::reference::read_signoff [file join $reference_test::cases report.json] GtKttTtVt]
    lmap item [dict get $signoff arcs] {
        dict with item {}
        list $cell $related $pin $type $table $point $status $slew $load $own $ngspice
    }
} -result {{capin_1 A Z combinational cell_fall grid pass 0.55 0.07 445.17 445.0} {capin_1 TE_B Z three_state_enable rise_transition between fail 0.4 0.06 1233.35 1295.0}}

tcltest::test reference-56 {read_signoff fails on a missing file} -body {
    weft::reference::read_signoff [file join $reference_test::folder nowhere.json] GtKttTtVt
} -returnCodes error -match glob -result {no sign-off report */nowhere.json}

tcltest::test reference-57 {read_signoff fails on a report cut off half way} -body {
    set text [reference_test::text report.json]
    set path [reference_test::write half.json [string range $text 0 [expr {[string length $text] / 2}]]]
    weft::reference::read_signoff $path GtKttTtVt
} -returnCodes error -match glob -result {*half.json is not readable JSON}

tcltest::test reference-58 {read_signoff fails on a report without a verdict} -body {
    set path [reference_test::write no_verdict.json [string map {{"verdict": "FAIL",} {}} [reference_test::text report.json]]]
    weft::reference::read_signoff $path GtKttTtVt
} -returnCodes error -match glob -result {*no_verdict.json holds no verdict}

tcltest::test reference-59 {read_signoff fails on a report without the reference check} -body {
    set path [reference_test::write no_reference.json [string map {{"reference":} {"spec":}} [reference_test::text report.json]]]
    weft::reference::read_signoff $path GtKttTtVt
} -returnCodes error -match glob -result {*no_reference.json holds no reference check}

tcltest::test reference-60 {read_signoff fails on a report without the corner's figure} -body {
    set path [reference_test::write no_figure.json [string map {_extracted_pct _schematic_pct} [reference_test::text report.json]]]
    weft::reference::read_signoff $path GtKttTtVt
} -returnCodes error -match glob -result {*no_figure.json holds no figure kit_median_error_GtKttTtVt_extracted_pct}

tcltest::test reference-61 {read_signoff fails on a report without the corner's reference item} -body {
    set path [reference_test::write no_item.json [string map {GtKttTtVt/extracted GtKttTtVt/schematic} [reference_test::text report.json]]]
    weft::reference::read_signoff $path GtKttTtVt
} -returnCodes error -match glob -result {*no_item.json holds no reference item GtKttTtVt/extracted}

tcltest::test reference-62 {read_signoff fails on an arcs item whose name does not parse} -body {
    set path [reference_test::write bad_name.json [string map {delay/A-Z/fall delay/A-Z/up} [reference_test::text report.json]]]
    weft::reference::read_signoff $path GtKttTtVt
} -returnCodes error -match glob -result {*bad_name.json: arcs item capin_1/GtKttTtVt/delay/A-Z/up is not CELL/CORNER/delay|slew/ARC/EDGE}

tcltest::test reference-63 {arc_item fails on an arc without a dash} -body {
    weft::reference::arc_item [dict create name capin_1/GtKttTtVt/delay/AZ/fall status pass \
        text "the table gives 445.2 ps at slew 550 ps (a straight ramp), load 70 fF; ngspice 445 ps" table_ps 445.17 ngspice_ps {440.0 450.0}] report.json
} -returnCodes error -result {report.json: arcs item capin_1/GtKttTtVt/delay/AZ/fall is not CELL/CORNER/delay|slew/ARC/EDGE}

tcltest::test reference-64 {arc_item fails on a text without slew and load} -body {
    weft::reference::arc_item [dict create name capin_1/GtKttTtVt/delay/A-Z/fall status pass \
        text "the table gives 445.2 ps; ngspice 445 ps" table_ps 445.17 ngspice_ps {440.0 450.0}] report.json
} -returnCodes error -result {report.json: arcs item capin_1/GtKttTtVt/delay/A-Z/fall gives no slew and load}

tcltest::test reference-65 {arc_item fails on a garbled table value} -body {
    weft::reference::arc_item [dict create name capin_1/GtKttTtVt/delay/A-Z/fall status pass \
        text "the table gives 445.2 ps at slew 550 ps (a straight ramp), load 70 fF; ngspice 445 ps" table_ps 445.1x ngspice_ps {440.0 450.0}] report.json
} -returnCodes error -result {report.json: arcs item capin_1/GtKttTtVt/delay/A-Z/fall holds 445.1x, not a number of ps}

tcltest::test reference-66 {arc_item fails on an item without an ngspice value, naming the item} -body {
    weft::reference::arc_item [dict create name capin_1/GtKttTtVt/delay/A-Z/fall status pass \
        text "the table gives 445.2 ps at slew 550 ps (a straight ramp), load 70 fF; ngspice 445 ps" table_ps 445.17 ngspice_ps {}] report.json
} -returnCodes error -match glob -result {report.json: arcs item capin_1/GtKttTtVt/delay/A-Z/fall *}
