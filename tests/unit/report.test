# Corner report tests

namespace eval ::report_test {
    variable folder [file join $::root build unit report]
}
file delete -force $::report_test::folder
file mkdir $::report_test::folder

# Write a text to a scratch file
proc ::report_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# An arcs item of report.json as a dictionary, as json2dict gives it
proc ::report_test::item {name table ngspice {slew 150} {load 15}} {
    return [dict create name $name status pass \
        text "the table gives $table ps at slew $slew ps (a straight ramp), load $load fF; ngspice [lindex $ngspice 0] ps" \
        gate true table_ps $table ngspice_ps $ngspice]
}

# One arcs item as JSON text
proc ::report_test::json_item {name table ngspice {slew 150} {load 15}} {
    return [format {{"name": "%s", "status": "pass", "text": "the table gives %s ps at slew %s ps (a straight ramp), load %s fF; ngspice %s ps", "gate": true, "table_ps": %s, "ngspice_ps": [%s]}} \
        $name $table $slew $load [lindex $ngspice 0] $table [join $ngspice ", "]]
}

# A report.json of a configuration with the given items
proc ::report_test::report {file name verdict items} {
    set text [format {{"version": 1, "name": "%s", "verdict": "%s", "checks": {"arcs": {"status": "pass", "items": [%s]}}}} \
        $name $verdict [join $items ",\n"]]
    return [write $file $text]
}

# A Liberty folder with a header line and a left-out list for each corner
proc ::report_test::liberty {folder corners {left {}}} {
    foreach corner $corners {
        write [file join $folder $corner weft__$corner.lib] \
            "/* NLDM view written by bin/weft from the measurement cache tt_Tt_Vt, run at corner $corner (section Ktt), commit 0123456789ab. */\nlibrary (weft) {\n}\n"
        set lines {}
        foreach {cell at} $left {
            if {$at eq $corner} {
                lappend lines "$cell/$corner: A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %) at slew 1.375 ns, load 0.425 pF, with 24 and 9 points"
            }
        }
        write [file join $folder $corner left_out.txt] [join [concat $lines {{}}] \n]
    }
    return [file join $::report_test::folder $folder]
}

# A pending list with a tool: row on the buffer's arcs
proc ::report_test::pending {} {
    return [write pending "# Open items\nweft_all:arcs:weft_ebufn_1/*  tool: the check loads Z with the whole index; stand-in: tests/replay.tcl output\nplan:later:crosstalk  not built yet\n"]
}

# 210.5 ps against 200 ps: 10.5 ps over 5 % of 200 ps, 10 ps, is 1.05.
# 11 ps against 10 ps: 1 ps over the 2 ps floor is 0.5.
tcltest::test report-1 {a figure's share is its error over 5 % of ngspice or 2 ps, the larger} -body {
    set large [weft::report::figure [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 210.5 200] test]
    set small [weft::report::figure [report_test::item weft_inv_1/GtKttTtVt/slew/A-Y/fall/between 11 10] test]
    list [format %.4f [dict get $large share]] [dict get $large point] [dict get $large quantity] \
        [format %.4f [dict get $small share]] [dict get $small point] [dict get $small quantity] [dict get $small edge]
} -result {1.0500 grid delay 0.5000 between slew fall}

tcltest::test report-1b {an item of the cells kind gives both values in its text alone, ngspice as a range too, and one that gives neither fails} -body {
    set item [dict create name weft_inv_1/GtKttTlVl/slew/A-Z/fall status fail \
        text "the table gives 143.4 ps at slew 1750 ps (a straight ramp), load 15 fF; ngspice 152.4 ps (-5.9%, allowed 7.62 ps) from A=1 TE_B=0"]
    set found [weft::report::figure $item test.json]
    catch {weft::report::figure [dict create name weft_inv_1/GtKttTlVl/slew/A-Z/fall status pass text "at slew 1750 ps (a straight ramp), load 15 fF"] test.json} message
    # 253.1 ps against 263.3 to 278.8 ps: 25.7 over 13.94 ps is 1.8436
    set range [weft::report::figure [dict create name weft_ebufn_1/GtKttTlVh/delay/TE_B-Z~neg/rise status fail \
        text "the table gives 253.1 ps at slew 5 ps (a straight ramp), load 15 fF, Z starting at 0 V; ngspice 263.3 to 278.8 ps"] test.json]
    list [dict get $found table] [dict get $found ngspice] [format %.4f [dict get $found share]] $message \
        [dict get $range ngspice] [format %.4f [dict get $range share]]
} -result {143.4 152.4 1.1811 {test.json: arcs item weft_inv_1/GtKttTlVl/slew/A-Z/fall gives no table and ngspice values} 278.8 1.8436}

