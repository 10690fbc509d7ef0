# Corner names and model sections

namespace eval ::weft::corners {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable table {}
    variable kits {sky130 sky130A/libs.tech/combined}
}

# Read the names file in a safe interpreter
proc ::weft::corners::read_names {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root corners names.tcl]
    }
    if {![file readable $path]} {
        error "corner names: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set table [dict create general {} process {} temperature {} supply {}]
    set reader [interp create -safe]
    foreach group {general process temperature supply} {
        interp alias $reader $group {} ::weft::corners::add_entry table $group
    }
    try {
        $reader eval $text
    } on error {message} {
        interp delete $reader
        error "corner names: $path: $message"
    }
    interp delete $reader

    foreach group {general process temperature supply} {
        if {[dict size [dict get $table $group]] == 0} {
            error "corner names: $path defines no $group name"
        }
    }
    return $table
}

# Check and store one entry of a group
proc ::weft::corners::add_entry {tableName group name args} {
    upvar 1 $tableName table
    switch -- $group {
        general {
            set pattern {^[A-Z][a-z]+$}
            if {[llength $args] != 0} {
                error "general name $name takes no value"
            }
            set value {}
        }
        process {
            set pattern {^K[a-z]+$}
            if {[llength $args] != 1 || [catch {dict size [lindex $args 0]}]} {
                error "process $name needs one dictionary of devices, res, cap and extraction"
            }
            set value [dict merge {mismatch 0} [lindex $args 0]]
            set keys {devices res cap extraction mismatch}
            foreach key [dict keys $value] {
                if {$key ni $keys} {
                    error "process $name: unknown key $key (the keys are [join $keys {, }])"
                }
            }
            foreach key $keys {
                if {![dict exists $value $key]} {
                    error "process $name: no $key"
                }
            }
            if {[dict get $value devices] ni {tt ss ff sf fs}} {
                error "process $name: devices [dict get $value devices] is not one of tt ss ff sf fs"
            }
            foreach part {res cap} {
                if {[dict get $value $part] ni {typ low high}} {
                    error "process $name: $part [dict get $value $part] is not one of typ low high"
                }
            }
            if {([dict get $value res] eq "typ") != ([dict get $value cap] eq "typ")} {
                error "process $name: resistance and capacitance are typical together or not at all"
            }
            if {[dict get $value extraction] ni {typical hrhc lrlc hrlc lrhc}} {
                error "process $name: extraction [dict get $value extraction] is not a Magic style variant"
            }
            if {[dict get $value mismatch] ni {0 1}} {
                error "process $name: mismatch is 0 or 1"
            }
        }
        temperature - supply {
            set pattern [expr {$group eq "temperature" ? {^T[a-z]$} : {^V[a-z]$}}]
            # Take plain decimals only, since string is double also takes NaN, Inf and hex
            if {[llength $args] != 1 || ![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} [lindex $args 0]]} {
                error "$group $name needs one decimal number, not [lrange $args 0 end]"
            }
            set value [lindex $args 0]
        }
    }
    if {![regexp $pattern $name]} {
        error "$group name $name does not match $pattern"
    }
    if {[dict exists $table $group $name]} {
        error "$group name $name is defined twice"
    }
    dict set table $group $name $value
    return
}

# Names table, read once
proc ::weft::corners::names {} {
    variable table
    if {[dict size $table] == 0} {
        set table [read_names]
    }
    return $table
}

# Split a corner name into its parts
proc ::weft::corners::parse {corner {table ""}} {
    if {$table eq ""} {
        set table [names]
    }
    if {![regexp {^([A-Z][a-z]+)(K[a-z]+)(T[a-z])(V[a-z])$} $corner -> general process temp supply]} {
        error "corner $corner is not a name of the form GtKttTtVt"
    }
    foreach {group name} [list general $general process $process temperature $temp supply $supply] {
        if {![dict exists $table $group $name]} {
            error "corner $corner: $name is not a $group name"
        }
    }
    set result [dict get $table process $process]
    dict set result name $corner
    dict set result process $process
    dict set result temp [dict get $table temperature $temp]
    dict set result vdd [dict get $table supply $supply]
    dict set result temperature_name $temp
    dict set result supply_name $supply
    return $result
}

