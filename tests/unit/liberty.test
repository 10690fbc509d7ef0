# Liberty writer tests

namespace eval ::liberty_test {
    variable folder [file join $::root build unit liberty]
    variable library [file join $::root tests cases cells capin.tcl]
    file delete -force $folder
    file mkdir $folder
}

# Define the capin library, and a second cell where asked
proc ::liberty_test::define {{second 0}} {
    variable library
    weft::lib::clear
    uplevel #0 [list source $library]
    if {$second} {
        define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
            -delay delay_test -power power_test -area 2.5 \
            -netlist [file join [file dirname $library] capin.spice] capin_b
        define_arc -type combinational -related_pin A -pin Y capin_b
        define_leakage -when "!A" capin_b
        define_leakage -when "A" capin_b
    }
}

# Table whose entries differ by row, column and base
proc ::liberty_test::grid {base slews loads} {
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend row [expr {$base + 0.01 * $i + 0.001 * $j}]
        }
        lappend rows $row
    }
    return $rows
}

# Axes of the rise and fall tables, of different shapes
namespace eval ::liberty_test {
    variable rise_slews {0.01 0.03 0.05 0.2}
    variable rise_loads {0.001 0.004 0.012}
    variable fall_slews {0.01 0.05 0.2}
    variable fall_loads {0.001 0.002 0.004 0.008 0.012}
    variable bases {rise {delay 0.1 transition 0.02 energy 0.3} fall {delay 0.4 transition 0.05 energy 0.6}}
}

# Measurements of one capin-like cell, every value distinct
proc ::liberty_test::cell {{offset 0}} {
    variable rise_slews
    variable rise_loads
    variable fall_slews
    variable fall_loads
    variable bases
    set arcs [dict create]
    foreach edge {rise fall} {
        set slews [set ${edge}_slews]
        set loads [set ${edge}_loads]
        set table [dict create index_1 $slews index_2 $loads]
        foreach quantity {delay transition energy} {
            dict set table $quantity [grid [expr {[dict get $bases $edge $quantity] + $offset}] $slews $loads]
        }
        dict set table centres [list [dict create target 0.4 limit 0.2 slew 0.02 load 0.0025 \
            error 0.0004 percent 0.4 quantity delay]]
        dict set table worst 0.4
        dict set table runs 31
        dict set table status ok
        dict set arcs [list A Y {} $edge] $table
    }
    set pins [dict create A [dict create \
        rise [dict create first [expr {0.00251 + $offset}] second 0.00162 full 0.00204] \
        fall [dict create first 0.00173 second 0.00291 full 0.00236] slew 0.05 load 0.004]]
    set leakage [dict create \
        !A [dict create power 0.256 power_finer 0.2561 change 0.039] \
        A [dict create power 0.414 power_finer 0.4142 change 0.048]]
    return [dict create status ok problems {} pins $pins arcs $arcs leakage $leakage]
}

# Cache of the capin library at GtKttTtVt
proc ::liberty_test::cache {{cells {}}} {
    if {[llength $cells] == 0} {
        set cells [dict create capin [cell]]
    }
    return [dict create key tt_Tt_Vt corner GtKttTtVt section Ktt temp 27 vdd 1.8 cells $cells commands 12]
}

# Write a cache and read the file back
proc ::liberty_test::write {name cache {corner GtKttTtVt}} {
    variable folder
    set path [file join $folder $name.lib]
    set left_out [weft::liberty::write_library $path $corner $cache]
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [list $path $text $left_out]
}

