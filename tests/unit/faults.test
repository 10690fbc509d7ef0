# Planted faults

namespace eval ::faults_test {
    variable folder [file join $::root build unit faults]
    variable cases [file join $::root tests cases faults]
}
file delete -force $::faults_test::folder
file mkdir $::faults_test::folder

# Copy the case tree to a scratch folder, with the case patches under tests/faults
proc ::faults_test::tree {name} {
    variable folder
    variable cases
    set root [file join $folder $name]
    file delete -force $root
    file copy [file join $cases tree] $root
    file mkdir [file join $root tests faults]
    foreach patch [glob -directory $cases *.patch] {
        file copy $patch [file join $root tests faults]
    }
    return $root
}

# Text of a file
proc ::faults_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text to a file
proc ::faults_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Every file under a folder with its text
proc ::faults_test::contents {root {under {}}} {
    set found [dict create]
    foreach path [lsort [glob -nocomplain -directory [file join $root {*}$under] *]] {
        set name [file tail $path]
        if {[file isdirectory $path]} {
            set found [dict merge $found [contents $root [concat $under [list $name]]]]
        } else {
            dict set found [file join {*}$under $name] [read_text $path]
        }
    }
    return $found
}

# Error message of a script, or its result, with the scratch and case
# folders shown as SCRATCH and CASES
proc ::faults_test::failure {script} {
    variable folder
    variable cases
    catch {uplevel 1 $script} message
    return [string map [list $folder SCRATCH $cases CASES] $message]
}

tcltest::test faults-1 {a good patch applies, gives the file it touches and leaves the tree as it was} -body {
    puts "faults: good patch"
    set scratch [faults_test::tree good]
    set before [faults_test::contents $scratch]
    set files [weft::faults::check_patch $scratch tests/faults/good.patch]
    set after [faults_test::contents $scratch]
    list $files [expr {$before eq $after}] [dict size $after] \
        [faults_test::failure {weft::faults::check_patch $scratch [file join $faults_test::cases good.patch]}]
} -result {tcl/wire.tcl 1 7 tcl/wire.tcl}

