# Corner characterisation of the test library

namespace eval ::char_test {
    variable folder [file join $::root build unit char]
    variable cells [file join $::root tests cases cells]
}
file delete -force $::char_test::folder
file mkdir $::char_test::folder

# Load the test library, with extra definitions where asked
proc ::char_test::library {{extra ""}} {
    variable cells
    weft::lib::clear
    foreach path [lsort [glob -directory $cells *.tcl]] {
        uplevel #0 [list source $path]
    }
    if {$extra ne ""} {
        uplevel #0 $extra
    }
}

# Characterise a corner into a folder of its own and read the cache back
proc ::char_test::corner {corner} {
    variable folder
    library
    set key [weft::char::char_corner $corner -folder [file join $folder $corner]]
    return [list $key [weft::char::read_cache [file join $folder $corner $key cache.dict]]]
}

# Listed leakage states and arc edges of each cell in the library
proc ::char_test::listed {} {
    set result {}
    foreach cell [weft::lib::selected] {
        set settings [dict get $weft::lib::cells $cell]
        set states [lmap state [dict get $settings leakage] {dict get $state when}]
        set arcs {}
        foreach arc [dict get $settings arcs] {
            foreach edge {rise fall} {
                lappend arcs [weft::lib::arc_key $arc $edge]
            }
        }
        lappend result $cell [list [lsort $states] [lsort $arcs]]
    }
    return $result
}

# What a cache holds of the same
proc ::char_test::cached {cache} {
    set result {}
    dict for {cell measured} [dict get $cache cells] {
        lappend result $cell [list [lsort [dict keys [dict get $measured leakage]]] [lsort [dict keys [dict get $measured arcs]]]]
    }
    return $result
}

tcltest::test char-1 {GtKttTtVt is cached under tt_Tt_Vt with every listed leakage state and arc edge} -body {
    lassign [char_test::corner GtKttTtVt] key cache
    list $key [dict get $cache key] [dict get $cache corner] [dict get $cache vdd] \
        [expr {[char_test::cached $cache] eq [char_test::listed]}] [dict keys [dict get $cache cells]]
} -result {tt_Tt_Vt tt_Tt_Vt GtKttTtVt 1.8 1 {capin swinv swtri}}

tcltest::test char-2 {GtKhlTtVl is cached under tt_Tt_Vl with every listed leakage state and arc edge} -body {
    lassign [char_test::corner GtKhlTtVl] key cache
    list $key [dict get $cache key] [dict get $cache corner] [dict get $cache vdd] \
        [expr {[char_test::cached $cache] eq [char_test::listed]}] [dict keys [dict get $cache cells]]
} -result {tt_Tt_Vl tt_Tt_Vl GtKhlTtVl 1.7 1 {capin swinv swtri}}

# Read a cache that char-1 or char-2 wrote
proc ::char_test::read {corner key} {
    variable folder
    weft::char::read_cache [file join $folder $corner $key cache.dict]
}

# Figures in the cache that char-2 wrote, against the hand checks of the test cells
tcltest::test char-3 {the tt_Tt_Vl cache holds capin's 2 fF, its zero delay and 1.7 V squared over 1 Mohm} -body {
    set cache [char_test::read GtKhlTtVl tt_Tt_Vl]
    set capin [dict get $cache cells capin]
    set delays [concat {*}[dict get $capin arcs {A Y {} rise} delay] {*}[dict get $capin arcs {A Y {} fall} delay]]
    list [expr {abs([dict get $capin pins A rise first] - 0.002) < 2e-5}] \
        [expr {abs([dict get $capin pins A fall full] - 0.002) < 2e-5}] \
        [expr {[tcl::mathfunc::max {*}[lmap delay $delays {expr {abs($delay)}}]] < 0.001}] \
        [expr {abs([dict get $capin leakage !A power] - 2890.0) < 2.89}] \
        [dict get $capin status] [dict get $cache cells swinv status] [dict get $cache cells swtri status]
} -result {1 1 1 1 ok ok ok}

tcltest::test char-4 {a cell with a missing netlist fails the corner naming the cell, and no cache is written} -body {
    char_test::library {
        define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
            -delay delay_test -power power_test -area 1.5 \
            -netlist [file join $::char_test::folder none.spice] nonet
        define_arc -type combinational -related_pin A -pin Y nonet
    }
    set folder [file join $::char_test::folder missing]
    set code [catch {weft::char::char_corner GtKttTtVt -folder $folder} message]
    list $code $message [file exists [file join $folder tt_Tt_Vt cache.dict]]
} -match glob -result {1 {nonet: no netlist */build/unit/char/none.spice (extract the cells first)} 0}