# One table group of a written file: template, axes and rows
proc ::liberty_test::table {text group} {
    set pattern [string map [list GROUP $group] \
        {\sGROUP \((\S+)\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);}]
    if {[llength [regexp -all $pattern $text]] != 1 || ![regexp $pattern $text -> template index_1 index_2 values]} {
        error "no single $group table in the file"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {string map {, ""} [string trim $row \"]}]
    return [dict create template $template index_1 [string map {, ""} $index_1] \
        index_2 [string map {, ""} $index_2] values $rows]
}

# One simple attribute of a written file
proc ::liberty_test::attribute {text name} {
    set values [regexp -all -inline "\\s$name : (\[^;\]+);" $text]
    if {[llength $values] != 2} {
        error "no single $name attribute in the file"
    }
    return [lindex $values 1]
}

# Whether two nested number lists agree within 1e-6
proc ::liberty_test::same {written expected} {
    if {[llength $written] != [llength $expected]} {
        return 0
    }
    foreach a $written b $expected {
        if {[llength $b] > 1 || [llength $a] > 1} {
            if {![same $a $b]} {
                return 0
            }
        } elseif {abs($a - $b) > 1e-6 * abs($b)} {
            return 0
        }
    }
    return 1
}

# Check one written table against its edge and quantity
proc ::liberty_test::check_table {text group edge quantity} {
    variable bases
    set slews [set [namespace current]::${edge}_slews]
    set loads [set [namespace current]::${edge}_loads]
    set table [table $text $group]
    set expected [grid [dict get $bases $edge $quantity] $slews $loads]
    set problems {}
    if {![same [dict get $table index_1] $slews]} {
        lappend problems "$group index_1 [dict get $table index_1]"
    }
    if {![same [dict get $table index_2] $loads]} {
        lappend problems "$group index_2 [dict get $table index_2]"
    }
    if {![same [dict get $table values] $expected]} {
        lappend problems "$group values [dict get $table values]"
    }
    return $problems
}

# Centre of a refinement table
proc ::liberty_test::centre {target slew load error percent quantity} {
    return [dict create target $target limit [expr {$target / 2}] slew $slew load $load \
        error $error percent $percent quantity $quantity]
}

# Cache of two cells and two arcs with the given centres
proc ::liberty_test::centre_cache {first second third fourth} {
    set cells [dict create]
    foreach cell {cell_one cell_two} centres [list [list $first $second] [list $third $fourth]] {
        set arcs [dict create]
        foreach edge {rise fall} centre $centres {
            dict set arcs [list A Y {} $edge] [dict create centres [list [centre 0.1 0.01 0.001 0.00001 0.1 delay] $centre]]
        }
        dict set cells $cell [dict create status ok arcs $arcs]
    }
    return [dict create key tt_Tt_Vt corner GtKttTtVt cells $cells]
}

# Worst refinement centre

tcltest::test liberty-1 {worst centre first: the first cell's rise arc} -body {
    puts "  worst centre with the worst first"
    weft::liberty::worst_centre [liberty_test::centre_cache \
        [liberty_test::centre 0.93 0.03 0.0025 0.0008 1.25 delay] \
        [liberty_test::centre 0.41 0.12 0.008 -0.0003 -0.6 transition] \
        [liberty_test::centre 0.52 0.03 0.008 0.0002 0.4 delay] \
        [liberty_test::centre 0.87 0.12 0.0025 -0.0006 -1.1 transition]]
} -result {worst refinement centre of cache tt_Tt_Vt: cell_one A->Y rise delay at slew 0.03 ns, load 0.0025 pF, +0.800 ps (+1.25 %), 0.93 of the 2.5 % or 1 ps target}

tcltest::test liberty-2 {worst centre last: the second cell's fall arc} -body {
    puts "  worst centre with the worst last"
    weft::liberty::worst_centre [liberty_test::centre_cache \
        [liberty_test::centre 0.87 0.03 0.0025 0.0008 1.25 delay] \
        [liberty_test::centre 0.41 0.12 0.008 -0.0003 -0.6 transition] \
        [liberty_test::centre 0.52 0.03 0.008 0.0002 0.4 delay] \
        [liberty_test::centre 0.93 0.12 0.0025 -0.0006 -1.1 transition]]
} -result {worst refinement centre of cache tt_Tt_Vt: cell_two A->Y fall transition at slew 0.12 ns, load 0.0025 pF, -0.600 ps (-1.10 %), 0.93 of the 2.5 % or 1 ps target}

tcltest::test liberty-3 {a cache with no centre says so and prints no zero} -body {
    puts "  worst centre of a cache without centres"
    set empty [dict create key tt_Tt_Vl corner GtKhlTtVl cells [dict create \
        cell_one [dict create status ok arcs [dict create {A Y {} rise} [dict create centres {}]]] \
        cell_two [dict create status ok arcs {}]]]
    set line [weft::liberty::worst_centre $empty]
    list $line [regexp {0\.0|\+0} $line]
} -result {{no refinement centre in cache tt_Tt_Vl} 0}

# Supplies, pins and tables of the written file

tcltest::test liberty-4 {the supplies are VDD at the corner's voltage and VSS at 0} -body {
    puts "  writing capin at GtKttTtVt"
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text left_out
    list [regexp -all {\n  voltage_map \(VDD, 1\.8\);\n} $text] [regexp -all {\n  voltage_map \(VSS, 0\);\n} $text] \
        [regexp -all {voltage_map} $text] [liberty_test::attribute $text nom_voltage] $left_out
} -result {1 1 2 1.8 {}}

tcltest::test liberty-5 {VPWR and VPB are on VDD, VGND and VNB on VSS} -body {
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text
    lmap pin {VPWR VPB VGND VNB} {
        if {![regexp [string map [list PIN $pin] {pg_pin \(PIN\) \{([^\}]*)\}}] $text -> body]} {
            return "no pg_pin $pin"
        }
        list $pin [regexp -inline {voltage_name : \S+;} $body] [regexp -inline {pg_type : \S+;} $body]
    }
} -result {{VPWR {{voltage_name : VDD;}} {{pg_type : primary_power;}}} {VPB {{voltage_name : VDD;}} {{pg_type : nwell;}}} {VGND {{voltage_name : VSS;}} {{pg_type : primary_ground;}}} {VNB {{voltage_name : VSS;}} {{pg_type : pwell;}}}}

tcltest::test liberty-6 {pin capacitances: rise and fall charge to the threshold, mean of the full-swing charges} -body {
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text
    # Rise first 2.51 fF, fall first 1.73 fF, full (2.04 + 2.36) / 2 = 2.20 fF
    list [liberty_test::attribute $text rise_capacitance] [liberty_test::attribute $text fall_capacitance] \
        [liberty_test::attribute $text capacitance]
} -result {0.00251 0.00173 0.0022}

tcltest::test liberty-7 {cell_rise holds the rise delays and cell_fall the fall delays, on their own axes} -body {
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text
    concat [liberty_test::check_table $text cell_rise rise delay] [liberty_test::check_table $text cell_fall fall delay]
} -result {}

tcltest::test liberty-8 {rise_transition and fall_transition hold the transitions of their edges} -body {
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text
    concat [liberty_test::check_table $text rise_transition rise transition] \
        [liberty_test::check_table $text fall_transition fall transition]
} -result {}

tcltest::test liberty-9 {rise_power and fall_power hold the energies of their edges} -body {
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text
    concat [liberty_test::check_table $text rise_power rise energy] [liberty_test::check_table $text fall_power fall energy]
} -result {}

tcltest::test liberty-10 {each table sits on a template of its own shape and kind} -body {
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text
    set result {}
    foreach group {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set template [dict get [liberty_test::table $text $group] template]
        set pattern [string map [list TEMPLATE $template] \
            {\n  (lu_table_template|power_lut_template) \(TEMPLATE\) \{[^\}]*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);}]
        if {![regexp $pattern $text -> kind index_1 index_2]} {
            lappend result "$group: no template $template"
            continue
        }
        lappend result [list $group $template $kind [llength [split $index_1 ,]] [llength [split $index_2 ,]]]
    }
    set result
} -result {{cell_rise delay_test_4x3 lu_table_template 4 3} {cell_fall delay_test_3x5 lu_table_template 3 5} {rise_transition delay_test_4x3 lu_table_template 4 3} {fall_transition delay_test_3x5 lu_table_template 3 5} {rise_power power_test_4x3 power_lut_template 4 3} {fall_power power_test_3x5 power_lut_template 3 5}}

tcltest::test liberty-11 {leakage_power for each state and cell_leakage_power their mean} -body {
    liberty_test::define
    lassign [liberty_test::write capin [liberty_test::cache]] path text
    # (0.256 + 0.414) / 2 = 0.335 nW
    set states [regexp -all -inline {leakage_power \(\) \{\s*when : "([^"]*)";\s*value : ([^;]+);\s*\}} $text]
    list [lmap {match when value} $states {list $when $value}] [liberty_test::attribute $text cell_leakage_power]
} -result {{{!A 0.256} {A 0.414}} 0.335}

tcltest::test liberty-12 {the header names the cache, its run and the commit} -body {
    liberty_test::define
    set path [file join $liberty_test::folder commit.lib]
    weft::liberty::write_library $path GtKttTtVt [liberty_test::cache] 0123456789ab
    set channel [open $path]
    set line [gets $channel]
    close $channel
    set line
} -result {/* NLDM view written by bin/weft from the measurement cache tt_Tt_Vt, run at corner GtKttTtVt (section Ktt), commit 0123456789ab. */}

# Caches that do not fit the corner or the library

tcltest::test liberty-13 {a cache measured at another voltage fails} -body {
    puts "  caches that do not fit"
    liberty_test::define
    liberty_test::write voltage [dict replace [liberty_test::cache] vdd 1.7]
} -returnCodes error -result {cache tt_Tt_Vt was measured at 1.7 V, 27 C, not at GtKttTtVt}

tcltest::test liberty-14 {a cache measured at another temperature fails} -body {
    liberty_test::define
    liberty_test::write temperature [dict replace [liberty_test::cache] temp 42.4]
} -returnCodes error -result {cache tt_Tt_Vt was measured at 1.8 V, 42.4 C, not at GtKttTtVt}

tcltest::test liberty-15 {a cache of the typical corner written for a slow one fails} -body {
    liberty_test::define
    liberty_test::write devices [liberty_test::cache] GtKssTtVt
} -returnCodes error -result {cache tt_Tt_Vt was measured for other devices, temperature or supply than GtKssTtVt, whose cache is ss_Tt_Vt}

tcltest::test liberty-16 {a cache of the right devices written for another supply fails} -body {
    liberty_test::define
    liberty_test::write supply [liberty_test::cache] GtKttTtVl
} -returnCodes error -result {cache tt_Tt_Vt was measured for other devices, temperature or supply than GtKttTtVl, whose cache is tt_Tt_Vl}

tcltest::test liberty-17 {a cache that holds no supply fails} -body {
    liberty_test::define
    liberty_test::write no_supply [dict remove [liberty_test::cache] vdd]
} -returnCodes error -result {the measurement cache for GtKttTtVt holds no vdd}

tcltest::test liberty-18 {a cache without one of the cells fails and names it} -body {
    liberty_test::define 1
    liberty_test::write missing [liberty_test::cache]
} -returnCodes error -result {cache tt_Tt_Vt holds no measurement of capin_b}

tcltest::test liberty-19 {a failed cell is left out and returned with its problems} -body {
    liberty_test::define 1
    set broken [dict replace [liberty_test::cell] status failed \
        problems {{A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %) at slew 1.375 ns, load 0.425 pF, with 24 and 9 points}}]
    lassign [liberty_test::write left_out [liberty_test::cache [dict create capin $broken capin_b [liberty_test::cell 0.05]]]] \
        path text left_out
    list $left_out [regexp {cell \(capin\)} $text] [regexp {cell \(capin_b\)} $text] [liberty_test::attribute $text rise_capacitance]
} -result {{capin {{A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %) at slew 1.375 ns, load 0.425 pF, with 24 and 9 points}}} 0 1 0.05251}

