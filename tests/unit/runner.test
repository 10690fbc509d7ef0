# Runner tests

set runner_scratch [file join $::root build unit runner]
file delete -force $runner_scratch
file mkdir $runner_scratch

# Write a test folder with the given files
proc runner_folder {name files} {
    set folder [file join $::runner_scratch $name]
    file mkdir $folder
    foreach {file text} $files {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Run the runner on a folder: exit status and output
proc runner_run {folder args} {
    set status 0
    if {[catch {exec tclsh [file join $::root tests unit all.tcl] -dir $folder {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "runner did not run: $output"
        }
        set status [lindex $code 2]
    }
    puts "runner on [file tail $folder] $args: exit $status"
    return [list $status $output]
}

# Status and whether the output holds every pattern
proc runner_check {folder patterns args} {
    lassign [runner_run $folder {*}$args] status output
    set result [list $status]
    foreach pattern $patterns {
        lappend result [string match *$pattern* $output]
    }
    return $result
}

set runner_pass "tcltest::test one-1 {adds} -body {expr {1 + 1}} -result 2\n"
set runner_fail "tcltest::test one-1 {adds} -body {expr {1 + 1}} -result 3\n"

tcltest::test runner-1 {a folder without a test file fails and says so} -body {
    runner_check [runner_folder none {}] {{runner: no test file in} {0 passed, 0 failed}}
} -result {1 1 1}

tcltest::test runner-2 {a missing folder fails} -body {
    runner_check [file join $runner_scratch absent] {{no test folder}}
} -result {1 1}

tcltest::test runner-3 {an empty test file fails} -body {
    runner_check [runner_folder empty {empty.test ""}] {{runner: empty.test defines no test}}
} -result {1 1}

tcltest::test runner-4 {a file of comments alone fails} -body {
    runner_check [runner_folder comments {notes.test "# Nothing here\n"}] {{runner: notes.test defines no test}}
} -result {1 1}

tcltest::test runner-5 {one passing test passes} -body {
    runner_check [runner_folder pass [list one.test $runner_pass]] {{1 passed, 0 failed} {0 listed misses}}
} -result {0 1 1}

tcltest::test runner-6 {one failing test fails} -body {
    runner_check [runner_folder fail [list one.test $runner_fail]] {{failed: one-1} {0 passed, 1 failed}}
} -result {1 1 1}

tcltest::test runner-7 {a skipped test with a false constraint fails} -body {
    runner_check [runner_folder skip [list one.test \
        "tcltest::testConstraint off 0\ntcltest::test one-1 {adds} -constraints off -body {expr {1 + 1}} -result 2\n"]] \
        {{runner: 1 tests were skipped} {0 passed}}
} -result {1 1 1}

tcltest::test runner-8 {a failing test listed in misses.txt passes and prints the listed miss} -body {
    runner_check [runner_folder listed [list one.test $runner_fail misses.txt "one-1 adds wrongly on purpose\n"]] \
        {{listed miss: one-1: adds wrongly on purpose} {1 listed misses} {0 passed, 0 failed}}
} -result {0 1 1 1}

tcltest::test runner-9 {a listed miss that now passes fails} -body {
    runner_check [runner_folder stale [list one.test $runner_pass misses.txt "one-1 adds wrongly on purpose\n"]] \
        {{runner: listed miss one-1 now passes or is gone}}
} -result {1 1}

tcltest::test runner-10 {a listed miss whose test is gone fails a run of every file} -body {
    runner_check [runner_folder gone [list one.test $runner_pass misses.txt "two-1 was taken out\n"]] \
        {{runner: listed miss two-1 now passes or is gone}}
} -result {1 1}

tcltest::test runner-11 {a listed miss of a file that is not run leaves a run of one file alone} -body {
    set folder [runner_folder subset [list one.test $runner_pass \
        two.test "tcltest::test two-1 {adds} -body {expr {2 + 2}} -result 5\n" \
        misses.txt "two-1 adds wrongly on purpose\n"]]
    concat [runner_check $folder {{1 passed, 0 failed}} one] [runner_check $folder {{listed miss: two-1}}]
} -result {0 1 0 1}

tcltest::test runner-12 {a misses.txt line without a reason fails} -body {
    runner_check [runner_folder noreason [list one.test $runner_fail misses.txt "one-1\n"]] \
        {{runner: misses.txt line 1 is not a test name and a reason: one-1}}
} -result {1 1}

tcltest::test runner-13 {a file with an error after one passing test fails} -body {
    runner_check [runner_folder broken [list broken.test "$runner_pass\nerror {broken on purpose}\n"]] \
        {{error in broken.test: broken on purpose} {failed: broken.test (file)} {1 passed, 1 failed}}
} -result {1 1 1 1}

tcltest::test runner-14 {a test file name with no file fails} -body {
    runner_check [runner_folder named [list one.test $runner_pass]] {{runner: no test file nosuch.test}} one nosuch
} -result {1 1}

tcltest::test runner-15 {two passing files pass and count every test} -body {
    runner_check [runner_folder two [list one.test $runner_pass \
        two.test "tcltest::test two-1 {adds} -body {expr {2 + 2}} -result 4\ntcltest::test two-2 {adds} -body {expr {2 + 3}} -result 5\n"]] \
        {{3 passed, 0 failed}}
} -result {0 1}

tcltest::test runner-16 {a file that calls exit 0 after a passing test fails, and the next file still runs} -body {
    runner_check [runner_folder exits [list a.test "$runner_pass\nexit 0\n" \
        b.test "tcltest::test two-1 {adds} -body {expr {2 + 2}} -result 4\n"]] \
        {{error in a.test: the test file called exit 0} {== b.test: 1 tests} {2 passed, 1 failed}}
} -result {1 1 1 1}

rename runner_folder {}
rename runner_run {}
rename runner_check {}
