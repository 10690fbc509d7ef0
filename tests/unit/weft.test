# Command line tests

namespace eval ::weft_test {
    variable folder [file join $::root build unit weft]
    variable command [file join $::root bin weft]
    variable cases [file join $::root tests cases cells]
    variable capin [file join $cases capin.tcl]
    file delete -force $folder
    file mkdir $folder
}

# Run bin/weft and give its exit code and output
proc ::weft_test::run {args} {
    variable command
    set code [catch {exec [info nameofexecutable] $command {*}$args 2>@1} output options]
    if {$code != 0} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "weft $args: $output"
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# Write a file under the scratch folder
proc ::weft_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Library description of one capin-like cell on a given netlist
proc ::weft_test::library {name netlist} {
    variable cases
    return [write $name.tcl [string map [list NETLIST [list $netlist] CASES [list $cases]] {
source [file join CASES capin.tcl]
define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
    -delay delay_test -power power_test -area 1.5 -netlist NETLIST capin_b
define_arc -type combinational -related_pin A -pin Y capin_b
define_leakage -when "!A" capin_b
define_leakage -when "A" capin_b
}]]
}

# Measurements of a capin-like cell on the template's grid
proc ::weft_test::cell {status problems target} {
    set slews {0.01 0.05 0.2}
    set loads {0.001 0.004 0.012}
    set arcs [dict create]
    foreach edge {rise fall} base {0.1 0.2} {
        set table [dict create index_1 $slews index_2 $loads]
        foreach quantity {delay transition energy} offset {0 0.3 0.6} scale {1 0.1 1} {
            dict set table $quantity [lmap slew $slews {
                lmap load $loads {expr {($base + $offset + $slew + $load) * $scale}}
            }]
        }
        dict set table centres [list [dict create target $target limit [expr {$target / 2}] \
            slew 0.03 load 0.0025 error 0.0004 percent 0.9 quantity delay]]
        dict set table worst $target
        dict set table runs 17
        dict set table status ok
        dict set arcs [list A Y {} $edge] $table
    }
    return [dict create status $status problems $problems \
        pins {A {rise {first 0.0025 second 0.0017 full 0.0021} fall {first 0.0018 second 0.0026 full 0.0023}}} \
        arcs $arcs leakage {!A {power 0.25 power_finer 0.2501 change 0.04} A {power 0.41 power_finer 0.4102 change 0.05}}]
}

# Usage

tcltest::test weft-1 {no arguments: exit 2 with the usage} -body {
    puts "  bin/weft with no arguments"
    lassign [weft_test::run] code output
    list $code [regexp {^usage: weft char CORNER} $output] [regexp {weft rules CORNER} $output]
} -result {2 1 1}

tcltest::test weft-2 {an unknown command: exit 2 with the usage} -body {
    puts "  bin/weft with an unknown command"
    lassign [weft_test::run measure GtKttTtVt] code output
    list $code [regexp {^usage: weft char CORNER} $output]
} -result {2 1}

tcltest::test weft-3 {an option without its value: exit 2 with the usage} -body {
    lassign [weft_test::run key GtKttTtVt -library] code output
    list $code [regexp {^usage: weft char CORNER} $output]
} -result {2 1}

tcltest::test weft-4 {an unknown option: exit 2 with the usage} -body {
    lassign [weft_test::run key GtKttTtVt -cells capin] code output
    list $code [regexp {^usage: weft char CORNER} $output]
} -result {2 1}

# Cache keys

tcltest::test weft-5 {GtKhlTtVl and GtKlhTtVl share the key tt_Tt_Vl} -body {
    puts "  cache keys of the RC corners"
    list [weft_test::run key GtKhlTtVl -library $weft_test::capin] [weft_test::run key GtKlhTtVl -library $weft_test::capin]
} -result {{0 tt_Tt_Vl} {0 tt_Tt_Vl}}

tcltest::test weft-6 {a netlist with a PDK resistor puts the RC names into the key} -body {
    set netlist [weft_test::write passive.spice "* capin with a PDK resistor\n.subckt capin_b A Y VPWR VGND VPB VNB\nr_in A B sky130_fd_pr__res_generic_po w=0.33 l=1\n.ends capin_b\n"]
    set library [weft_test::library passive $netlist]
    list [weft_test::run key GtKhlTtVl -library $library] [weft_test::run key GtKlhTtVl -library $library]
} -result {{0 tt_Tt_Vl_rhigh_clow} {0 tt_Tt_Vl_rlow_chigh}}

tcltest::test weft-7 {a missing netlist fails the key and names it} -body {
    set netlist [file join $weft_test::folder absent.spice]
    set library [weft_test::library absent $netlist]
    lassign [weft_test::run key GtKttTtVt -library $library] code output
    list $code [string match "weft key: capin_b: no netlist $netlist *" $output]
} -result {1 1}

tcltest::test weft-8 {a garbled corner name exits 1 and names it} -body {
    puts "  garbled corner names"
    list [weft_test::run key GtKttTtV -library $weft_test::capin] [weft_test::run key GtKttTtVx -library $weft_test::capin]
} -result {{1 {weft key: corner GtKttTtV is not a name of the form GtKttTtVt}} {1 {weft key: corner GtKttTtVx: Vx is not a supply name}}}

# Make rules

tcltest::test weft-9 {rules: one cache rule for each key, a Liberty rule for each corner} -body {
    puts "  make rules of three corners"
    lassign [weft_test::run rules GtKttTtVt GtKhlTtVl GtKlhTtVl -library $weft_test::capin] code output
    set targets [lmap line [split $output \n] {
        expr {[regexp {^(\S+):(.*)$} $line -> target prerequisites] ? [list $target [lindex $prerequisites 0]] : [continue]}
    }]
    list $code $targets [llength [lsearch -all [split $output \n] "\t\$(LAUNCH) bin/weft char *"]] \
        [llength [lsearch -all [split $output \n] "\tbin/weft lib *"]]
} -result {0 {{build/char/tt_Tt_Vt/cache.dict tests/cases/cells/capin.spice} {build/liberty/GtKttTtVt/weft__GtKttTtVt.lib build/char/tt_Tt_Vt/cache.dict} {build/char/tt_Tt_Vl/cache.dict tests/cases/cells/capin.spice} {build/liberty/GtKhlTtVl/weft__GtKhlTtVl.lib build/char/tt_Tt_Vl/cache.dict} {build/liberty/GtKlhTtVl/weft__GtKlhTtVl.lib build/char/tt_Tt_Vl/cache.dict}} 2 3}

tcltest::test weft-10 {rules pass a library other than the default on to each recipe} -body {
    lassign [weft_test::run rules GtKhlTtVl -library $weft_test::capin] code output
    list $code [lsearch -all -inline [split $output \n] "\t*"]
} -result [list 0 [list "\t\$(LAUNCH) bin/weft char GtKhlTtVl -library $weft_test::capin" \
    "\tbin/weft lib GtKhlTtVl -ccs -library $weft_test::capin"]]

tcltest::test weft-11 {rules with a garbled corner exit 1 and print no partial rule} -body {
    lassign [weft_test::run rules GtKttTtVt GtKtlTtVl -library $weft_test::capin] code output
    list $code $output
} -result {1 {weft rules: corner GtKtlTtVl: Ktl is not a process name}}

tcltest::test weft-12 {rules without a corner: exit 2 with the usage} -body {
    lassign [weft_test::run rules -library $weft_test::capin] code output
    list $code [regexp {^usage: weft char CORNER} $output]
} -result {2 1}

# Liberty from a cache

tcltest::test weft-13 {lib on a corner whose cache is missing exits 1 and names the cache} -body {
    puts "  bin/weft lib without a cache"
    set caches [file join $weft_test::folder empty]
    lassign [weft_test::run lib GtKffTlVh -library $weft_test::capin -folder $caches \
        -o [file join $weft_test::folder empty_lib weft__GtKffTlVh.lib]] code output
    list $code [string match "*[file join $caches ff_Tl_Vh cache.dict]*" $output] \
        [file exists [file join $weft_test::folder empty_lib]]
} -result {1 1 0}

tcltest::test weft-14 {lib writes the Liberty, the left-out list and the worst centre} -body {
    puts "  bin/weft lib from a written cache"
    set netlist [file join $weft_test::cases capin.spice]
    set library [weft_test::library two $netlist]
    set caches [file join $weft_test::folder char]
    set problem {A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %) at slew 0.125 ns, load 0.008 pF, with 24 and 9 points}
    set cache [dict create key tt_Tt_Vt corner GtKttTtVt section Ktt temp 27 vdd 1.8 commands 4 cells [dict create \
        capin [weft_test::cell failed [list $problem] 1.7] capin_b [weft_test::cell ok {} 0.6]]]
    weft::char::write_cache [file join $caches tt_Tt_Vt cache.dict] $cache
    set output_path [file join $weft_test::folder lib GtKttTtVt weft__GtKttTtVt.lib]
    lassign [weft_test::run lib GtKttTtVt -library $library -folder $caches -o $output_path] code output
    set channel [open [file join [file dirname $output_path] left_out.txt]]
    set left_out_text [read $channel]
    close $channel
    set channel [open $output_path]
    set text [read $channel]
    close $channel
    list $code [split $output \n] $left_out_text [regexp {cell \(capin\)} $text] [regexp {cell \(capin_b\)} $text]
} -result [list 0 [list \
    {worst refinement centre of cache tt_Tt_Vt: capin A->Y rise delay at slew 0.03 ns, load 0.0025 pF, +0.400 ps (+0.90 %), 1.70 of the 2.5 % or 1 ps target} \
    {left out capin at GtKttTtVt: A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %) at slew 0.125 ns, load 0.008 pF, with 24 and 9 points} \
    "wrote [file join $weft_test::folder lib GtKttTtVt weft__GtKttTtVt.lib]"] \
    "capin/GtKttTtVt: A->Y when '' fall: a centre misses interpolation by 2.5 ps (6.1 %) at slew 0.125 ns, load 0.008 pF, with 24 and 9 points\n" \
    0 1]