tcltest::test char-5 {a measurement that fails stops the corner naming the cell, the arc and the point, and no cache is written} -body {
    char_test::library {
        define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
            -delay delay_test -power power_test -area 1.5 \
            -netlist [file join $::char_test::cells stuck.spice] stuck
        define_arc -type combinational -related_pin A -pin Y stuck
    }
    set folder [file join $::char_test::folder failed]
    set code [catch {weft::char::char_corner GtKttTtVt -folder $folder -cells stuck} message]
    list $code $message [file exists [file join $folder tt_Tt_Vt cache.dict]]
} -match glob -result {1 {stuck A->Y rise at slew 0.01 ns, load 0.001 pF: ngspice: Error: measure  t_out  when(WHEN) : out of interval*} 0}

# Run time after the input ramp, from the nearest point already run
proc ::char_test::settle {slew load known} {
    format %.4g [weft::char::settle_time $slew $load $known]
}

tcltest::test char-6 {the first point runs 1 ns after its ramp} -body {
    char_test::settle 0.05 0.004 {}
} -result 1e-09

tcltest::test char-7 {the nearest load gives the run time, nearer first} -body {
    char_test::settle 0.05 0.005 {{0.05 0.004} {delay 0.1 transition 0.2} {0.05 0.012} {delay 0.3 transition 0.6}}
} -result 2.625e-09

tcltest::test char-8 {the nearest load gives the run time, nearer last} -body {
    char_test::settle 0.05 0.005 {{0.05 0.012} {delay 0.3 transition 0.6} {0.05 0.004} {delay 0.1 transition 0.2}}
} -result 2.625e-09

tcltest::test char-9 {on one load the nearest slew gives the run time, in both orders} -body {
    list [char_test::settle 0.15 0.004 {{0.01 0.004} {delay 0.1 transition 0.2} {0.2 0.004} {delay 0.3 transition 0.5}}] \
        [char_test::settle 0.15 0.004 {{0.2 0.004} {delay 0.3 transition 0.5} {0.01 0.004} {delay 0.1 transition 0.2}}]
} -result {5.3e-09 5.3e-09}

tcltest::test char-10 {a lighter load keeps the run time of its neighbour, and a negative delay counts as zero} -body {
    list [char_test::settle 0.05 0.002 {{0.05 0.004} {delay 0.1 transition 0.2}}] \
        [char_test::settle 0.05 0.004 {{0.05 0.004} {delay -0.1 transition 0.2}}]
} -result {2.1e-09 2e-09}

tcltest::test char-11 {a run lasts at least 0.2 ns after its ramp} -body {
    char_test::settle 0.05 0.004 {{0.05 0.004} {delay 0.001 transition 0.001}}
} -result 2e-10

# A cell whose leakage gmin makes at every step of the ladder: its arcs are
# measured, and the cell is failed with the leakage problem, so the Liberty
# leaves it out with that problem named
tcltest::test char-12 {a leakage state that the gmin ladder can't confirm fails the cell, and the Liberty leaves it out} -body {
    puts "  characterise gminleak, whose leakage gmin makes"
    char_test::library {
        define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
            -delay delay_test -power power_test -area 1.5 \
            -netlist [file join $::char_test::cells gminleak.spice] gminleak
        define_arc -type combinational -related_pin A -pin Y gminleak
        define_leakage -when "!A" gminleak
    }
    set folder [file join $char_test::folder gminleak]
    set key [weft::char::char_corner GtKttTtVt -cells {gminleak} -folder $folder]
    set cache [weft::char::read_cache [file join $folder $key cache.dict]]
    set measured [dict get $cache cells gminleak]
    set weft::lib::order [weft::lib::selected {gminleak}]
    set left_out [weft::liberty::write_library [file join $folder gminleak.lib] GtKttTtVt $cache test]
    list [dict get $measured status] [dict size [dict get $measured arcs]] [dict keys [dict get $measured leakage]] \
        [string match {leakage when !A: no gmin from 1e-16 to 1e-20 gives a value that the next two confirm within 5.0 %: 3.24e-07 nW at 1e-16,*} \
            [lindex [dict get $measured problems] 0]] \
        [dict keys $left_out] [string match {*leakage when !A: no gmin*} [dict get $left_out gminleak]]
} -result {failed 2 {} 1 gminleak 1}

weft::lib::clear
