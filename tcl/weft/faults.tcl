# Planted faults

namespace eval ::weft::faults {
    variable words {deliberate\s+test\s+bug}
}

# Fault tables of a sign-off TOML file, as a list of dicts
proc ::weft::faults::entries {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "cannot read $path"
    }
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number

        # Skip blank lines and comments
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }

        # Open a fault table, or leave it at any other table
        if {[regexp {^\s*\[\[\s*fault\s*\]\]\s*(#.*)?$} $line]} {
            if {$inside} {
                lappend found $entry
            }
            set entry [dict create]
            set inside 1
            continue
        }
        if {[regexp {^\s*\[\[?\s*[A-Za-z0-9_.-]+\s*\]\]?\s*(#.*)?$} $line]} {
            if {$inside} {
                lappend found $entry
            }
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        # Read a key and its string or boolean
        set where "$path line $number"
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$where: cannot read '[string trim $line]' in a \[\[fault\]\] table"
        }
        if {[dict exists $entry $key]} {
            error "$where: the key $key is given twice in one \[\[fault\]\] table"
        }
        if {[regexp {^(true|false)\s*(#.*)?$} $value -> word]} {
            dict set entry $key $word
        } elseif {[regexp {^"((?:[^"\\]|\\(?:[btnfr"\\]|u[0-9A-Fa-f]{4}|U[0-9A-Fa-f]{8}))*)"\s*(#.*)?$} $value -> text]} {
            dict set entry $key [subst -nocommands -novariables $text]
        } elseif {[regexp {^"(?:[^"\\]|\\.)*\\?$} $value]} {
            error "$where: unterminated string in '[string trim $line]'"
        } else {
            error "$where: cannot read '[string trim $line]' in a \[\[fault\]\] table"
        }
    }
    if {$inside} {
        lappend found $entry
    }

    if {[llength $found] == 0} {
        error "$path holds no \[\[fault\]\] entry"
    }
    return $found
}

# Path of the patch program
proc ::weft::faults::program {} {
    set search [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    foreach folder [split $search :] {
        set path [file join [expr {$folder eq "" ? "." : $folder}] patch]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    return ""
}

# Files a patch touches, with the first folder stripped as -p1 strips it
proc ::weft::faults::targets {patch lines} {
    set files {}
    set old ""
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]

        # Step over a hunk's body, whose removed and added lines can begin
        # with --- or +++ themselves
        if {[regexp {^@@ -\d+(?:,(\d+))? \+\d+(?:,(\d+))? @@} $line -> removed added]} {
            if {$removed eq ""} {
                set removed 1
            }
            if {$added eq ""} {
                set added 1
            }
            while {($removed > 0 || $added > 0) && $i + 1 < $count} {
                switch -- [string index [lindex $lines [incr i]] 0] {
                    - {incr removed -1}
                    + {incr added -1}
                    \\ {}
                    default {
                        incr removed -1
                        incr added -1
                    }
                }
            }
            continue
        }

        # Take the new name, or the old one of a deleted file
        regexp {^--- ([^\t]*)} $line -> old
        if {![regexp {^\+\+\+ ([^\t]*)} $line -> name]} {
            continue
        }
        set name [string trimright $name]
        if {$name eq "/dev/null"} {
            set name [string trimright $old]
        }
        if {![regexp {^[^/]*/+(.+)$} $name -> stripped]} {
            error "$patch: the name $name has no folder for -p1 to strip"
        }
        if {[file pathtype $stripped] ne "relative" || ".." in [file split $stripped]} {
            error "$patch: the file $stripped lies outside the tree"
        }
        if {$stripped ni $files} {
            lappend files $stripped
        }
    }
    return $files
}

# Dry run of patch under a root: exit status and output
proc ::weft::faults::dry_run {program root path} {
    global env

    # Run patch in the C locale, because its hunk messages are matched in
    # English below and a translated one would slip through.
    set saved [array get env LC_ALL]
    set env(LC_ALL) C
    try {
        set code [catch {exec -ignorestderr -- $program -p1 --dry-run --forward --fuzz=0 --batch \
            -d $root -i $path 2>@1} output options]
    } finally {
        unset -nocomplain env(LC_ALL)
        array set env $saved
    }

    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "cannot run $program: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Check that a fault's patch applies exactly under a root, and return the
# files it touches. A relative patch path is taken under the root, as
# patch -d takes it.
proc ::weft::faults::check_patch {root patch} {
    variable words
    set program [program]
    if {$program eq ""} {
        error "$patch cannot be checked: patch is not on PATH"
    }
    if {![file isdirectory $root]} {
        error "$patch cannot be checked: no folder $root"
    }
    set root [file normalize $root]
    set path [file join $root $patch]

    # Read the patch
    if {![file isfile $path]} {
        error "$patch: no such patch file"
    }
    if {[catch {open $path} channel]} {
        error "$patch: cannot read it: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$patch: the patch is empty"
    }
    set lines [split $text \n]

    # Look for the words in the header
    set header {}
    foreach line $lines {
        if {[string match ---* $line] || [string match "diff *" $line]} {
            break
        }
        lappend header $line
    }
    if {![regexp -nocase $words [join $header \n]]} {
        error "$patch: its header does not say that it is a deliberate test bug"
    }

    # Find the files it patches
    set files [targets $patch $lines]
    if {[llength $files] == 0} {
        error "$patch names no file (no +++ line)"
    }
    foreach file $files {
        if {![file isfile [file join $root $file]]} {
            error "$patch: it patches $file, which does not exist under $root"
        }
    }

    # Apply it in a dry run
    lassign [dry_run $program $root $path] code output
    set said [lmap line [split [string trim $output] \n] {
        expr {[regexp {^(checking|patching) file } $line] ? [continue] : $line}
    }]
    if {[regexp -line {^Reversed \(or previously applied\) patch detected} $output]} {
        error "$patch is reversed or already applied under $root: [join $said {; }]"
    }
    if {[regexp -line {^Hunk #\d+ succeeded at .*(offset|fuzz)} $output]} {
        error "$patch applies only with an offset or fuzz: [join $said {; }]"
    }
    if {$code} {
        error "$patch does not apply under $root: [join $said {; }]"
    }
    return $files
}

# Check the patch of every fault of a sign-off configuration
proc ::weft::faults::check {root config} {
    set results {}
    set failures {}
    set index 0
    foreach entry [entries $config] {
        incr index
        set name [expr {[dict exists $entry name] ? [dict get $entry name] : "fault $index"}]

        # Report a fault planted by its command alone
        if {![dict exists $entry patch]} {
            if {[dict exists $entry command]} {
                lappend results "$name: no patch, planted by its command, skipped"
            } else {
                lappend failures "$name: neither a patch nor a command"
            }
            continue
        }

        set patch [dict get $entry patch]
        if {[catch {check_patch $root $patch} files]} {
            lappend failures "$name: $files"
        } else {
            lappend results "$name: $patch applies to [join $files {, }]"
        }
    }

    if {[llength $failures] > 0} {
        error "[llength $failures] of $index faults fail the patch check\n[join $failures \n]"
    }
    return $results
}