tcltest::test liberty-20 {a cell marked ok with a failed arc is left out too} -body {
    liberty_test::define 1
    set measured [liberty_test::cell]
    dict set measured arcs {A Y {} rise} status {a centre misses interpolation by 2.2 ps (5.4 %) at slew 0.03 ns, load 0.0025 pF, with 24 and 3 points}
    lassign [liberty_test::write arc_failed [liberty_test::cache [dict create capin $measured capin_b [liberty_test::cell 0.05]]]] \
        path text left_out
    list $left_out [regexp {cell \(capin\)} $text]
} -result {{capin {{A->Y when '' rise: a centre misses interpolation by 2.2 ps (5.4 %) at slew 0.03 ns, load 0.0025 pF, with 24 and 3 points}}} 0}

tcltest::test liberty-21 {a table row one value short fails and names the cell, arc and slew} -body {
    liberty_test::define
    set measured [liberty_test::cell]
    dict set measured arcs {A Y {} fall} transition \
        [lreplace [dict get $measured arcs {A Y {} fall} transition] 1 1 {0.51 0.511 0.512 0.513}]
    liberty_test::write short [liberty_test::cache [dict create capin $measured]]
} -returnCodes error -result {capin A->Y when '' fall: transition at slew 0.05 ns has 4 values for 5 loads}