tcltest::test report-1c {an arc with its side state after @ is read with the state in its name} -body {
    set found [weft::report::figure [report_test::item weft_nand2_1/GtKttTlVl/delay/A-Y@!B/fall/between 101 100] test]
    list [dict get $found arc] [dict get $found edge] [dict get $found point]
} -result {A-Y@!B fall between}

tcltest::test report-2 {a table below ngspice gives the same share as one above it} -body {
    format %.4f [dict get [weft::report::figure [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 189.5 200] test] share]
} -result 1.0500

# 200 ps against 190 and 210 ps: 10 ps over 9.5 ps (1.053) and over 10.5 ps (0.952)
tcltest::test report-3 {of several ngspice values the one furthest in share counts, in both orders} -body {
    set one [weft::report::figure [report_test::item weft_nand2_1/GtKttTtVt/delay/A-Y/rise 200 {190 210}] test]
    set two [weft::report::figure [report_test::item weft_nand2_1/GtKttTtVt/delay/A-Y/rise 200 {210 190}] test]
    list [format %.4f [dict get $one share]] [dict get $one ngspice] [format %.4f [dict get $two share]] [dict get $two ngspice]
} -result {1.0526 190 1.0526 190}

tcltest::test report-4 {the worst of unequal figures is found in both orders, the first of equal ones} -body {
    set a [dict create name a share 0.3]
    set b [dict create name b share 0.7]
    set c [dict create name c share 0.7]
    list [dict get [weft::report::worst [list $a $b]] name] [dict get [weft::report::worst [list $b $a]] name] \
        [dict get [weft::report::worst [list $b $c]] name] [weft::report::worst {}]
} -result {b b b {}}

# 210.02 ps against 200 ps is 1.002 of the allowance, 209.98 ps 0.998
tcltest::test report-5 {an item just past the allowance is marked and one just inside is not} -body {
    list [weft::report::describe [weft::report::figure [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 210.02 200] test]] \
        [weft::report::describe [weft::report::figure [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 209.98 200] test]]
} -result {{**1.00 past**: +10.02 ps (+5.01 %), weft_inv_1 A-Y rise at 150 ps, 15 fF} {1.00: +9.98 ps (+4.99 %), weft_inv_1 A-Y rise at 150 ps, 15 fF}}

tcltest::test report-6 {items of other kinds, a left-out cell's run among them, are passed by, and an item that can't be read fails with its name} -body {
    set leakage [weft::report::figure [dict create name weft_inv_1/GtKttTtVt/leakage/mean status pass text "the cell's figure is 1.5 pW"] test]
    set run [weft::report::figure [dict create name weft_inv_2/GtKffTlVh/run status error text "weft_inv_2 is not in the lib of corner GtKffTlVh"] test]
    set results [list $leakage$run]
    foreach item [list \
            [report_test::item weft_inv_1/GtKttTtVt/delay/AY/rise 10 10] \
            [report_test::item weft_inv_1/GtKttTtVt/wobble/A-Y/rise 10 10] \
            [dict replace [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 10 10] text "the table gives 10 ps"] \
            [dict replace [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 10 10] table_ps "n/a"] \
            [dict replace [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 10 10] ngspice_ps {}] \
            [dict replace [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 10 10] ngspice_ps {10 x}] \
            [dict remove [report_test::item weft_inv_1/GtKttTtVt/delay/A-Y/rise 10 10] status]] {
        catch {weft::report::figure $item test.json} message
        lappend results $message
    }
    join $results \n
} -result {
test.json: cannot read the arcs item weft_inv_1/GtKttTtVt/delay/AY/rise
test.json: cannot read the arcs item weft_inv_1/GtKttTtVt/wobble/A-Y/rise
test.json: arcs item weft_inv_1/GtKttTtVt/delay/A-Y/rise gives no slew and load
test.json: arcs item weft_inv_1/GtKttTtVt/delay/A-Y/rise holds no table_ps number
test.json: arcs item weft_inv_1/GtKttTtVt/delay/A-Y/rise holds no ngspice_ps
test.json: arcs item weft_inv_1/GtKttTtVt/delay/A-Y/rise holds x in ngspice_ps, not a number of ps
test.json: an arcs item holds no status}

