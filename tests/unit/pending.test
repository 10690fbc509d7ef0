# Pending list check tests

namespace eval ::pending_test {
    variable folder [file join $::root build unit pending]
    variable script [file join $::root tests pending.tcl]
    variable clean {
# Open items
weft:routed                   the glue block is not placed and routed yet
plan:cell:weft_nand2_1        the two-input NAND is not drawn yet

weft_models:arcs:weft_inv_1/GtKttTtVt/capacitance  the receiver charge is compared on a grid point only
plan:spec:path_delay          the timed path is not built yet
}
    file delete -force $folder
    file mkdir $folder
}

# Project copy with two configurations, a pending file and left-out lists
proc ::pending_test::project {name pending {left_out {}}} {
    variable folder
    set root [file join $folder $name]
    file delete -force $root
    file mkdir [file join $root signoff]
    foreach configuration {weft weft_models weft.limits weft_models.limits} {
        set channel [open [file join $root signoff $configuration.toml] w]
        puts $channel "# $configuration configuration for the pending list tests"
        close $channel
    }
    if {$pending ne "none"} {
        set channel [open [file join $root signoff pending] w]
        puts -nonewline $channel $pending
        close $channel
    }
    dict for {corner text} $left_out {
        file mkdir [file join $root build liberty $corner]
        set channel [open [file join $root build liberty $corner left_out.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $root
}

# Run the check on a copy and give its exit code and output
proc ::pending_test::run {args} {
    variable script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code != 0} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "pending $args: $output"
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# Exit code and the problem lines of a run
proc ::pending_test::check {name pending {left_out {}}} {
    lassign [run [project $name $pending $left_out]] code output
    return [list $code [lmap line [split $output \n] {
        expr {[string match "pending: *" $line] ? [string range $line 9 end] : [continue]}
    }]]
}

# Clean list

tcltest::test pending-1 {a clean list passes and prints every row} -body {
    puts "  a clean pending list"
    lassign [pending_test::run [pending_test::project clean $pending_test::clean]] code output
    set rows [lmap line [split $pending_test::clean \n] {
        expr {[string trim $line] eq "" || [string match #* $line] ? [continue] : $line}
    }]
    list $code [llength $rows] [lmap row $rows {expr {"  $row" in [split $output \n]}}] \
        [regexp -line {^4 rows$} $output]
} -result {0 4 {1 1 1 1} 1}

tcltest::test pending-2 {the repository's own list is read when no root is given} -body {
    lassign [pending_test::run] code output
    set channel [open [file join $::root signoff pending]]
    set rows [lmap line [split [read $channel] \n] {
        expr {[string trim $line] eq "" || [string match #* $line] ? [continue] : $line}
    }]
    close $channel
    list [lindex [split $output \n] 0] [regexp -line "^[llength $rows] rows$" $output]
} -result {signoff/pending: 1}

tcltest::test pending-3 {two arguments: exit 2} -body {
    lindex [pending_test::run $pending_test::folder $pending_test::folder] 0
} -result 2

# Reasons and rows

tcltest::test pending-4 {a reason of two words fails} -body {
    puts "  reasons and rows"
    pending_test::check two_words "plan:cell:weft_nor2_1 not drawn\n"
} -result {1 {{plan:cell:weft_nor2_1: the reason needs three words or more}}}

tcltest::test pending-5 {a reason of three words passes} -body {
    lindex [pending_test::check three_words "plan:cell:weft_nor2_1 not drawn yet\n"] 0
} -result 0

tcltest::test pending-6 {a row with no reason fails} -body {
    pending_test::check no_reason "plan:cell:weft_nor2_1\n"
} -result {1 {{plan:cell:weft_nor2_1: the reason needs three words or more}}}

tcltest::test pending-7 {a row without NAME:CHECK fails} -body {
    pending_test::check garbled_row "weft_nor2_1 is not drawn yet\n"
} -result {1 {{weft_nor2_1 is not drawn yet: a row starts with NAME:CHECK or NAME:CHECK:ITEM}}}

# Accuracy figures

foreach {number row} {
    8 weft_models:arcs:weft_inv_1/GtKttTtVt/delay
    9 weft_models:reference
    10 weft:spec:sense_long_sta_delay
    11 weft:spec:path_delay
    12 weft:spec:bus_enable_receiver_slew
    13 weft:spec:sense_long_stage_delay
    14 weft:spec:bus_reduced_delay
    15 weft:arcs:weft_inv_4/GtKssThVl/slew
} {
    tcltest::test pending-$number "an accuracy figure under a configuration fails: $row" -body [list \
        pending_test::check accuracy_$number "$row  the figure is not met yet\n" \
    ] -result [list 1 [list "$row: an accuracy figure can't stand on the pending list, unless the sign-off command is at fault (tool:) and a stand-in check of the flow is named"]]
}

tcltest::test pending-16 {a capacitance row under a configuration passes} -body {
    puts "  rows that name no accuracy figure"
    pending_test::check capacitance "weft_models:arcs:weft_inv_1/GtKttTtVt/capacitance  the charge is not compared yet\n"
} -result {0 {}}

tcltest::test pending-17 {a plan row that names a figure passes} -body {
    pending_test::check plan "plan:spec:sense_long_sta_delay  the nets bench is not built yet\n"
} -result {0 {}}

# Cells left out of a written library

tcltest::test pending-18 {a left-out cell without its row fails} -body {
    puts "  cells left out of a library"
    pending_test::check left_out_alone $pending_test::clean \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %)\n"}
} -result {1 {{weft_inv_1 is left out of the library at GtKssThVl (A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %)) but has no pending row NAME:liberty:weft_inv_1/GtKssThVl/present}}}

tcltest::test pending-19 {a left-out cell with its row passes} -body {
    lassign [pending_test::run [pending_test::project left_out_listed \
        "$pending_test::clean\nweft_models:liberty:weft_inv_1/GtKssThVl/present  fall centre misses by 2.5 ps (6.1 %)\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %)\n" GtKttTtVt ""}]] \
        code output
    list $code [regexp -line {^left out weft_inv_1 at GtKssThVl, on the list: } $output]
} -result {0 1}

tcltest::test pending-20 {a row for another corner does not cover a left-out cell} -body {
    lindex [pending_test::check left_out_other_corner \
        "weft_models:liberty:weft_inv_1/GtKttTtVt/present  fall centre misses by 2.5 ps\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses\n"}] 0
} -result 1

tcltest::test pending-21 {a plan row does not cover a left-out cell, since sign-off reads none} -body {
    lindex [pending_test::check left_out_plan \
        "plan:liberty:weft_inv_1/GtKssThVl/present  fall centre misses by 2.5 ps\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses\n"}] 0
} -result 1

tcltest::test pending-22 {a garbled left-out line fails} -body {
    pending_test::check left_out_garbled $pending_test::clean {GtKssThVl "weft_inv_1 GtKssThVl fall misses\n"}
} -result [list 1 [list "[file join $pending_test::folder left_out_garbled build liberty GtKssThVl left_out.txt]: cannot read 'weft_inv_1 GtKssThVl fall misses'"]]

tcltest::test pending-23 {a left-out line of another corner than its folder fails} -body {
    lindex [pending_test::check left_out_folder \
        "weft_models:liberty:weft_inv_1/GtKttTtVt/present  fall centre misses by 2.5 ps\n" \
        {GtKssThVl "weft_inv_1/GtKttTtVt: A->Y when '' fall: a centre misses\n"}] 0
} -result 1

tcltest::test pending-24 {a left-out line with no problem fails} -body {
    lindex [pending_test::check left_out_empty \
        "weft_models:liberty:weft_inv_1/GtKssThVl/present  fall centre misses by 2.5 ps\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: \n"}] 0
} -result 1

tcltest::test pending-25 {a wildcard row does not cover a left-out cell} -body {
    lindex [pending_test::check left_out_wildcard \
        "weft_models:liberty:*  every cell may be left out\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses\n"}] 0
} -result 1

