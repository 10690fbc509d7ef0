# Corner name tests

set corners_scratch [file join $::root build unit corners]
file delete -force $corners_scratch
file mkdir $corners_scratch

# Read the committed names file once as text, for the garbled copies
set corners_channel [open [file join $::root corners names.tcl]]
set corners_names_text [read $corners_channel]
close $corners_channel
unset corners_channel

# Write a copy of the names file with one change and read it
proc corners_read_garbled {name text} {
    set path [file join $::corners_scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    weft::corners::read_names $path
}

# Replace a piece of the names file, which must be there
proc corners_replace {old new} {
    set index [string first $old $::corners_names_text]
    if {$index < 0} {
        error "names.tcl holds no '$old'"
    }
    return [string replace $::corners_names_text $index [expr {$index + [string length $old] - 1}] $new]
}

# Devices, R and C of a corner name
proc corners_devices_rc {corner} {
    set parts [weft::corners::parse $corner]
    return [list [dict get $parts devices] [dict get $parts res] [dict get $parts cap]]
}

# Parsing
tcltest::test corners-1 {Kss is slow devices with high R and high C} -body {
    corners_devices_rc GtKssThVl
} -result {ss high high}

tcltest::test corners-2 {Khl is typical devices, high R and low C} -body {
    corners_devices_rc GtKhlTtVl
} -result {tt high low}

tcltest::test corners-3 {Klh is typical devices, low R and high C} -body {
    corners_devices_rc GtKlhTtVl
} -result {tt low high}

tcltest::test corners-4 {GtKssThVl is at 125 C and 1.7 V} -body {
    set parts [weft::corners::parse GtKssThVl]
    list [dict get $parts name] [dict get $parts process] [dict get $parts temp] [dict get $parts vdd] \
        [dict get $parts temperature_name] [dict get $parts supply_name] [dict get $parts mismatch]
} -result {GtKssThVl Kss 125 1.7 Th Vl 0}

# Coupling of devices with R and C, as the document "Simulation", section
# "Corner names", sets it
tcltest::test corners-5 {every process name couples devices, R and C as the reference flow does} -body {
    set expected {
        Ktt {tt typ typ 0} Kss {ss high high 0} Kff {ff low low 0} Ksf {sf typ typ 0} Kfs {fs typ typ 0}
        Khh {tt high high 0} Khl {tt high low 0} Klh {tt low high 0} Kll {tt low low 0}
        Kttmm {tt typ typ 1}
    }
    set result {}
    dict for {process entry} [dict get [weft::corners::names] process] {
        set got [list [dict get $entry devices] [dict get $entry res] [dict get $entry cap] [dict get $entry mismatch]]
        if {![dict exists $expected $process]} {
            lappend result "$process is not a name of the reference flow"
        } elseif {$got ne [dict get $expected $process]} {
            lappend result "$process is $got, not [dict get $expected $process]"
        }
    }
    foreach process [dict keys $expected] {
        if {![dict exists [weft::corners::names] process $process]} {
            lappend result "$process is missing"
        }
    }
    set result
} -result {}

tcltest::test corners-6 {every process name extracts routed nets with the variant of its R and C} -body {
    set variants {typ,typ typical high,high hrhc low,low lrlc high,low hrlc low,high lrhc}
    set result {}
    dict for {process entry} [dict get [weft::corners::names] process] {
        set expected [dict get $variants [dict get $entry res],[dict get $entry cap]]
        if {[dict get $entry extraction] ne $expected} {
            lappend result "$process extracts with [dict get $entry extraction], not $expected"
        }
    }
    set result
} -result {}

tcltest::test corners-7 {temperature of each name} -body {
    lmap name {Tl Tt Tm Th} {dict get [weft::corners::parse GtKtt${name}Vt] temp}
} -result {-40 27 42.4 125}

tcltest::test corners-8 {supply of each name} -body {
    lmap name {Vl Vt Vh} {dict get [weft::corners::parse GtKttTt$name] vdd}
} -result {1.7 1.8 1.9}

tcltest::test corners-9 {the names table holds exactly these temperatures and supplies} -body {
    set table [weft::corners::names]
    list [dict get $table general] [dict get $table temperature] [dict get $table supply]
} -result {{Gt {}} {Tl -40 Tt 27 Tm 42.4 Th 125} {Vl 1.7 Vt 1.8 Vh 1.9}}

# Bad names
tcltest::test corners-10 {a name that is not of the form GtKttTtVt fails} -body {
    set result {}
    foreach corner {GtKss gtkssthvl GtKssThVlx GtKssTTVl {}} {
        catch {weft::corners::parse $corner} message
        lappend result $message
    }
    set result
} -result {{corner GtKss is not a name of the form GtKttTtVt} {corner gtkssthvl is not a name of the form GtKttTtVt} {corner GtKssThVlx is not a name of the form GtKttTtVt} {corner GtKssTTVl is not a name of the form GtKttTtVt} {corner  is not a name of the form GtKttTtVt}}

tcltest::test corners-11 {a name not in its group fails} -body {
    set result {}
    foreach corner {GxKttTtVt GtKxxTtVt GtKttTxVt GtKttTtVx GtKttmTtVt} {
        catch {weft::corners::parse $corner} message
        lappend result $message
    }
    set result
} -result {{corner GxKttTtVt: Gx is not a general name} {corner GtKxxTtVt: Kxx is not a process name} {corner GtKttTxVt: Tx is not a temperature name} {corner GtKttTtVx: Vx is not a supply name} {corner GtKttmTtVt: Kttm is not a process name}}

# Garbled names files
tcltest::test corners-12 {an unchanged copy of the names file reads like the original} -body {
    expr {[corners_read_garbled copy $corners_names_text] eq [weft::corners::names]}
} -result 1

tcltest::test corners-13 {a names file with a Tcl syntax error fails} -body {
    corners_read_garbled syntax [corners_replace "process Kll   {devices tt res low  cap low  extraction lrlc}" \
        "process Kll   \{devices tt res low  cap low  extraction lrlc"]
} -returnCodes error -match glob -result "corner names: $corners_scratch/syntax.tcl: missing close-brace*"

tcltest::test corners-14 {a names file with an unknown command fails} -body {
    corners_read_garbled command [corners_replace "supply Vh 1.9" "suply Vh 1.9"]
} -returnCodes error -result "corner names: $corners_scratch/command.tcl: invalid command name \"suply\""

tcltest::test corners-15 {a process entry with an unknown key fails and names the key} -body {
    corners_read_garbled key [corners_replace "process Kff   {devices ff res low  cap low  extraction lrlc}" \
        "process Kff   {devices ff res low  cap low  extraction lrlc corner slow}"]
} -returnCodes error -match glob -result "corner names: $corners_scratch/key.tcl: process Kff: unknown key corner *"

tcltest::test corners-16 {a process entry without its extraction fails and names the key} -body {
    corners_read_garbled nokey [corners_replace "process Kff   {devices ff res low  cap low  extraction lrlc}" \
        "process Kff   {devices ff res low  cap low}"]
} -returnCodes error -result "corner names: $corners_scratch/nokey.tcl: process Kff: no extraction"

tcltest::test corners-17 {a names file without a supply group fails} -body {
    corners_read_garbled nosupply [corners_replace "supply Vl 1.7\nsupply Vt 1.8\nsupply Vh 1.9" ""]
} -returnCodes error -result "corner names: $corners_scratch/nosupply.tcl defines no supply name"

tcltest::test corners-18 {a names file without a general name fails} -body {
    corners_read_garbled nogeneral [corners_replace "general Gt" ""]
} -returnCodes error -result "corner names: $corners_scratch/nogeneral.tcl defines no general name"

tcltest::test corners-19 {a temperature defined twice fails} -body {
    corners_read_garbled twice [corners_replace "temperature Th 125" "temperature Th 125\ntemperature Tt 30"]
} -returnCodes error -result "corner names: $corners_scratch/twice.tcl: temperature name Tt is defined twice"

tcltest::test corners-20 {a process defined twice fails} -body {
    corners_read_garbled twiceprocess [corners_replace "process Kll " "process Khl "]
} -returnCodes error -result "corner names: $corners_scratch/twiceprocess.tcl: process name Khl is defined twice"

tcltest::test corners-21 {a temperature that is not a number fails} -body {
    corners_read_garbled warm [corners_replace "temperature Tt 27" "temperature Tt warm"]
} -returnCodes error -result "corner names: $corners_scratch/warm.tcl: temperature Tt needs one decimal number, not warm"

tcltest::test corners-22 {a temperature of NaN fails} -body {
    corners_read_garbled nan [corners_replace "temperature Tt 27" "temperature Tt NaN"]
} -returnCodes error -result "corner names: $corners_scratch/nan.tcl: temperature Tt needs one decimal number, not NaN"

tcltest::test corners-23 {a supply that is not a number fails} -body {
    corners_read_garbled volts [corners_replace "supply Vt 1.8" "supply Vt 1.8V"]
} -returnCodes error -result "corner names: $corners_scratch/volts.tcl: supply Vt needs one decimal number, not 1.8V"

tcltest::test corners-24 {a process with typical R but not typical C fails} -body {
    corners_read_garbled rc [corners_replace "process Ksf   {devices sf res typ  cap typ  extraction typical}" \
        "process Ksf   {devices sf res typ  cap high  extraction typical}"]
} -returnCodes error -result "corner names: $corners_scratch/rc.tcl: process Ksf: resistance and capacitance are typical together or not at all"

tcltest::test corners-25 {a process with unknown devices fails} -body {
    corners_read_garbled devices [corners_replace "devices fs res" "devices sx res"]
} -returnCodes error -result "corner names: $corners_scratch/devices.tcl: process Kfs: devices sx is not one of tt ss ff sf fs"

tcltest::test corners-26 {a missing names file fails} -body {
    weft::corners::read_names [file join $corners_scratch absent.tcl]
} -returnCodes error -result "corner names: cannot read $corners_scratch/absent.tcl"

# Kit and PDK folder
tcltest::test corners-27 {an unknown kit fails in model_folder} -body {
    weft::corners::model_folder nokit
} -returnCodes error -result {kit nokit is unknown: the model sections are known for sky130}

tcltest::test corners-28 {an unknown kit fails in process_cards} -body {
    weft::corners::process_cards Ktt nokit
} -returnCodes error -result {kit nokit is unknown: the model sections are known for sky130}

tcltest::test corners-29 {an unknown process fails in process_cards} -body {
    weft::corners::process_cards Kxx
} -returnCodes error -result {Kxx is not a process name}

tcltest::test corners-30 {generate.tcl with an unknown kit exits non-zero and writes nothing} -body {
    set output [file join $corners_scratch x.spi]
    file delete $output
    set status 0
    if {[catch {exec tclsh [file join $::root corners generate.tcl] -kit nokit -o $output 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "*kit nokit is unknown*" $message] [file exists $output]
} -result {1 1 0}

tcltest::test corners-31 {generate.tcl with PDK_ROOT unset exits non-zero and writes nothing} -body {
    set output [file join $corners_scratch unset.spi]
    file delete $output
    set status 0
    if {[catch {exec env -u PDK_ROOT tclsh [file join $::root corners generate.tcl] -o $output 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "*PDK_ROOT is not set*" $message] [file exists $output]
} -result {1 1 0}

tcltest::test corners-32 {generate.tcl with an unknown option or a missing value exits with its usage} -body {
    set result {}
    foreach arguments {{-colour red} {-o}} {
        set status 0
        if {[catch {exec tclsh [file join $::root corners generate.tcl] {*}$arguments 2>@1} message options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend result $status [string match "usage: generate.tcl*" $message]
    }
    set result
} -result {2 1 2 1}

tcltest::test corners-33 {model_folder fails with PDK_ROOT unset} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        weft::corners::model_folder sky130
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set}

tcltest::test corners-34 {PDK_ROOT is back after the unset test} -body {
    file exists [file join [weft::corners::model_folder sky130] sky130.lib.spice]
} -result 1

tcltest::test corners-35 {model_folder fails on a PDK_ROOT without the kit} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $corners_scratch
    try {
        weft::corners::model_folder sky130
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result "kit sky130: no sky130.lib.spice in $corners_scratch/sky130A/libs.tech/combined"

# Model library sections
proc corners_write_library {name text} {
    set path [file join $::corners_scratch $name.lib.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

tcltest::test corners-36 {section_cards reads params and includes and skips comments} -body {
    set path [corners_write_library plain ".lib tt\n* note\n.param a=1\n\n.include models.spice\n.endl tt\n"]
    weft::corners::section_cards $path tt
} -result [list {card {.param a=1}} [list include [file join $corners_scratch models.spice]]]

tcltest::test corners-37 {section_cards fails on a line it cannot read} -body {
    set path [corners_write_library continued ".lib tt\n.param a=1\n+ b=2\n.endl tt\n"]
    weft::corners::section_cards $path tt
} -returnCodes error -match glob -result "model library $corners_scratch/continued.lib.spice, section tt: cannot read the line '+ b=2'"

tcltest::test corners-38 {section_cards fails on a missing section} -body {
    set path [corners_write_library other ".lib ff\n.param a=1\n.endl ff\n"]
    weft::corners::section_cards $path tt
} -returnCodes error -result "model library $corners_scratch/other.lib.spice has no complete section tt"

tcltest::test corners-39 {section_cards fails on a section without its end} -body {
    set path [corners_write_library open ".lib tt\n.param a=1\n"]
    weft::corners::section_cards $path tt
} -returnCodes error -result "model library $corners_scratch/open.lib.spice has no complete section tt"

# Committed corners.spi
tcltest::test corners-40 {the committed corners.spi equals a fresh generation byte for byte} -body {
    set output [file join $corners_scratch corners.spi]
    exec tclsh [file join $::root corners generate.tcl] -o $output
    set channel [open $output rb]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $::root corners corners.spi] rb]
    set committed [read $channel]
    close $channel
    list [expr {[string length $fresh] > 1000}] [expr {$fresh eq $committed}]
} -result {1 1}

# Read a sign-off header
#
# Include paths are made relative to the kit's combined folder, since the
# header names them under the PDK folder of the run that wrote it.
proc corners_header {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set cards {}
    set header [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(, res (\w+), cap (\w+))?$} $line -> devices vdd temp - res cap]} {
            dict set header run [list $devices $vdd $temp [expr {$res eq "" ? "typ" : $res}] [expr {$cap eq "" ? "typ" : $cap}]]
        } elseif {[regexp {^\.include\s+(\S+)$} $line -> file]} {
            if {![regexp {^.*/sky130A/libs\.tech/combined/(.+)$} $file -> relative]} {
                error "$path: include $file is not in the kit's combined folder"
            }
            lappend cards "include $relative"
        } elseif {[regexp {^\.param\s+vdd=(\S+)$} $line -> vdd]} {
            dict set header vdd $vdd
        } elseif {[regexp {^\.param\s} $line]} {
            lappend cards "param [regsub -all {\s+} $line { }]"
        } elseif {[regexp {^\.temp\s+(\S+)$} $line -> temp]} {
            dict set header temp $temp
        } elseif {![regexp {^\.option\s+seed=} $line]} {
            error "$path: cannot read the line '$line'"
        }
    }
    foreach key {run vdd temp} {
        if {![dict exists $header $key]} {
            error "$path: no $key"
        }
    }
    dict set header cards $cards
    return $header
}

# Read one section of the committed corners.spi as text
proc corners_spi_section {process} {
    set channel [open [file join $::root corners corners.spi]]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines ".lib $process"]
    set end [lsearch -exact $lines ".endl $process"]
    if {$start < 0 || $end < $start} {
        error "corners.spi has no section $process"
    }
    set cards {}
    foreach line [lrange $lines $start+1 $end-1] {
        if {[regexp {^\.include\s+(\S+)$} $line -> file]} {
            lappend cards "include $file"
        } elseif {[regexp {^\.param\s} $line]} {
            lappend cards "param [regsub -all {\s+} $line { }]"
        } else {
            error "corners.spi section $process: cannot read the line '$line'"
        }
    }
    return $cards
}

# Devices, supply, temperature, R and C of each CI corner, as the header's run line gives them
set corners_number 41
foreach {corners_corner corners_run} {
    GtKttTtVt {tt 1.8 27 typ typ}
    GtKssThVl {ss 1.7 125 high high}
    GtKhlTtVl {tt 1.7 27 high low}
    GtKlhTtVl {tt 1.7 27 low high}
} {
    tcltest::test corners-$corners_number "$corners_corner: corners.spi holds the cards of the sign-off header in its order" -body {
        set header [corners_header [file join $::root tests fixtures headers $corners_corner.sp]]
        set section [corners_spi_section [dict get [weft::corners::parse $corners_corner] process]]
        if {[llength $section] < 18} {
            error "only [llength $section] cards: $section"
        }
        expr {$section eq [dict get $header cards] ? "same" : [list $section [dict get $header cards]]}
    } -result same
    incr corners_number

    tcltest::test corners-$corners_number "$corners_corner: the name and the sign-off header give the same devices, supply, temperature, R and C" -body {
        set header [corners_header [file join $::root tests fixtures headers $corners_corner.sp]]
        set parts [weft::corners::parse $corners_corner]
        list [dict get $header run] [dict get $header vdd] [dict get $header temp] \
            [lmap key {devices vdd temp res cap} {dict get $parts $key}]
    } -result [list $corners_run [lindex $corners_run 1] [lindex $corners_run 2] $corners_run]
    incr corners_number
}
unset corners_number corners_corner corners_run

tcltest::test corners-49 {the four sign-off headers differ from each other} -body {
    llength [lsort -unique [lmap corner {GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl} {
        dict get [corners_header [file join $::root tests fixtures headers $corner.sp]] cards
    }]]
} -result 4

tcltest::test corners-50 {every include of corners.spi is a file of the kit} -body {
    set folder [weft::corners::model_folder sky130]
    set result {}
    dict for {process entry} [dict get [weft::corners::names] process] {
        foreach card [corners_spi_section $process] {
            if {[lindex $card 0] eq "include" && ![file readable [file join $folder [lindex $card 1]]]} {
                lappend result "$process: [lindex $card 1]"
            }
        }
    }
    set result
} -result {}

# Cache keys
tcltest::test corners-51 {GtKhlTtVl and GtKlhTtVl share the key tt_Tt_Vl} -body {
    list [weft::corners::key GtKhlTtVl] [weft::corners::key GtKlhTtVl]
} -result {tt_Tt_Vl tt_Tt_Vl}

tcltest::test corners-52 {the key of GtKssThVl is ss_Th_Vl, of GtKttTtVt tt_Tt_Vt} -body {
    list [weft::corners::key GtKssThVl] [weft::corners::key GtKttTtVt]
} -result {ss_Th_Vl tt_Tt_Vt}

tcltest::test corners-53 {with rc_matters the key gains the R and C names} -body {
    list [weft::corners::key GtKhlTtVl 1] [weft::corners::key GtKlhTtVl 1] [weft::corners::key GtKttTtVt 1]
} -result {tt_Tt_Vl_rhigh_clow tt_Tt_Vl_rlow_chigh tt_Tt_Vt_rtyp_ctyp}

tcltest::test corners-54 {Kttmm gives a mismatch key} -body {
    list [weft::corners::key GtKttmmTtVt] [weft::corners::key GtKttmmTtVt 1]
} -result {ttmm_Tt_Vt ttmm_Tt_Vt_rtyp_ctyp}

tcltest::test corners-55 {a bad name has no key} -body {
    weft::corners::key GtKxxTtVt
} -returnCodes error -result {corner GtKxxTtVt: Kxx is not a process name}

# The names file against the locked corner lists of the specification
set corners_all [file join $::root signoff weft_all.limits.toml]
set corners_models_all [file join $::root signoff weft_models_all.limits.toml]

# Write a text beside the scratch copies and return its path
proc corners_write {name text} {
    set path [file join $::corners_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read the locked list of all corners as text, for changed copies
set corners_channel [open $corners_all]
set corners_all_text [read $corners_channel]
close $corners_channel
unset corners_channel

tcltest::test corners-56 {the names file agrees with both locked lists of 108 corners} -body {
    list [weft::corners::check_limits $corners_all] [weft::corners::check_limits $corners_models_all]
} -result {108 108}

tcltest::test corners-57 {a names file with Khl and Klh exchanged fails at the first such corner} -body {
    set text [corners_replace {process Khl   {devices tt res high cap low  extraction hrlc}
process Klh   {devices tt res low  cap high extraction lrhc}} {process Khl   {devices tt res low  cap high extraction lrhc}
process Klh   {devices tt res high cap low  extraction hrlc}}]
    weft::corners::check_limits $corners_all [corners_write exchanged.tcl $text]
} -returnCodes error -match glob -result {corner GtKhlTlVl: */exchanged.tcl gives res low, */weft_all.limits.toml gives high}

tcltest::test corners-58 {a names file with Kll coupled to the lrhc variant fails} -body {
    set text [corners_replace {process Kll   {devices tt res low  cap low  extraction lrlc}} \
        {process Kll   {devices tt res low  cap low  extraction lrhc}}]
    weft::corners::check_limits $corners_all [corners_write coupling.tcl $text]
} -returnCodes error -match glob -result {corner GtKllTlVl: */coupling.tcl gives extraction lrhc, */weft_all.limits.toml gives lrlc}

tcltest::test corners-59 {a names file with one temperature changed fails at its first corner} -body {
    set text [corners_replace {temperature Tm 42.4} {temperature Tm 42.5}]
    weft::corners::check_limits $corners_models_all [corners_write warmer.tcl $text]
} -returnCodes error -match glob -result {corner GtKttTmVl: */warmer.tcl gives temp 42.5, */weft_models_all.limits.toml gives 42.4}

tcltest::test corners-60 {a missing names file fails with the first corner named} -body {
    weft::corners::check_limits $corners_all [file join $::corners_scratch absent.tcl]
} -returnCodes error -match glob -result {corner GtKttTlVl: cannot be checked against */weft_all.limits.toml: corner names: cannot read */absent.tcl}

tcltest::test corners-61 {a garbled names file fails with the first corner named} -body {
    set text [corners_replace "process Kss   \{devices ss res high cap high extraction hrhc\}" "process Kss   \{devices ss res high"]
    weft::corners::check_limits $corners_all [corners_write garbled.tcl $text]
} -returnCodes error -match glob -result {corner GtKttTlVl: cannot be checked against *: corner names: */garbled.tcl: *}

tcltest::test corners-62 {a names file with a supply more than the locked list fails with that corner named} -body {
    set text [corners_replace {supply Vh 1.9} "supply Vh 1.9\nsupply Vx 2.0"]
    weft::corners::check_limits $corners_all [corners_write more.tcl $text]
} -returnCodes error -match glob -result {corner GtKttTlVx: */more.tcl names it and */weft_all.limits.toml does not}

tcltest::test corners-63 {a locked list with one corner less or one twice fails with that corner named} -body {
    set start [string first {[[corner]]} $corners_all_text]
    set second [string first {[[corner]]} $corners_all_text [expr {$start + 1}]]
    set first_corner [string range $corners_all_text $start [expr {$second - 1}]]
    set fewer [corners_write fewer.toml [string replace $corners_all_text $start [expr {$second - 1}] ""]]
    set twice [corners_write twice.toml "$corners_all_text\n$first_corner"]
    list [catch {weft::corners::check_limits $fewer} message] $message \
        [catch {weft::corners::check_limits $twice} message] [string match {corner GtKttTlVl: given twice in *twice.toml} $message]
} -match glob -result {1 {corner GtKttTlVl: corners/names.tcl names it and */fewer.toml does not} 1 1}

tcltest::test corners-64 {the limits reader fails on a line it cannot read, naming the line} -body {
    set path [corners_write unread.toml [string map {{temp = -40} {temp = minus 40}} $corners_all_text]]
    weft::corners::read_limits $path
} -returnCodes error -match glob -result {limits file */unread.toml, line 11: cannot read 'temp = minus 40'}

tcltest::test corners-65 {the limits reader fails on a missing file, an empty one and a corner with no supply} -body {
    set empty [corners_write empty.toml "# nothing\nkind = \"cells\"\n"]
    set nosupply [corners_write nosupply.toml "\[\[corner\]\]\nname = \"GtKttTtVt\"\nprocess = \"tt\"\nres = \"typ\"\ncap = \"typ\"\ntemp = 27\n"]
    list [catch {weft::corners::read_limits [file join $::corners_scratch none.toml]} message] [string match {limits file */none.toml cannot be read} $message] \
        [catch {weft::corners::read_limits $empty} message] [string match {limits file */empty.toml holds no corner} $message] \
        [catch {weft::corners::check_limits $nosupply} message] [string match {*nosupply.toml: a corner has no vdd (GtKttTtVt)} $message]
} -result {1 1 1 1 1 1}

tcltest::test corners-66 {the limits reader gives each corner's keys, with the Liberty list as a list} -body {
    lindex [weft::corners::read_limits $corners_all] 0
} -result {name GtKttTlVl process tt res typ cap typ temp -40 vdd 1.7 lib build/liberty/GtKttTlVl/*.lib}

tcltest::test corners-67 {a part of the locked list keeps its header and the named corners in the list's order, as they stand} -body {
    set text [weft::corners::limits_part $corners_all {GtKffTlVh GtKttTtVt}]
    set path [corners_write part.toml $text]
    list [string range $text 0 [string first "\n" $text]] [lmap entry [weft::corners::read_limits $path] {dict get $entry name}] \
        [lindex [weft::corners::read_limits $path] 1]
} -result [list "# Every specification corner of the own cells, named as in the reference simulation flow\n" {GtKttTtVt GtKffTlVh} \
    {name GtKffTlVh process ff res low cap low temp -40 vdd 1.9 lib build/liberty/GtKffTlVh/*.lib}]

tcltest::test corners-68 {a part that names a corner the locked list does not hold fails with the corner named} -body {
    weft::corners::limits_part $corners_all {GtKttTtVt GtKttTtVx}
} -returnCodes error -match glob -result {corner GtKttTtVx: */weft_all.limits.toml does not hold it}

rename corners_write {}

rename corners_read_garbled {}
rename corners_replace {}
rename corners_devices_rc {}
rename corners_write_library {}
rename corners_header {}
rename corners_spi_section {}