# Two corners, worked by hand. GtKttTtVt in weft_all: delay 101 against
# 100 ps is 1 ps over 5 ps, 0.20; slews 210.5 against 200 ps, 1.05, and
# 20.5 against 20 ps, 0.5 over the 2 ps floor, 0.25; the buffer's 62.51
# against 51.57 ps, 10.94 over 2.58 ps, 4.24, under the tool: row.
# GtKssThVl: delay 300 against 290 ps, 10 over 14.5 ps, 0.69. In
# weft_models_all, between points: 106 against 100 ps, 1.20; 100.5
# against 100 ps, 0.10; slew 400 against 404 ps, 4 over 20.2 ps, 0.198.
proc ::report_test::two_corners {{corners {GtKttTtVt GtKssThVl}}} {
    set cells [report cells.json weft_all FAIL [list \
        [json_item weft_inv_1/GtKttTtVt/delay/A-Y/rise 101 100] \
        [json_item weft_inv_1/GtKttTtVt/slew/A-Y/fall 210.5 200 400 60] \
        [json_item weft_inv_2/GtKttTtVt/slew/A-Y/rise 20.5 20] \
        [json_item weft_ebufn_1/GtKttTtVt/slew/A-Z/fall 62.51 51.57] \
        [json_item weft_inv_1/GtKssThVl/delay/A-Y/rise 300 290] \
        {{"name": "weft_inv_1/GtKssThVl/leakage/mean", "status": "pass", "text": "the cell's figure is 1.5 pW"}}]]
    set models [report models.json weft_models_all PASS [list \
        [json_item weft_inv_1/GtKttTtVt/delay/A-Y/rise/between 106 100 105 30] \
        [json_item weft_nor2_1/GtKttTtVt/delay/B-Y/fall/between 100.5 100] \
        [json_item weft_inv_1/GtKssThVl/slew/A-Y/rise/between 400 404]]]
    return [list $cells $models]
}

tcltest::test report-7 {a corner row gives the worst of each column, the cells left out, the buffer's items apart and the commit} -body {
    lassign [report_test::two_corners] cells models
    set folder [report_test::liberty liberty7 {GtKttTtVt GtKssThVl} {weft_nor2_1 GtKssThVl}]
    set lines [weft::report::corners $cells $models {GtKttTtVt GtKssThVl} $folder [report_test::pending]]
    join [lsearch -all -inline -regexp $lines {^[-|]}] \n
} -result {- Worst on the grid, over every corner: `GtKttTtVt`, **1.05 past**: +10.50 ps (+5.25 %), weft_inv_1 A-Y fall at 400 ps, 60 fF
- Worst between grid points, over every corner: `GtKttTtVt`, **1.20 past**: +6.00 ps (+6.00 %), weft_inv_1 A-Y rise at 105 ps, 30 fF
| Corner | Delay on the grid | Slew on the grid | Delay between | Slew between | Left out | Under tool: rows | Commit |
|---|---|---|---|---|---|---|---|
| `GtKttTtVt` | 0.20: +1.00 ps (+1.00 %), weft_inv_1 A-Y rise at 150 ps, 15 fF | **1.05 past**: +10.50 ps (+5.25 %), weft_inv_1 A-Y fall at 400 ps, 60 fF | **1.20 past**: +6.00 ps (+6.00 %), weft_inv_1 A-Y rise at 105 ps, 30 fF | none | none | 1, worst 4.24 | `0123456789ab` |
| `GtKssThVl` | 0.69: +10.00 ps (+3.45 %), weft_inv_1 A-Y rise at 150 ps, 15 fF | none | none | 0.20: -4.00 ps (-0.99 %), weft_inv_1 A-Y rise at 150 ps, 15 fF | weft_nor2_1 | none | `0123456789ab` |
| Share | Items | Of which under tool: rows |
|---|---|---|
| 0.0 to 0.1 | 1 | 0 |
| 0.1 to 0.2 | 2 | 0 |
| 0.2 to 0.3 | 1 | 0 |
| 0.3 to 0.4 | 0 | 0 |
| 0.4 to 0.5 | 0 | 0 |
| 0.5 to 0.6 | 0 | 0 |
| 0.6 to 0.7 | 1 | 0 |
| 0.7 to 0.8 | 0 | 0 |
| 0.8 to 0.9 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 |
| past 1.0 | 3 | 1 |}