tcltest::test weft-15 {lib with a garbled corner exits 1} -body {
    lassign [weft_test::run lib GtKttTtvt -library $weft_test::capin -folder [file join $weft_test::folder char]] code output
    list $code $output
} -result {1 {weft lib: corner GtKttTtvt is not a name of the form GtKttTtVt}}

tcltest::test weft-16 {lib with an option that lacks its value exits 2 with the usage} -body {
    lassign [weft_test::run lib GtKttTtVt -ccs -cells] code output
    list $code [string match "usage: weft char*" $output]
} -result {2 1}

tcltest::test weft-17 {lib with a cell that is not defined exits 1 and names it} -body {
    weft_test::run lib GtKttTtVt -ccs -cells weft_inv_9
} -result {1 {weft lib: no cell weft_inv_9 is defined}}

# Named libraries

tcltest::test weft-18 {rules of a named library keep its cache and Liberty under its name and hang both on its description} -body {
    puts "  make rules of a named library"
    set library [weft_test::write named.tcl "define_library capnamed\nsource [list $weft_test::capin]\n"]
    lassign [weft_test::run rules GtKttTtVt -library $library] code output
    list $code [split $output \n]
} -result [list 0 [list \
    "build/char/capnamed/tt_Tt_Vt/cache.dict: tests/cases/cells/capin.spice \$(CHAR_SOURCES) [file join $weft_test::folder named.tcl]" \
    "\t\$(LAUNCH) bin/weft char GtKttTtVt -library [file join $weft_test::folder named.tcl]" \
    "build/liberty/capnamed/GtKttTtVt/capnamed__GtKttTtVt.lib: build/char/capnamed/tt_Tt_Vt/cache.dict \$(LIB_SOURCES) [file join $weft_test::folder named.tcl]" \
    "\tbin/weft lib GtKttTtVt -ccs -library [file join $weft_test::folder named.tcl]"]]