tcltest::test faults-2 {a stale patch fails naming the patch} -body {
    puts "faults: stale patch"
    set scratch [faults_test::tree stale]
    faults_test::failure {weft::faults::check_patch $scratch tests/faults/stale.patch}
} -result {tests/faults/stale.patch does not apply under SCRATCH/stale: Hunk #1 FAILED at 18.; 1 out of 1 hunk FAILED}

tcltest::test faults-3 {a patch that applies only with an offset fails} -body {
    puts "faults: patch at an offset"
    set scratch [faults_test::tree offset]
    set wire [file join $scratch tcl wire.tcl]
    set lines [split [faults_test::read_text $wire] \n]
    faults_test::write_text $wire [join [linsert $lines 2 "# Ladders of {ohms farads} segments" ""] \n]
    faults_test::failure {weft::faults::check_patch $scratch tests/faults/good.patch}
} -result {tests/faults/good.patch applies only with an offset or fuzz: Hunk #1 succeeded at 11 (offset 2 lines).}

tcltest::test faults-4 {a patch that is already applied fails as reversed} -body {
    puts "faults: patch already applied"
    set scratch [faults_test::tree reversed]
    exec patch -p1 --batch --quiet -d $scratch -i [file join $faults_test::cases good.patch]
    set applied [faults_test::contents $scratch]
    list [faults_test::failure {weft::faults::check_patch $scratch tests/faults/good.patch}] \
        [expr {[faults_test::contents $scratch] eq $applied}]
} -result {{tests/faults/good.patch is reversed or already applied under SCRATCH/reversed: Reversed (or previously applied) patch detected!  Skipping patch.; 1 out of 1 hunk ignored} 1}

tcltest::test faults-5 {a patch whose header does not say it is a deliberate test bug fails} -body {
    puts "faults: header without the words"
    set scratch [faults_test::tree words]
    faults_test::failure {weft::faults::check_patch $scratch tests/faults/no_words.patch}
} -result {tests/faults/no_words.patch: its header does not say that it is a deliberate test bug}

tcltest::test faults-6 {a missing patch file and an empty patch fail naming the patch} -body {
    puts "faults: missing and empty patches"
    set scratch [faults_test::tree missing]
    list [faults_test::failure {weft::faults::check_patch $scratch tests/faults/gone.patch}] \
        [faults_test::failure {weft::faults::check_patch $scratch tests/faults/empty.patch}]
} -result {{tests/faults/gone.patch: no such patch file} {tests/faults/empty.patch: the patch is empty}}

tcltest::test faults-7 {a patch of a file that the tree does not hold fails} -body {
    puts "faults: patch of a missing file"
    set scratch [faults_test::tree no_file]
    faults_test::failure {weft::faults::check_patch $scratch tests/faults/no_file.patch}
} -result {tests/faults/no_file.patch: it patches tcl/gone.tcl, which does not exist under SCRATCH/no_file}

tcltest::test faults-8 {a patch cannot be checked without patch on PATH} -body {
    puts "faults: no patch program"
    set scratch [faults_test::tree no_program]
    set saved $::env(PATH)
    set ::env(PATH) [file join $faults_test::folder no_program tests]
    try {
        faults_test::failure {weft::faults::check_patch $scratch tests/faults/good.patch}
    } finally {
        set ::env(PATH) $saved
    }
} -result {tests/faults/good.patch cannot be checked: patch is not on PATH}

tcltest::test faults-9 {the fault tables come in order with their keys, and other tables are passed over} -body {
    puts "faults: fault tables"
    weft::faults::entries [file join $faults_test::cases two_faults.toml]
} -result {{name rc_exchanged patch tests/faults/rc_exchanged.patch build {bin/weft spef GtKhlTtVl -detailed && bin/weft spef GtKlhTtVl -detailed} fails spec:sense_long_sta_delay} {name quoted command {bin/weft lib GtKttTtVt -cells "weft_inv_1 weft_nand2_1"} quick false}}

tcltest::test faults-10 {a configuration with no fault table, or none at all, fails} -body {
    puts "faults: no fault table"
    list [faults_test::failure {weft::faults::entries [file join $faults_test::cases no_fault.toml]}] \
        [faults_test::failure {weft::faults::entries [file join $faults_test::cases gone.toml]}]
} -result {{CASES/no_fault.toml holds no [[fault]] entry} {cannot read CASES/gone.toml}}

tcltest::test faults-11 {a garbled line or an unterminated string in a fault table fails naming the line} -body {
    puts "faults: garbled lines"
    list [faults_test::failure {weft::faults::entries [file join $faults_test::cases garbled.toml]}] \
        [faults_test::failure {weft::faults::entries [file join $faults_test::cases unterminated.toml]}]
} -result {{CASES/garbled.toml line 6: cannot read 'patch = tests/faults/rc_exchanged.patch' in a [[fault]] table} {CASES/unterminated.toml line 2: unterminated string in 'name = "rc_exchanged'}}

tcltest::test faults-12 {a key given twice in one fault table fails naming the line} -body {
    puts "faults: duplicate key"
    faults_test::failure {weft::faults::entries [file join $faults_test::cases duplicate.toml]}
} -result {CASES/duplicate.toml line 8: the key name is given twice in one [[fault]] table}

tcltest::test faults-13 {a configuration with a good and a stale patch fails naming the stale one alone} -body {
    puts "faults: check with a stale patch"
    set scratch [faults_test::tree check]
    faults_test::failure {weft::faults::check $scratch [file join $faults_test::cases check.toml]}
} -result {1 of 2 faults fail the patch check
capacitance_from_resistance: tests/faults/stale.patch does not apply under SCRATCH/check: Hunk #1 FAILED at 18.; 1 out of 1 hunk FAILED}

tcltest::test faults-14 {a fault with a command and no patch is reported as skipped} -body {
    puts "faults: check with a command fault"
    set scratch [faults_test::tree skipped]
    weft::faults::check $scratch [file join $faults_test::cases skipped.toml]
} -result {{own_resistance: tests/faults/good.patch applies to tcl/wire.tcl} {bench_rerun: no patch, planted by its command, skipped}}