tcltest::test report-8 {the report names both configurations, their verdicts and how many corners hold every cell} -body {
    lassign [report_test::two_corners] cells models
    set folder [report_test::liberty liberty8 {GtKttTtVt GtKssThVl} {weft_nor2_1 GtKssThVl}]
    set lines [weft::report::corners $cells $models {GtKttTtVt GtKssThVl} $folder [report_test::pending] "a test run"]
    list [string match {*`weft_all` (verdict FAIL) and `weft_models_all` (verdict PASS)*Run: a test run.*} [lindex $lines 2]] [lindex $lines 4]
} -result {1 {2 corners, of which 1 hold every cell. 8 delay and slew items.}}

tcltest::test report-9 {a corner with no item in a report fails with the corner and the report named} -body {
    lassign [report_test::two_corners] cells models
    set folder [report_test::liberty liberty9 {GtKttTtVt GtKssThVl GtKffTlVh}]
    weft::report::corners $cells $models {GtKttTtVt GtKssThVl GtKffTlVh} $folder [report_test::pending]
} -returnCodes error -match glob -result {corner GtKffTlVh: */cells.json holds no delay or slew item of it}

tcltest::test report-10 {an item at a corner that the list does not hold fails} -body {
    lassign [report_test::two_corners] cells models
    set folder [report_test::liberty liberty10 {GtKttTtVt}]
    weft::report::corners $cells $models {GtKttTtVt} $folder [report_test::pending]
} -returnCodes error -match glob -result {*/cells.json: arcs item weft_inv_1/GtKssThVl/delay/A-Y/rise is at a corner that the list does not hold}

tcltest::test report-11 {a missing, a garbled and an arcs-less report.json each fail with the file named} -body {
    set folder [report_test::liberty liberty11 {GtKttTtVt}]
    lassign [report_test::two_corners] cells models
    set garbled [report_test::write garbled.json "\{\"name\": \"weft_all\", \"verdict\": \"PASS\", \"checks\": \{\"arcs\": \}"]
    set arcless [report_test::write arcless.json {{"name": "weft_all", "verdict": "PASS", "checks": {"liberty": {"status": "pass", "items": []}}}}]
    set noverdict [report_test::write noverdict.json {{"name": "weft_all", "checks": {"arcs": {"status": "pass", "items": []}}}}]
    set results {}
    foreach path [list [file join $report_test::folder absent.json] $garbled $arcless $noverdict] {
        catch {weft::report::corners $path $models {GtKttTtVt} $folder [report_test::pending]} message
        lappend results [file tail $message]
    }
    set results
} -result {absent.json {garbled.json is not readable JSON} {arcless.json holds no arcs check} {noverdict.json holds no verdict}}

tcltest::test report-12 {a missing or garbled left-out list and a Liberty with no commit fail with the corner named} -body {
    lassign [report_test::two_corners] cells models
    set results {}
    set folder [report_test::liberty liberty12a {GtKttTtVt GtKssThVl}]
    file delete [file join $folder GtKssThVl left_out.txt]
    catch {weft::report::corners $cells $models {GtKttTtVt GtKssThVl} $folder [report_test::pending]} message
    lappend results [string match {corner GtKssThVl: no */left_out.txt} $message]
    set folder [report_test::liberty liberty12b {GtKttTtVt GtKssThVl}]
    report_test::write liberty12b/GtKssThVl/left_out.txt "weft_inv_1 is out\n"
    catch {weft::report::corners $cells $models {GtKttTtVt GtKssThVl} $folder [report_test::pending]} message
    lappend results [string match {corner GtKssThVl: cannot read 'weft_inv_1 is out' in *} $message]
    set folder [report_test::liberty liberty12c {GtKttTtVt GtKssThVl}]
    report_test::write liberty12c/GtKttTtVt/weft__GtKttTtVt.lib "library (weft) {\n}\n"
    catch {weft::report::corners $cells $models {GtKttTtVt GtKssThVl} $folder [report_test::pending]} message
    lappend results [string match {corner GtKttTtVt: the first line of * names no commit} $message]
} -result {1 1 1}

namespace delete ::report_test