tcltest::test liberty-22 {a value that is not a number fails and names the cell, arc and point} -body {
    liberty_test::define
    set measured [liberty_test::cell]
    set rows [dict get $measured arcs {A Y {} rise} energy]
    lset rows 3 2 NaN
    dict set measured arcs {A Y {} rise} energy $rows
    liberty_test::write nan [liberty_test::cache [dict create capin $measured]]
} -returnCodes error -result {capin A->Y when '' rise: energy at slew 0.2 ns, load 0.012 pF: NaN is not a finite number}

tcltest::test liberty-23 {a table that stops short of the template's last load fails} -body {
    liberty_test::define
    set measured [liberty_test::cell]
    dict set measured arcs {A Y {} rise} index_2 {0.001 0.004 0.01}
    liberty_test::write axis [liberty_test::cache [dict create capin $measured]]
} -returnCodes error -result {capin A->Y when '' rise: index_2 runs from 0.001 to 0.01, not over the delay_test axis from 0.001 to 0.012}

tcltest::test liberty-24 {a missing leakage state fails and names it} -body {
    liberty_test::define
    set measured [liberty_test::cell]
    dict unset measured leakage A
    liberty_test::write leakage [liberty_test::cache [dict create capin $measured]]
} -returnCodes error -result {capin leakage when 'A': the cache holds no leakage/A/power}