# Cache key: devices, temperature and supply, and the RC names where they matter
proc ::weft::corners::key {corner {rc_matters 0} {table ""}} {
    set parts [parse $corner $table]
    set devices [dict get $parts devices]
    if {[dict get $parts mismatch]} {
        append devices mm
    }
    set key "${devices}_[dict get $parts temperature_name]_[dict get $parts supply_name]"
    if {$rc_matters} {
        append key "_r[dict get $parts res]_c[dict get $parts cap]"
    }
    return $key
}

# Folder of the kit's combined model files
proc ::weft::corners::model_folder {{kit sky130}} {
    variable kits
    global env
    if {![dict exists $kits $kit]} {
        error "kit $kit is unknown: the model sections are known for [join [dict keys $kits] {, }]"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) [dict get $kits $kit]]
    if {![file readable [file join $folder sky130.lib.spice]]} {
        error "kit $kit: no sky130.lib.spice in $folder"
    }
    return $folder
}

# Cards of one section of a model library, nested sections written out
proc ::weft::corners::section_cards {path section} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set cards {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+$section\$" $line]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            return $cards
        }
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^\.lib$} {
                set nested [file join [file dirname $path] [lindex $words 1]]
                foreach card [section_cards $nested [lindex $words 2]] {
                    lappend cards $card
                }
            }
            {^\.include$} {
                lappend cards [list include [file join [file dirname $path] [lindex $words 1]]]
            }
            {^\.} {
                lappend cards [list card $line]
            }
            {^$} - {^\*} {}
            default {
                error "model library $path, section $section: cannot read the line '$line'"
            }
        }
    }
    error "model library $path has no complete section $section"
}

# Cards of a process and RC name: the device section with its RC files swapped in
proc ::weft::corners::process_cards {process {kit sky130} {table ""}} {
    if {$table eq ""} {
        set table [names]
    }
    if {![dict exists $table process $process]} {
        error "$process is not a process name"
    }
    set entry [dict get $table process $process]
    set section [dict get $entry devices]
    if {[dict get $entry mismatch]} {
        append section _mm
    }
    set folder [model_folder $kit]
    set cards [section_cards [file join $folder sky130.lib.spice] $section]

    set res [dict get $entry res]
    set cap [dict get $entry cap]
    set swapped {}
    foreach card $cards {
        lassign $card kind text
        if {$kind eq "include"} {
            set relative [string range $text [string length $folder]+1 end]
            if {[file join $folder $relative] ne $text} {
                error "$process: include $text lies outside $folder"
            }
            if {$res ne "typ"} {
                set relative [string map [list res_nom res_$res cap_nom cap_$cap \
                    res_typical__cap_typical res_${res}__cap_${cap}] $relative]
            }
            if {![file readable [file join $folder $relative]]} {
                error "$process: the kit has no $relative"
            }
            set text $relative
        }
        lappend swapped [list $kind $text]
    }
    return $swapped
}