tcltest::test pending-25b {a row under a wildcard name that covers a configuration covers a left-out cell} -body {
    lindex [pending_test::check left_out_name_wildcard \
        "weft_m*:liberty:weft_inv_1/GtKssThVl/present  fall centre misses by 2.5 ps\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses\n"}] 0
} -result 0

tcltest::test pending-25c {a row under a wildcard name that covers no configuration does not cover a left-out cell} -body {
    lindex [pending_test::check left_out_name_other \
        "kit*:liberty:weft_inv_1/GtKssThVl/present  fall centre misses by 2.5 ps\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses\n"}] 0
} -result 1

tcltest::test pending-25d {the arcs run of a cell stands beside its left-out row under a name that covers the run row's} -body {
    pending_test::check left_out_run \
        "weft*:liberty:weft_inv_1/GtKssThVl/present  fall centre misses by 2.5 ps\nweft_m*:arcs:weft_inv_1/GtKssThVl/run  the cell is left out, so the check has nothing to run\n" \
        {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses\n"}
} -result {0 {}}

tcltest::test pending-25e {the arcs run of a cell without its left-out row, or beside one of another corner, is an accuracy row} -body {
    list [lindex [pending_test::check run_alone \
            "weft_models:arcs:weft_inv_1/GtKssThVl/run  the cell is left out, so the check has nothing to run\n"] 0] \
        [lindex [pending_test::check run_other_corner \
            "weft_models:liberty:weft_inv_1/GtKttTtVt/present  fall centre misses by 2.5 ps\nweft_models:arcs:weft_inv_1/GtKssThVl/run  the cell is left out, so the check has nothing to run\n" \
            {GtKttTtVt "weft_inv_1/GtKttTtVt: A->Y when '' fall: a centre misses\n"}] 0] \
        [lindex [pending_test::check run_other_name \
            "weft:liberty:weft_inv_1/GtKssThVl/present  fall centre misses by 2.5 ps\nweft_models:arcs:weft_inv_1/GtKssThVl/run  the cell is left out, so the check has nothing to run\n" \
            {GtKssThVl "weft_inv_1/GtKssThVl: A->Y when '' fall: a centre misses\n"}] 0]
} -result {1 1 1}

# Missing inputs

tcltest::test pending-26 {a missing pending file fails} -body {
    puts "  missing inputs"
    lassign [pending_test::run [pending_test::project no_file none]] code output
    list $code $output
} -result [list 1 "pending: no [file join $pending_test::folder no_file signoff pending]"]

tcltest::test pending-27 {a signoff folder without a configuration fails} -body {
    set copy [pending_test::project no_configuration $pending_test::clean]
    foreach path [glob [file join $copy signoff *.toml]] {
        file delete $path
    }
    pending_test::run $copy
} -result [list 1 "pending: no sign-off configuration in [file join $pending_test::folder no_configuration signoff]"]

# Names with a wildcard or a variant

tcltest::test pending-28 {an accuracy row under a wildcard name that covers a configuration fails} -body {
    puts "  wildcard and variant names"
    pending_test::check wildcard_name "weft*:spec:path_delay  the timed path is not met yet\n"
} -result {1 {{weft*:spec:path_delay: an accuracy figure can't stand on the pending list, unless the sign-off command is at fault (tool:) and a stand-in check of the flow is named}}}

tcltest::test pending-29 {an accuracy row under a configuration's variant fails} -body {
    pending_test::check variant_name "weft_models-dense:arcs:weft_inv_1/GtKttTtVt/delay  the figure is not met yet\n"
} -result {1 {{weft_models-dense:arcs:weft_inv_1/GtKttTtVt/delay: an accuracy figure can't stand on the pending list, unless the sign-off command is at fault (tool:) and a stand-in check of the flow is named}}}

tcltest::test pending-30 {a wildcard name that covers no configuration passes} -body {
    pending_test::check other_wildcard "kit*:routed  no block is placed for the kit cells\n"
} -result {0 {}}

tcltest::test pending-31 {a written library without its left_out.txt fails} -body {
    puts "  a library without its list of left-out cells"
    set copy [pending_test::project no_left_out $pending_test::clean {GtKttTtVt ""}]
    set library [file join $copy build liberty GtKssThVl weft__GtKssThVl.lib]
    file mkdir [file dirname $library]
    close [open $library w]
    lassign [pending_test::run $copy] code output
    list $code [lmap line [split $output \n] {expr {[string match "pending: *" $line] ? [string range $line 9 end] : [continue]}}]
} -result [list 1 [list "[file join $pending_test::folder no_left_out build liberty GtKssThVl weft__GtKssThVl.lib] has no left_out.txt beside it"]]

# Rows of the sign-off command's own faults, with a stand-in check
proc ::pending_test::stand_in {name reason {flow "step z tclsh tests/z_replay.tcl build/liberty/*/*.lib\n"} {script 1}} {
    set root [pending_test::project $name "weft:arcs:weft_ebufn_1/*  $reason\n"]
    file mkdir [file join $root tests]
    set channel [open [file join $root tests flow.sh] w]
    puts -nonewline $channel $flow
    close $channel
    if {$script} {
        set channel [open [file join $root tests z_replay.tcl] w]
        puts $channel "# stand-in for the pending list tests"
        close $channel
    }
    lassign [pending_test::run $root] code output
    return [list $code [lmap line [split $output \n] {
        expr {[string match "pending: *" $line] ? [string range $line 9 end] : [continue]}
    }]]
}

tcltest::test pending-40 {a tool row on an accuracy item passes when its stand-in is a step of the flow} -body {
    pending_test::stand_in tool_ok "tool: the check loads the wrong capacitance; stand-in: tests/z_replay.tcl"
} -result {0 {}}

tcltest::test pending-41 {a tool row on an accuracy item without a stand-in fails} -body {
    lindex [pending_test::stand_in tool_bare "tool: the check loads the wrong capacitance"] 0
} -result 1

tcltest::test pending-42 {a stand-in that is no step of the flow fails} -body {
    pending_test::stand_in tool_unused "tool: the check loads the wrong capacitance; stand-in: tests/z_replay.tcl" "step unit make unit\n"
} -result {1 {{weft:arcs:weft_ebufn_1/*: tests/z_replay.tcl is not a step of tests/flow.sh}}}

tcltest::test pending-43 {a stand-in that is not in the project fails} -body {
    pending_test::stand_in tool_missing "tool: the check loads the wrong capacitance; stand-in: tests/z_replay.tcl" \
        "step z tclsh tests/z_replay.tcl\n" 0
} -result {1 {{weft:arcs:weft_ebufn_1/*: tests/z_replay.tcl is not in the project}}}

tcltest::test pending-44 {a stand-in on a row that does not blame the tool fails} -body {
    lindex [pending_test::stand_in tool_not "the table is off; stand-in: tests/z_replay.tcl"] 0
} -result 1