tcltest::test liberty-25 {a missing falling receiver charge fails and names the pin} -body {
    liberty_test::define
    set measured [liberty_test::cell]
    dict unset measured pins A fall
    liberty_test::write receiver [liberty_test::cache [dict create capin $measured]]
} -returnCodes error -result {capin pin A: the cache holds no pins/A/fall/first}

tcltest::test liberty-26 {a missing arc edge fails and names the arc} -body {
    liberty_test::define
    set measured [liberty_test::cell]
    dict unset measured arcs {A Y {} fall}
    liberty_test::write arc [liberty_test::cache [dict create capin $measured]]
} -returnCodes error -result {capin A->Y when '' fall: the cache holds no arcs/A Y {} fall}

# Readers

# Run a command and give its exit code and output
proc ::liberty_test::run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code != 0} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            error "$args: $output"
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

tcltest::test liberty-27 {OpenSTA reads the written file with no warning or error and reports the cell} -body {
    puts "  OpenSTA reads the written file"
    liberty_test::define
    lassign [liberty_test::write sta [liberty_test::cache]] path
    set script [file join $liberty_test::folder sta.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $path"
    puts $channel "report_lib_cell weft__GtKttTtVt/capin"
    close $channel
    lassign [liberty_test::run sta -no_init -no_splash -exit $script] code output
    set complaints [lsearch -all -inline -regexp [split $output \n] {Warning|Error}]
    list $code $complaints [regexp -line {^Cell capin$} $output] [regexp -line {^ A input} $output] \
        [regexp -line {^ Y output function=!A$} $output] [regexp -line {^\s+A -> Y$} $output]
} -result {0 {} 1 1 1 1}

tcltest::test liberty-28 {Yosys reads the written file} -body {
    puts "  Yosys reads the written file"
    liberty_test::define
    lassign [liberty_test::write yosys [liberty_test::cache]] path
    lassign [liberty_test::run yosys -q -p "read_liberty -lib $path"] code output
    list $code [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
} -result {0 {}}

tcltest::test liberty-29 {ABC reads tables of two shapes without its template size assertion} -body {
    puts "  ABC reads the written file"
    liberty_test::define
    lassign [liberty_test::write abc [liberty_test::cache]] path
    lassign [liberty_test::run yosys-abc -c "read_lib -w $path"] code output
    list $code [regexp {Parsing finished successfully} $output] [regexp {has 1 cells} $output] \
        [regexp {(?i)assert|error} $output]
} -result {0 1 1 0}

tcltest::test liberty-40 {tables of one size on other axes get templates of their own, and equal axes share one} -body {
    set shapes [dict create]
    set names [list \
        [weft::liberty::shape_template shapes delay_x1 delay {0.01 0.1} {0.001 0.01}] \
        [weft::liberty::shape_template shapes delay_x1 delay {0.01 0.2} {0.001 0.01}] \
        [weft::liberty::shape_template shapes delay_x1 delay {0.01 0.1} {0.001 0.01}] \
        [weft::liberty::shape_template shapes delay_x1 delay {0.01 0.1} {0.001 0.02}]]
    list $names [dict get $shapes delay_x1_2x2_2 index_1] [dict get $shapes delay_x1_2x2_3 index_2]
} -result {{delay_x1_2x2 delay_x1_2x2_2 delay_x1_2x2 delay_x1_2x2_3} {0.01 0.2} {0.001 0.02}}

# Areas from a library LEF
tcltest::test liberty-41 {the area comes from the named macro, not from one whose name it begins} -body {
    set lef [file join $::root tests cases cells two_macros.lef]
    list [weft::liberty::lef_area capin_1 $lef] [weft::liberty::lef_area capin_12 $lef]
} -result {3.7536 15.0144}

tcltest::test liberty-42 {a macro missing from the LEF fails and names the cell} -body {
    weft::liberty::lef_area capin_2 [file join $::root tests cases cells two_macros.lef]
} -returnCodes error -match glob -result {capin_2: LEF */two_macros.lef holds no macro capin_2}

tcltest::test liberty-43 {a macro without SIZE, or with a garbled one, fails} -body {
    set lef [file join $::root tests cases cells two_macros.lef]
    list [catch {weft::liberty::lef_area capin_nosize $lef} first] [string match "capin_nosize: macro capin_nosize in LEF * gives no SIZE" $first] \
        [catch {weft::liberty::lef_area capin_garbled $lef} second] [string match "capin_garbled: macro capin_garbled in LEF * gives no SIZE" $second]
} -result {1 1 1 1}

tcltest::test liberty-44 {a missing LEF fails} -body {
    weft::liberty::lef_area capin_1 [file join $::root tests cases cells absent.lef]
} -returnCodes error -match glob -result {capin_1: no LEF */absent.lef to take the area from}

# Slew and load limits
tcltest::test liberty-45 {the slew limit is the end of the slew axis, on the library and on each input, and a load that no slew reaches it at is the last index} -body {
    liberty_test::define
    lassign [liberty_test::write limits [liberty_test::cache]] path text
    set check [weft::liberty::check_limits [weft::libread::read $path]]
    list [liberty_test::attribute $text default_max_transition] [liberty_test::attribute $text max_transition] \
        [liberty_test::attribute $text max_capacitance] [dict get $check problems]
} -result {0.2 0.2 0.012 {}}

tcltest::test liberty-46 {the crossing load by hand, on a grid value and just either side of the last value} -body {
    set loads {0.001 0.004 0.012}
    list [weft::liberty::crossing_load $loads {0.05 0.1 0.3} 0.2 row] \
        [weft::liberty::crossing_load $loads {0.05 0.2 0.3} 0.2 row] \
        [format %.9f [weft::liberty::crossing_load $loads {0.05 0.1 0.2000001} 0.2 row]] \
        [weft::liberty::crossing_load $loads {0.05 0.1 0.1999999} 0.2 row]
} -result {0.008 0.004 0.011999992 {}}

tcltest::test liberty-47 {a row at the limit from the first load, or with a value missing, fails} -body {
    list [catch {weft::liberty::crossing_load {0.001 0.004} {0.2 0.3} 0.2 row} first] $first \
        [catch {weft::liberty::crossing_load {0.001 0.004 0.012} {0.05 0.1} 0.2 row} second] $second
} -result {1 {row is 0.2 ns at the first load, 0.001 pF, and already reaches the 0.2 ns slew limit} 1 {row has 2 values for 3 loads}}

tcltest::test liberty-48 {max_capacitance is the least crossing of rise and fall, whichever edge holds it, and the written file agrees} -body {
    liberty_test::define
    set results {}
    foreach {name rise fall} {
        fall_least {0.05 0.1 0.3} {0.05 0.1 0.15 0.25 0.3}
        rise_least {0.05 0.16 0.26} {0.05 0.1 0.15 0.18 0.23}
    } {
        set measured [liberty_test::cell]
        foreach edge {rise fall} {
            set rows [dict get $measured arcs [list A Y {} $edge] transition]
            dict set measured arcs [list A Y {} $edge] transition [lreplace $rows end end [set $edge]]
        }
        lassign [liberty_test::write $name [liberty_test::cache [dict create capin $measured]]] path text
        lappend results [liberty_test::attribute $text max_capacitance] \
            [dict get [weft::liberty::check_limits [weft::libread::read $path]] problems]
    }
    set results
} -result {0.006 {} 0.0072 {}}

tcltest::test liberty-49 {a load limit is cut down, never rounded up, to six digits, and a value that is not positive fails} -body {
    list [weft::liberty::floor_digits 0.21923199] [weft::liberty::floor_digits 0.2192314] [weft::liberty::floor_digits 0.3] \
        [weft::liberty::floor_digits 1.25e-5] [catch {weft::liberty::floor_digits 0} message] $message \
        [catch {weft::liberty::floor_digits fast}]
} -result {0.219231 0.219231 0.3 1.25e-05 1 {0 is not a positive number} 1}

tcltest::test liberty-50 {the library's slew limit is the earliest end of its cells' slew axes, in either order} -body {
    liberty_test::define
    weft::lib::define_template -type delay -index_1 {0.01 0.05 0.15} -index_2 {0.001 0.004 0.012} delay_short
    weft::lib::define_template -type power -index_1 {0.01 0.05 0.15} -index_2 {0.001 0.004 0.012} power_short
    weft::lib::define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
        -delay delay_short -power power_short -area 2.5 capin_short
    list [weft::liberty::slew_limit {capin capin_short}] [weft::liberty::slew_limit {capin_short capin}] \
        [weft::liberty::slew_limit capin] [catch {weft::liberty::slew_limit {capin absent}} message] $message
} -result {0.15 0.15 0.2 1 {no cell absent in the library description}}