# Corners of a sign-off limits file, in the file's order: a list of
# dictionaries with the keys of each [[corner]] table. The reader takes the
# part of TOML that the limits files are written in (comments, top-level
# keys, [[corner]] tables of strings, numbers and lists of strings) and
# fails on any other line, with the file and line named.
proc ::weft::corners::read_limits {path} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$line eq {[[corner]]}} {
            if {$inside} {
                lappend corners $corner
            }
            set inside 1
            set corner [dict create]
            continue
        }
        set string {"([^"\\]*)"}
        if {[regexp "^(\[a-z_\]+) = $string\$" $line -> key value]} {
        } elseif {[regexp {^([a-z_]+) = ([-+]?[0-9]+(\.[0-9]+)?)$} $line -> key value]} {
        } elseif {[regexp {^([a-z_]+) = \[("[^"\\]*"(, "[^"\\]*")*)\]$} $line -> key list]} {
            set value [regexp -all -inline {[^",]+} [string map {", " ,} $list]]
        } else {
            error "limits file $path, line $number: cannot read '$line'"
        }
        if {!$inside} {
            continue
        }
        if {[dict exists $corner $key]} {
            error "limits file $path, line $number: $key is given twice in one corner"
        }
        dict set corner $key $value
    }
    if {$inside} {
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "limits file $path holds no corner"
    }
    return $corners
}

# Hold the names table to the corners of a locked limits file: the same
# corner names, one for each process (less mismatch), temperature and
# supply of the table, and for each the same devices, R, C, temperature and
# supply, with the extraction variant that its R and C name. Returns the
# number of corners held; the first difference fails with the corner named.
proc ::weft::corners::check_limits {limits {names ""}} {
    set locked [read_limits $limits]
    set first [dict get [lindex $locked 0] name]
    set source [expr {$names eq "" ? "corners/names.tcl" : $names}]
    if {[catch {read_names $names} table]} {
        error "corner $first: cannot be checked against $limits: $table"
    }
    set variants {typ,typ typical high,high hrhc low,low lrlc high,low hrlc low,high lrhc}

    # Every corner that the table names, mismatch left out
    set named {}
    foreach general [dict keys [dict get $table general]] {
        dict for {process entry} [dict get $table process] {
            if {[dict get $entry mismatch]} {
                continue
            }
            foreach temperature [dict keys [dict get $table temperature]] {
                foreach supply [dict keys [dict get $table supply]] {
                    lappend named $general$process$temperature$supply
                }
            }
        }
    }

    set seen {}
    foreach corner $locked {
        foreach key {name process res cap temp vdd} {
            if {![dict exists $corner $key]} {
                error "$limits: a corner has no $key ([dict get [dict merge {name unnamed} $corner] name])"
            }
        }
        set name [dict get $corner name]
        if {$name in $seen} {
            error "corner $name: given twice in $limits"
        }
        lappend seen $name
        if {$name ni $named} {
            error "corner $name: $limits names it and $source does not"
        }
        set parts [parse $name $table]
        set wanted [list devices [dict get $corner process] res [dict get $corner res] \
            cap [dict get $corner cap] extraction [dict get $variants [dict get $corner res],[dict get $corner cap]]]
        foreach {key value} $wanted {
            if {[dict get $parts $key] ne $value} {
                error "corner $name: $source gives $key [dict get $parts $key], $limits gives $value"
            }
        }
        foreach {key locked_key} {temp temp vdd vdd} {
            if {[dict get $parts $key] != [dict get $corner $locked_key]} {
                error "corner $name: $source gives $key [dict get $parts $key], $limits gives [dict get $corner $locked_key]"
            }
        }
    }
    foreach name $named {
        if {$name ni $seen} {
            error "corner $name: $source names it and $limits does not"
        }
    }
    return [llength $seen]
}

# Text of a limits file that holds only the named corners of a locked one,
# each [[corner]] table copied as it stands, for a release over part of
# the corners. A name that the locked file does not hold fails.
proc ::weft::corners::limits_part {limits names} {
    set locked [read_limits $limits]
    set known [lmap entry $locked {dict get $entry name}]
    foreach name $names {
        if {$name ni $known} {
            error "corner $name: $limits does not hold it"
        }
    }
    set channel [open $limits]
    set text [read $channel]
    close $channel
    # The header before the first table, then each table whose name is asked for
    set start [string first {[[corner]]} $text]
    set result [string range $text 0 [expr {$start - 1}]]
    set tables [lrange [split [string map [list {[[corner]]} \u0001] [string range $text $start end]] \u0001] 1 end]
    foreach table $tables {
        if {[regexp -line {^name = "([^"]*)"$} $table -> name] && $name in $names} {
            append result {[[corner]]} $table
        }
    }
    return $result
}