tcltest::test weft-19 {lib of a named library names the library group after it} -body {
    puts "  bin/weft lib of a named library"
    set library [weft_test::write named_lib.tcl "define_library capnamed\nsource [list $weft_test::capin]\n"]
    set caches [file join $weft_test::folder named_char]
    weft::char::write_cache [file join $caches tt_Tt_Vt cache.dict] [dict create key tt_Tt_Vt corner GtKttTtVt \
        section Ktt temp 27 vdd 1.8 commands 4 cells [dict create capin [weft_test::cell ok {} 0.6]]]
    set output_path [file join $weft_test::folder named_lib capnamed__GtKttTtVt.lib]
    lassign [weft_test::run lib GtKttTtVt -library $library -folder $caches -o $output_path] code output
    set channel [open $output_path]
    set text [read $channel]
    close $channel
    list $code [regexp -all -line {^library \(capnamed__GtKttTtVt\) \{$} $text] [regexp -all {weft__} $text]
} -result {0 1 0}

tcltest::test weft-20 {a kit cell missing from the extraction stops the kit run with the cell named, before any simulation} -body {
    puts "  bin/weft char of the kit cells with nand2_1 not extracted"
    set copy [file join $weft_test::folder kit_root]
    file delete -force $copy
    file mkdir $copy [file join $copy build extracted]
    foreach folder {bin tcl char corners templates} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    foreach cell {inv_1 inv_2 inv_4 nor2_1 ebufn_1} {
        set channel [open [file join $copy build extracted sky130_fd_sc_hd__$cell.spice] w]
        puts $channel "* stand-in netlist, never simulated\n.subckt sky130_fd_sc_hd__$cell A Y VGND VNB VPB VPWR\n.ends"
        close $channel
    }
    set code [catch {exec [info nameofexecutable] [file join $copy bin weft] char GtKttTtVt \
        -library [file join $copy char kit.tcl] 2>@1} output]
    list $code [lindex [split $output \n] 0] [file exists [file join $copy build char]]
} -result [list 1 "weft char: sky130_fd_sc_hd__nand2_1: no netlist [file join $weft_test::folder kit_root build extracted sky130_fd_sc_hd__nand2_1.spice] (extract the cells first)" 0]

# SPEF rules

tcltest::test weft-21 {spef-rules: each corner's SPEF hangs on its RC variant's network, and the reduced ones on its cache too} -body {
    puts "  make rules of the SPEF files"
    lassign [weft_test::run spef-rules GtKttTtVt GtKhlTtVl -library $weft_test::capin] code output
    list $code [split $output \n]
} -result [list 0 [list \
    {build/spef/GtKttTtVt/glue.spef: build/nets/typical/glue.res.ext $(SPEF_SOURCES)} \
    "\tbin/weft spef GtKttTtVt -detailed" \
    {build/spef/GtKttTtVt/glue_rise.spef build/spef/GtKttTtVt/glue_fall.spef &: build/nets/typical/glue.res.ext build/char/tt_Tt_Vt/cache.dict $(SPEF_SOURCES)} \
    "\tbin/weft spef GtKttTtVt -reduced" \
    {build/spef/GtKhlTtVl/glue.spef: build/nets/hrlc/glue.res.ext $(SPEF_SOURCES)} \
    "\tbin/weft spef GtKhlTtVl -detailed" \
    {build/spef/GtKhlTtVl/glue_rise.spef build/spef/GtKhlTtVl/glue_fall.spef &: build/nets/hrlc/glue.res.ext build/char/tt_Tt_Vl/cache.dict $(SPEF_SOURCES)} \
    "\tbin/weft spef GtKhlTtVl -reduced"]]

tcltest::test weft-22 {spef needs exactly one of -detailed and -reduced, and nets with no extraction fail naming the corner} -body {
    set folder [file join $weft_test::folder no_nets]
    list [lindex [weft_test::run spef GtKttTtVt] 0] [lindex [weft_test::run spef GtKttTtVt -detailed -reduced] 0] \
        [weft_test::run nets GtKssThVl -folder $folder]
} -result [list 2 2 [list 1 "weft nets: GtKssThVl: no extraction of variant hrhc in [file join $::weft_test::folder no_nets hrhc] (make nets)"]]

tcltest::test weft-23 {corners prints the 108 names of the locked list, and rules over them give 60 caches and 108 Liberty files} -body {
    puts "  make rules of every corner of the specification"
    lassign [weft_test::run corners [file join $::root signoff weft_all.limits.toml]] code names
    lassign [weft_test::run rules {*}$names -library $weft_test::capin] rules_code output
    set lines [split $output \n]
    list $code [llength $names] [lrange $names 0 1] $rules_code \
        [llength [lsearch -all $lines "\t\$(LAUNCH) bin/weft char *"]] [llength [lsearch -all $lines "\tbin/weft lib *"]] \
        [llength [lsort -unique [lmap line [lsearch -all -inline $lines {build/char/*}] {lindex [split $line :] 0}]]]
} -result {0 108 {GtKttTlVl GtKttTlVt} 0 60 108 60}

tcltest::test weft-24 {corners on a missing or unlocked list exits 1 and names what differs} -body {
    list [weft_test::run corners [file join $weft_test::folder none.toml]] \
        [weft_test::run corners [file join $::root signoff weft.limits.toml]] [lindex [weft_test::run corners] 0]
} -result [list [list 1 "weft corners: limits file [file join $::weft_test::folder none.toml] cannot be read"] \
    [list 1 "weft corners: corner GtKttTlVl: corners/names.tcl names it and [file join $::root signoff weft.limits.toml] does not"] 2]

tcltest::test weft-25 {release-part copies a release configuration as NAME_part over the named corners} -body {
    puts "  a release configuration over two corners"
    lassign [weft_test::run release-part weft_models_all GtKttTtVt GtKssThVl] code output
    set channel [open [file join $::root build release weft_models_all_part.toml]]
    set text [read $channel]
    close $channel
    set corners [lmap entry [weft::corners::read_limits [file join $::root build release weft_models_all_part.limits.toml]] {dict get $entry name}]
    list $code [lrange [split $text \n] 0 1] [regexp -line {^name = "weft_models_all_part"$} $text] \
        [regexp -line {^include = "build/release/weft_models_all_part.limits.toml"$} $text] \
        [regexp {include = "signoff/} $text] [regexp -line {^cells = \[} $text] $corners
} -result {0 {{# Written by bin/weft release-part from signoff/weft_models_all.toml, over 2 of its corners.} {# Its name is the release configuration's with _part, since the lock check}} 1 1 0 1 {GtKttTtVt GtKssThVl}}

tcltest::test weft-26 {release-part with no corner, an unknown configuration or an unknown corner fails} -body {
    list [lindex [weft_test::run release-part weft_all] 0] [weft_test::run release-part nokit GtKttTtVt] \
        [lindex [weft_test::run release-part weft_all GtKttTtVx] 0]
} -result [list 2 [list 1 "weft release-part: no release configuration [file join $::root signoff nokit.toml]"] 1]
