# ABC reader check tests

namespace eval ::abc_test {
    variable cases [file join $::root tests cases liberty]
    variable folder [file join $::root build unit abc]
    file delete -force $folder
    file mkdir $folder
}

tcltest::test abc-1 {a library whose tables have their own templates is read whole} -body {
    puts "  ABC reads tests/cases/liberty/shapes.lib"
    weft::liberty::abc_check [file join $abc_test::cases shapes.lib]
} -result {2 0}

tcltest::test abc-2 {a table longer than its template stops ABC and fails} -body {
    puts "  ABC reads a 3x2 table under a 2x2 template"
    weft::liberty::abc_check [file join $abc_test::cases one_template.lib]
} -returnCodes error -match glob -result {ABC fails to read *one_template.lib*}

tcltest::test abc-3 {a missing file fails} -body {
    weft::liberty::abc_check [file join $abc_test::folder none.lib]
} -returnCodes error -match glob -result {no Liberty file *none.lib}

tcltest::test abc-4 {a garbled file fails} -body {
    set path [file join $abc_test::folder garbled.lib]
    set channel [open $path w]
    puts $channel "library (garbled) \{\n  cell (inv) \{\n    pin (A) \{ direction : input"
    close $channel
    weft::liberty::abc_check $path
} -returnCodes error -match glob -result {*group pin (A) is not closed}

tcltest::test abc-5 {a cell that ABC skips fails} -body {
    puts "  ABC reads a library with a cell that has no function"
    set channel [open [file join $abc_test::cases shapes.lib]]
    set text [read $channel]
    close $channel
    set path [file join $abc_test::folder skipped.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list {function : "!(A&B)";} {}] $text]
    close $channel
    weft::liberty::abc_check $path
} -returnCodes error -match glob -result {ABC reads 1 cells of * and skips 1 (), but the file holds 2, of which 0 are three-state ()}

tcltest::test abc-6 {a missing yosys-abc fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    auto_reset
    try {
        weft::liberty::abc_check [file join $abc_test::cases shapes.lib]
    } finally {
        set ::env(PATH) $saved
        auto_reset
    }
} -returnCodes error -result {yosys-abc is not on PATH}

tcltest::test abc-7 {the CI script fails with no file and on a refused one} -body {
    set script [file join $::root tests abc_read.tcl]
    list [catch {exec tclsh $script} none] \
        [catch {exec tclsh $script [file join $abc_test::cases shapes.lib]}] \
        [catch {exec tclsh $script [file join $abc_test::cases shapes.lib] [file join $abc_test::cases one_template.lib]}]
} -result {1 0 1}

tcltest::test abc-8 {a three-state cell that ABC skips passes, and is counted} -body {
    puts "  ABC reads a library with a three-state cell"
    set channel [open [file join $abc_test::cases shapes.lib]]
    set text [read $channel]
    close $channel
    set path [file join $abc_test::folder three_state.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list {function : "!(A&B)";} {function : "!(A&B)"; three_state : "A";}] $text]
    close $channel
    weft::liberty::abc_check $path
} -result {1 1}
