# Summary and corner pages

namespace eval ::summary_test {
    variable folder [file join $::root build unit summary]
    variable cells [file join $::root tests cases cells]
}
file delete -force $::summary_test::folder
file mkdir $::summary_test::folder

# Write a text to a scratch file
proc ::summary_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The test library's swinv alone, on the template delay_test: slews
# 0.01, 0.05 and 0.2 ns, loads 0.001, 0.004 and 0.012 pF
proc ::summary_test::library {} {
    variable cells
    weft::lib::clear
    uplevel #0 [list source [file join $cells swinv.tcl]]
}

# A measured swinv whose every table entry differs: the delay at slew
# row i and load column j is scale * (0.1 + 0.01 i + 0.001 j) ns, with
# 0.05 ns refined into the slew axis, so the middle point (0.05 ns,
# 0.004 pF) is row 2, column 1. The fall adds 0.0005 ns, the transitions
# are twice the delays, and each rise capacitance is 1 fF, each fall
# 1.5 fF, each times scale. The worse centre of the fall lies 0.96 of
# the target off, of the rise 0.95.
proc ::summary_test::measured {scale} {
    set slews {0.01 0.03 0.05 0.2}
    set loads {0.001 0.004 0.012}
    set arcs {}
    foreach edge {rise fall} {
        set extra [expr {$edge eq "fall" ? 0.0005 : 0.0}]
        set delay {}
        set transition {}
        for {set i 0} {$i < 4} {incr i} {
            set row {}
            set slow {}
            for {set j 0} {$j < 3} {incr j} {
                set value [expr {$scale * (0.1 + 0.01 * $i + 0.001 * $j) + $extra}]
                lappend row $value
                lappend slow [expr {2 * $value}]
            }
            lappend delay $row
            lappend transition $slow
        }
        dict set arcs [list A Y {} $edge] [dict create index_1 $slews index_2 $loads delay $delay transition $transition \
            centres [list [dict create target [expr {0.3 * $scale}] limit 0.1 slew 0.02 load 0.0025 error 0.0002 percent 0.5 quantity delay] \
                [dict create target [expr {$edge eq "fall" ? 0.96 : 0.95}] limit 0.4 slew 0.125 load 0.008 error -0.0004 percent -1.2 quantity transition]] \
            runs 20 status ok]
    }
    return [dict create status ok problems {} outputs {} arcs $arcs \
        pins [dict create A [dict create rise [dict create first [expr {0.001 * $scale}]] \
            fall [dict create first [expr {0.0015 * $scale}]] slew 0.05 load 0.004]] \
        leakage [dict create !A [dict create gmin 1e-16 power [expr {0.002 * $scale}]]]]
}

# A build folder with a cache, a Liberty header and a left-out list for
# each corner, each corner its own cache
proc ::summary_test::build {name scales {left {}}} {
    variable folder
    set caches [dict create]
    dict for {corner scale} $scales {
        set key [string tolower $corner]
        set path [file join $folder $name char $key cache.dict]
        weft::char::write_cache $path [dict create key $key corner $corner cells [dict create swinv [measured $scale]]]
        dict set caches $corner $path
        write [file join $name liberty $corner weft__$corner.lib] \
            "/* NLDM view written by bin/weft from the measurement cache $key, run at corner $corner (section Ktt), commit 0123456789ab. */\nlibrary (test) {\n}\n"
        write [file join $name liberty $corner left_out.txt] [expr {$corner in $left ? "swinv/$corner: A->Y when '' rise: a centre misses\n" : ""}]
    }
    return [list $caches [file join $folder $name liberty]]
}

# Figures of swinv at a scale, as cell_figures gives them
proc ::summary_test::figures {scale} {
    weft::report::cell_figures swinv [dict get $weft::lib::cells swinv] [measured $scale]
}

# A sample of swinv at a scale
proc ::summary_test::sample {seed scale} {
    return [dict create corner GtKttmmTtVt seed $seed switch 1 commit fedcba987654 cells [dict create swinv [measured $scale]]]
}

tcltest::test summary-1 {the figures of a refined table come from the template's middle point, each edge its own, in ps, fF and pW} -body {
    summary_test::library
    join [lmap figure [summary_test::figures 1.0] {
        lassign $figure name value unit
        format "%s %.6g %s" $name $value $unit
    }] \n
} -result {A→Y cell_rise 121 ps
A→Y rise_transition 242 ps
A→Y cell_fall 121.5 ps
A→Y fall_transition 243 ps
A rise_capacitance 1 fF
A fall_capacitance 1.5 fF
cell_leakage_power 2 pW
leakage_power when !A 2 pW}

tcltest::test summary-2 {a table without the middle point, a missing quantity, a pin measured at another slew and a garbled value each fail with the cell named} -body {
    summary_test::library
    set settings [dict get $weft::lib::cells swinv]
    set results {}
    foreach change {
        {dict set measured arcs {A Y {} fall} index_1 {0.01 0.03 0.2 0.3}}
        {dict unset measured arcs {A Y {} rise} transition}
        {dict set measured pins A slew 0.2}
        {dict unset measured leakage !A}
        {dict set measured arcs {A Y {} rise} delay {{1 2 3} {1 2 3} {1 NaN 3} {1 2 3}}}
        {dict unset measured arcs {A Y {} fall}}
    } {
        set measured [summary_test::measured 1.0]
        eval $change
        catch {weft::report::cell_figures swinv $settings $measured} message
        lappend results $message
    }
    join $results \n
} -result {swinv A->Y when '' fall: the table holds no point at slew 0.05 ns, load 0.004 pF
swinv A->Y when '' rise: the table holds no transition
swinv pin A: no capacitance at the middle slew 0.05 ns
swinv: no leakage when !A
swinv A→Y cell_rise: NaN is not a number
swinv: no table of A->Y when '' fall}

# cell_rise at the middle point is 121 ps times the scale. GtKttTtVt at 1.0 gives 121, GtKhhTtVt at 1.2 145.2,
# GtKssThVl at 2.0 242 and GtKffTlVh at 0.5 60.5 ps. typ is the median
# of the two typical corners, (121 + 145.2) / 2 = 133.1 ps.
tcltest::test summary-3 {typ is the median over the typical corners alone, and min and max the extremes with their corners, in both orders} -body {
    summary_test::library
    set scales {GtKssThVl 2.0 GtKttTtVt 1.0 GtKffTlVh 0.5 GtKhhTtVt 1.2}
    set results {}
    foreach corners [list [dict keys $scales] [lreverse [dict keys $scales]]] {
        set figures [dict create]
        foreach corner $corners {
            dict set figures $corner [summary_test::figures [dict get $scales $corner]]
        }
        set row [lindex [weft::report::summary_rows swinv $corners $figures {}] 0]
        lappend results [format "%s typ %.6g over %d, min %.6g at %s, max %.6g at %s, %d corners" [dict get $row name] \
            [dict get $row typ] [dict get $row typ_count] [dict get $row least] [dict get $row least_corner] \
            [dict get $row greatest] [dict get $row greatest_corner] [dict get $row corners]]
    }
    join $results \n
} -result {A→Y cell_rise typ 133.1 over 2, min 60.5 at GtKffTlVh, max 242 at GtKssThVl, 4 corners
A→Y cell_rise typ 133.1 over 2, min 60.5 at GtKffTlVh, max 242 at GtKssThVl, 4 corners}

# Five samples at scales 1, 2, 3, 4 and 10 give cell_rise 121, 242, 363,
# 484 and 1210 ps: mean 484, deviations -363, -242, -121, 0 and 726 ps,
# squares 732050, variance 183012.5, sigma 427.80, three sigma 1283.4 ps,
# 88.4 % of the mean. typ at GtKttTtVt, 121 ps, lies (121 - 484) / 427.80
# = -0.85 sigma off.
tcltest::test summary-4 {mean plus or minus three sigma over the samples, by hand, and the typical value's offset in sigma} -body {
    summary_test::library
    set samples [lmap scale {1 2 3 4 10} {summary_test::figures $scale}]
    set row [lindex [weft::report::summary_rows swinv GtKttTtVt [dict create GtKttTtVt [summary_test::figures 1.0]] $samples] 0]
    list [format "%.6g %.6g" {*}[dict get $row mc]] [dict get $row samples] [weft::report::spread_text $row]
} -result {{484 427.8} 5 {{484 ± 1.28e+03 ps (σ 88.4 %)} {-0.85 σ}}}

tcltest::test summary-5 {a sample without a figure fails with the cell and figure named} -body {
    summary_test::library
    set short [lrange [summary_test::figures 1.0] 0 end-1]
    weft::report::summary_rows swinv GtKttTtVt [dict create GtKttTtVt [summary_test::figures 1.0]] [list [summary_test::figures 2.0] $short]
} -returnCodes error -result {swinv: a sample holds no leakage_power when !A}

tcltest::test summary-6 {the summary names the corners, the samples' run and each extreme's corner, and says where the cell is left out} -body {
    summary_test::library
    lassign [summary_test::build six {GtKttTtVt 1.0 GtKssThVl 2.0 GtKffTlVh 0.5} {GtKffTlVh}] caches liberty
    set corners {GtKttTtVt GtKssThVl GtKffTlVh}
    set loaded [weft::report::load_corners $corners $caches $liberty]
    # cell_rise of 121, 133.1 and 108.9 ps: mean 121, sigma 12.1 ps
    set samples [lmap seed {1 2 3} scale {1.0 1.1 0.9} {summary_test::sample $seed $scale}]
    set lines [weft::report::summary $corners $loaded $samples GtKttmmTtVt "a test run" weft.limits.toml]
    list [string match "*Run: a test run.*median over `GtKttTtVt`*the 3 corners of `weft.limits.toml`*3 mismatch samples at `GtKttmmTtVt` with MC_MM_SWITCH=1, seeds 1 to 3*commit `fedcba987654`*" [lindex $lines 2]] \
        [lindex $lines 4] [lsearch -inline $lines "| A→Y cell_rise *"] [lsearch -inline $lines "2 of 3 *"] [lsearch -inline $lines "| swinv *"]
} -result {1 {typ, min and max come from each corner's measurement cache, less the cells left out of its Liberty. Every corner's Liberty header names commit `0123456789ab`.} {| A→Y cell_rise | 121 ps | 121 ps (`GtKttTtVt`) | 242 ps (`GtKssThVl`) | 121 ± 36.3 ps (σ 10 %) | +0.00 σ |} {2 of 3 corners hold the cell.} {| swinv | `GtKffTlVh` |}}

tcltest::test summary-7 {a corner without a cache, with a garbled cache or another key in it, and a failed cell that stands in the Liberty fail with the corner named} -body {
    summary_test::library
    set corners {GtKttTtVt GtKssThVl}
    set results {}
    foreach change {
        {dict unset caches GtKssThVl}
        {file delete [dict get $caches GtKssThVl]}
        {summary_test::write seven/char/gtkssthvl/cache.dict "key gtkssthvl cells"}
        {weft::char::write_cache [dict get $caches GtKssThVl] [dict create key other corner GtKssThVl cells {}]}
        {weft::char::write_cache [dict get $caches GtKssThVl] [dict create key gtkssthvl corner GtKssThVl cells {}]}
        {weft::char::write_cache [dict get $caches GtKssThVl] [dict create key gtkssthvl corner GtKssThVl cells [dict create swinv [dict replace [summary_test::measured 2.0] status failed]]]}
    } {
        lassign [summary_test::build seven {GtKttTtVt 1.0 GtKssThVl 2.0}] caches liberty
        eval $change
        catch {weft::report::load_corners $corners $caches $liberty} message
        lappend results [string map [list $summary_test::folder FOLDER] $message]
    }
    join $results \n
} -result {corner GtKssThVl: no cache is named for it
corner GtKssThVl: no measurement cache FOLDER/seven/char/gtkssthvl/cache.dict: characterise the corner first
corner GtKssThVl: measurement cache FOLDER/seven/char/gtkssthvl/cache.dict is not readable
corner GtKssThVl: the cache FOLDER/seven/char/gtkssthvl/cache.dict holds key other, not gtkssthvl
corner GtKssThVl: the cache FOLDER/seven/char/gtkssthvl/cache.dict holds no swinv
corner GtKssThVl: swinv failed in the cache FOLDER/seven/char/gtkssthvl/cache.dict but stands in the Liberty}

tcltest::test summary-8 {a list without a typical corner and a cell that a sample lacks fail} -body {
    summary_test::library
    lassign [summary_test::build eight {GtKssThVl 2.0}] caches liberty
    set loaded [weft::report::load_corners GtKssThVl $caches $liberty]
    catch {weft::report::summary GtKssThVl $loaded [list [summary_test::sample 1 1.0]] GtKttmmTtVt ""} first
    lassign [summary_test::build eight {GtKttTtVt 1.0}] caches liberty
    set loaded [weft::report::load_corners GtKttTtVt $caches $liberty]
    catch {weft::report::summary GtKttTtVt $loaded [list [summary_test::sample 1 1.0] [dict replace [summary_test::sample 2 1.0] cells {}]] GtKttmmTtVt ""} second
    list $first $second
} -result {{the corner list holds no typical corner (Ktt, Khh, Khl, Klh or Kll at Tt and Vt)} {swinv: 1 of 2 samples hold the cell}}

tcltest::test summary-9 {a share on a bin's upper edge counts in that bin, and one past the last edge in the last row} -body {
    weft::report::histogram {0.1 0.1000001 1.0 1.5 0.0} {0.1 0.5 1.0}
} -result {2 1 1 1}

# Text of a file of the nets report cases
proc ::summary_test::net_case {name} {
    set channel [open [file join $::root tests cases nets_report $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Nets bench results: the hand-written logic_short run at GtKttTtVt,
# renamed to each net and corner, the hand-written path run, and for bus
# with the hand-written reduced_delay of bus added
proc ::summary_test::net_run {net corner} {
    if {$net eq "path"} {
        return [dict replace [net_case path.dict] corner $corner]
    }
    set held [dict replace [net_case nets.dict] net $net corner $corner]
    if {$net eq "bus"} {
        dict set held figures reduced_delay [net_case bus_reduced_delay.dict]
    }
    return $held
}

# A run with the shares of one figure's items replaced, its worst the
# first of the greatest
proc ::summary_test::net_shares {held figure shares} {
    set items [lmap item [dict get $held figures $figure items] share $shares {dict replace $item share $share}]
    dict set held figures $figure items $items
    dict set held figures $figure worst [weft::report::worst $items]
    return $held
}

# A folder with a run of every proof net at each corner; changes maps
# "NET CORNER" to the run written there instead
proc ::summary_test::net_folder {name corners {changes {}}} {
    variable folder
    foreach corner $corners {
        foreach net $weft::report::proof_nets {
            set held [expr {[dict exists $changes "$net $corner"] ? [dict get $changes "$net $corner"] : [net_run $net $corner]}]
            write [file join $name $net $corner nets.dict] $held
        }
    }
    return [file join $folder $name]
}

# A report.json of the models configuration with the given items
proc ::summary_test::models {name items} {
    set text [format {{"version": 1, "name": "weft_models", "verdict": "OPEN", "checks": {"arcs": {"status": "pass", "items": [%s]}}}} \
        [join [lmap item $items {
            lassign $item item_name table ngspice
            format {{"name": "%s", "status": "pass", "text": "the table gives %s ps at slew 150 ps (a straight ramp), load 15 fF; ngspice %s ps", "gate": true, "table_ps": %s, "ngspice_ps": [%s]}} \
                $item_name $table $ngspice $table $ngspice
        }] ",\n"]]
    return [summary_test::write $name $text]
}

# Shares: 101 against 100 ps is 0.2 on the grid, 106 against 100 ps 1.2
# between points, and the buffer's 110 against 100 ps under its tool:
# row, 2.0; the item at GtKssThVl is another corner's.
tcltest::test summary-10 {a corner page counts its grid centres and its own arcs items, on the grid, between and under tool: rows} -body {
    summary_test::library
    lassign [summary_test::build ten {GtKttTtVt 1.0 GtKssThVl 2.0}] caches liberty
    set loaded [weft::report::load_corners {GtKttTtVt GtKssThVl} $caches $liberty]
    set models [summary_test::models ten.json {
        {swinv/GtKttTtVt/delay/A-Y/rise 101 100} {swinv/GtKttTtVt/slew/A-Y/fall/between 106 100}
        {weft_ebufn_1/GtKttTtVt/delay/A-Z/rise 110 100} {swinv/GtKssThVl/delay/A-Y/rise 300 100}}]
    set pending [summary_test::write ten_pending "weft_models:arcs:weft_ebufn_1/*  tool: the check loads Z with the whole index; stand-in: tests/replay.tcl output\n"]
    set nets [weft::report::load_nets [summary_test::net_folder ten GtKttTtVt] GtKttTtVt]
    set lines [weft::report::corner_page GtKttTtVt $loaded [weft::report::read_models $models $pending] $nets "a test run"]
    set lines [lrange $lines 0 [lsearch $lines "## Net proof"]]
    join [list [lindex $lines 0] [lsearch -inline $lines "Worst centre*"] {*}[lsearch -all -inline -regexp $lines {^(- |\| (0\.1 to 0\.2|0\.2 to 0\.3|0\.9 to 1\.0|past))}]] \n
} -result {# GtKttTtVt
Worst centre: 0.96 of the target, -0.40 ps (-1.20 %) in the transition of swinv A→Y fall at 0.125 ns, 0.008 pF.
| 0.1 to 0.2 | 0 |
| 0.2 to 0.3 | 2 |
| 0.9 to 1.0 | 2 |
| past 2.0 | 0 |
- Worst on the grid: 0.20: +1.00 ps (+1.00 %), swinv A-Y rise at 150 ps, 15 fF
- Worst between grid points: **1.20 past**: +6.00 ps (+6.00 %), swinv A-Y fall at 150 ps, 15 fF
- Under tool: rows: 1 items, worst 2.00
| 0.1 to 0.2 | 1 | 0 | 0 |
| 0.2 to 0.3 | 0 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 | 0 |
| past 1.0 | 0 | 1 | 1 |}

tcltest::test summary-12 {the worst centre is found from unequal ones in both orders of the arc edges} -body {
    summary_test::library
    lassign [summary_test::build twelve {GtKttTtVt 1.0}] caches liberty
    set loaded [weft::report::load_corners GtKttTtVt $caches $liberty]
    set models [summary_test::models twelve.json {{swinv/GtKttTtVt/delay/A-Y/rise 101 100}}]
    set pending [summary_test::write twelve_pending "plan:later:crosstalk  not built yet\n"]
    set nets [weft::report::load_nets [summary_test::net_folder twelve GtKttTtVt] GtKttTtVt]
    set arcs [dict get $loaded caches GtKttTtVt swinv arcs]
    set results {}
    foreach order [list [dict keys $arcs] [lreverse [dict keys $arcs]]] {
        set reordered [dict create]
        foreach key $order {
            dict set reordered $key [dict get $arcs $key]
        }
        dict set loaded caches GtKttTtVt swinv arcs $reordered
        lappend results [lsearch -inline [weft::report::corner_page GtKttTtVt $loaded [weft::report::read_models $models $pending] $nets ""] "Worst centre*"]
    }
    join $results \n
} -result {Worst centre: 0.96 of the target, -0.40 ps (-1.20 %) in the transition of swinv A→Y fall at 0.125 ns, 0.008 pF.
Worst centre: 0.96 of the target, -0.40 ps (-1.20 %) in the transition of swinv A→Y fall at 0.125 ns, 0.008 pF.}

tcltest::test summary-11 {a corner page fails on a garbled report.json and on a corner that it holds no item of} -body {
    summary_test::library
    lassign [summary_test::build eleven {GtKttTtVt 1.0 GtKssThVl 2.0}] caches liberty
    set loaded [weft::report::load_corners {GtKttTtVt GtKssThVl} $caches $liberty]
    set pending [summary_test::write eleven_pending "plan:later:crosstalk  not built yet\n"]
    set garbled [summary_test::write eleven_garbled.json "\{\"name\": \"weft_models\", \"checks\": "]
    catch {weft::report::read_models $garbled $pending} first
    set models [summary_test::models eleven.json {{swinv/GtKttTtVt/delay/A-Y/rise 101 100}}]
    set nets [weft::report::load_nets [summary_test::net_folder eleven GtKssThVl] GtKssThVl]
    catch {weft::report::corner_page GtKssThVl $loaded [weft::report::read_models $models $pending] $nets ""} second
    list [file tail $first] [string map [list $summary_test::folder FOLDER] $second]
} -result {{eleven_garbled.json is not readable JSON} {corner GtKssThVl: FOLDER/eleven.json holds no delay or slew item of it}}

tcltest::test summary-13 {the nets bench's reader fails on a missing file, a garbled dict, a missing figure or item key, a non-numeric share and a run of another corner, each with the net and corner named} -body {
    set corners {GtKttTtVt GtKssThVl}
    set name thirteen/bus/GtKssThVl/nets.dict
    set results {}
    foreach {case change} {
        "no file" {file delete [file join $path bus GtKssThVl nets.dict]}
        "a garbled dict" {summary_test::write $name "net bus corner \{GtKssThVl"}
        "no pi_delay" {dict unset held figures pi_delay; summary_test::write $name $held}
        "no pin in pi_delay" {summary_test::write $name [string map {"pin driver " ""} $held]}
        "a share n/a" {summary_test::write $name [summary_test::net_shares $held receiver_slew {0.3 n/a}]}
        "the run of GtKhlTtVl" {summary_test::write $name [summary_test::net_run bus GtKhlTtVl]}
    } {
        puts "  bus at GtKssThVl: $case"
        set path [summary_test::net_folder thirteen $corners]
        set held [summary_test::net_run bus GtKssThVl]
        eval $change
        catch {weft::report::load_nets $path $corners} message
        lappend results [string map [list $path FOLDER] $message]
    }
    join $results \n
} -result {net bus at GtKssThVl: no nets bench result FOLDER/bus/GtKssThVl/nets.dict
net bus at GtKssThVl: FOLDER/bus/GtKssThVl/nets.dict is not a readable dict
net bus at GtKssThVl: FOLDER/bus/GtKssThVl/nets.dict holds no figure pi_delay
net bus at GtKssThVl: FOLDER/bus/GtKssThVl/nets.dict: an item of pi_delay holds no pin
net bus at GtKssThVl: FOLDER/bus/GtKssThVl/nets.dict: an item of receiver_slew holds n/a as its share, not a number
net bus at GtKssThVl: FOLDER/bus/GtKssThVl/nets.dict holds net bus at GtKhlTtVl}

# The hand-written run's sta_delay shares are 0.53 and 0.55, so the
# changed nets hold the worst
tcltest::test summary-14 {the worst item of a figure at a corner is found from unequal items in both orders, and the first of equal ones is kept} -body {
    set results {}
    foreach {case sense_long bus} {
        "bus falling worst" {0.3 0.8} {0.1 0.9}
        "the same, reversed" {0.8 0.3} {0.9 0.1}
        "sense_long worst" {0.9 0.1} {0.3 0.8}
        "equal shares" {0.9 0.9} {0.9 0.1}
    } {
        puts "  sta_delay at GtKttTtVt: $case"
        set changes [dict create "sense_long GtKttTtVt" [summary_test::net_shares [summary_test::net_run sense_long GtKttTtVt] sta_delay $sense_long] \
            "bus GtKttTtVt" [summary_test::net_shares [summary_test::net_run bus GtKttTtVt] sta_delay $bus]]
        set nets [weft::report::load_nets [summary_test::net_folder fourteen GtKttTtVt $changes] GtKttTtVt]
        lappend results [lsearch -inline [weft::report::net_proof GtKttTtVt $nets] "- Worst sta_delay*"]
    }
    join $results \n
} -result {- Worst sta_delay: 0.90, `bus` fall input, logic_nor/A delay
- Worst sta_delay: 0.90, `bus` rise input, logic_nor/A delay
- Worst sta_delay: 0.90, `sense_long` rise input, logic_nor/A delay
- Worst sta_delay: 0.90, `sense_long` rise input, logic_nor/A delay}

# Of the ten receiver_slew items, the other three nets give 0.23 and
# 0.31 each, in neither row shown
tcltest::test summary-15 {the net proof's histogram counts a share on a bin's upper edge in that bin, and one just past it in the next} -body {
    puts "  receiver_slew at GtKttTtVt: shares 0.1, 0.1000001, 1.0 and 1.0000001"
    set changes [dict create "logic_short GtKttTtVt" [summary_test::net_shares [summary_test::net_run logic_short GtKttTtVt] receiver_slew {0.1 0.1000001}] \
        "bus GtKttTtVt" [summary_test::net_shares [summary_test::net_run bus GtKttTtVt] receiver_slew {1.0 1.0000001}]]
    set nets [weft::report::load_nets [summary_test::net_folder fifteen GtKttTtVt $changes] GtKttTtVt]
    join [lsearch -all -inline -regexp [weft::report::net_proof GtKttTtVt $nets] {^\| (Share|0\.0 to|0\.1 to|0\.9 to|past)}] \n
} -result {| Share | sta_delay | prima_delay | receiver_delay | receiver_slew | pi_delay | stage_delay | reduced_delay | path_delay |
| 0.0 to 0.1 | 0 | 0 | 10 | 1 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 1 | 10 | 0 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| past 1.0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |}

# The hand-written run's worst prima_delay is 0.81, of pi_delay 0.395, and
# it holds 14 items, bus 4 more for reduced_delay, so five nets at two
# corners give 148
tcltest::test summary-16 {nets.md gives the worst share of each net and figure at each of two corners, and every item} -body {
    puts "  nets.md over GtKttTtVt and GtKssThVl"
    set changes [dict create "bus GtKssThVl" [summary_test::net_shares [summary_test::net_run bus GtKssThVl] pi_delay {0.2 1.25 0.4 0.1}] \
        "sense_tree GtKttTtVt" [summary_test::net_shares [summary_test::net_run sense_tree GtKttTtVt] prima_delay {0.05 0.127}]]
    set nets [weft::report::load_nets [summary_test::net_folder sixteen {GtKttTtVt GtKssThVl} $changes] {GtKttTtVt GtKssThVl}]
    set lines [weft::report::nets_page $nets "a test run"]
    list [string match "*Run: a test run.*at commit `0123456789ab`.*" [lindex $lines 2]] [llength [lsearch -all $lines "| `*` | `*` | *"]] \
        {*}[lsearch -all -inline -regexp $lines {^\| (Net \| Figure|`bus` \| pi_delay|`sense_tree` \| prima_delay|`bus` \| `GtKssThVl` \| pi_delay \| rise \| driver \| transition)}]
} -result {1 152 {| Net | Figure | `GtKttTtVt` | `GtKssThVl` |} {| `sense_tree` | prima_delay | 0.13 | 0.81 |} {| `bus` | pi_delay | 0.40 | **1.25 past** |} {| `bus` | `GtKssThVl` | pi_delay | rise | driver | transition | 38.22 | 39.01 | +2.07 | **1.25 past** |}}

tcltest::test summary-17 {the nets bench's reader fails on bus without reduced_delay, on sense_long without stage_delay and on sense_long with a reduced_delay, each with the net, corner and figure named} -body {
    set results {}
    foreach {case net change} {
        "bus without reduced_delay" bus {dict unset held figures reduced_delay}
        "sense_long without stage_delay" sense_long {dict unset held figures stage_delay}
        "sense_long with the reduced_delay of bus" sense_long {dict set held figures reduced_delay [dict get [summary_test::net_run bus GtKttTtVt] figures reduced_delay]}
    } {
        puts "  $net at GtKttTtVt: $case"
        set path [summary_test::net_folder seventeen GtKttTtVt]
        set held [summary_test::net_run $net GtKttTtVt]
        eval $change
        summary_test::write seventeen/$net/GtKttTtVt/nets.dict $held
        catch {weft::report::load_nets $path GtKttTtVt} message
        lappend results [string map [list $path FOLDER] $message]
    }
    join $results \n
} -result {net bus at GtKttTtVt: FOLDER/bus/GtKttTtVt/nets.dict holds no figure reduced_delay
net sense_long at GtKttTtVt: FOLDER/sense_long/GtKttTtVt/nets.dict holds no figure stage_delay
net sense_long at GtKttTtVt: FOLDER/sense_long/GtKttTtVt/nets.dict holds the figure reduced_delay, which the net does not have}

# The hand-written run's stage_delay shares are 0.34 and 0.21, so the
# changed nets hold the worst
tcltest::test summary-18 {the worst stage_delay at a corner is found from unequal items in both orders, and in either net} -body {
    set results {}
    foreach {case sense_tree bus} {
        "bus falling worst" {0.3 0.8} {0.1 0.9}
        "the same, reversed" {0.8 0.3} {0.9 0.1}
        "sense_tree worst" {0.9 0.1} {0.3 0.8}
    } {
        puts "  stage_delay at GtKttTtVt: $case"
        set changes [dict create "sense_tree GtKttTtVt" [summary_test::net_shares [summary_test::net_run sense_tree GtKttTtVt] stage_delay $sense_tree] \
            "bus GtKttTtVt" [summary_test::net_shares [summary_test::net_run bus GtKttTtVt] stage_delay $bus]]
        set nets [weft::report::load_nets [summary_test::net_folder eighteen GtKttTtVt $changes] GtKttTtVt]
        lappend results [lsearch -inline [weft::report::net_proof GtKttTtVt $nets] "- Worst stage_delay*"]
    }
    join $results \n
} -result {- Worst stage_delay: 0.90, `bus` fall input, logic_nor/Y delay
- Worst stage_delay: 0.90, `bus` rise input, logic_nor/Y delay
- Worst stage_delay: 0.90, `sense_tree` rise input, logic_nor/Y delay}

# stage_delay holds 0.21 and 0.34 on each of five nets, reduced_delay
# 0.365, 0.49, 0.335 and 0.295 on bus alone
tcltest::test summary-19 {the net proof gives the worst stage_delay and reduced_delay and their histogram columns, the latter of bus alone, and names their allowances} -body {
    puts "  net proof at GtKttTtVt with stage_delay and reduced_delay"
    set nets [weft::report::load_nets [summary_test::net_folder nineteen GtKttTtVt] GtKttTtVt]
    set lines [weft::report::net_proof GtKttTtVt $nets]
    list [string match "*10 % or 2 ps for stage_delay*reduced_delay column holds the items of `bus` alone*`bus_enable` is taken on its enabling edge alone*" [lindex $lines 2]] \
        {*}[lsearch -all -inline -regexp $lines {^(- Worst (stage|reduced)_delay|\| (0\.2 to|0\.3 to|0\.4 to))}]
} -result {1 {- Worst stage_delay: 0.34, `sense_long` rise input, logic_nor/Y delay} {- Worst reduced_delay: 0.49, `bus` rise input, bus_load_2/A delay} {| 0.2 to 0.3 | 0 | 0 | 0 | 5 | 0 | 5 | 1 | 1 |} {| 0.3 to 0.4 | 0 | 0 | 0 | 5 | 10 | 5 | 2 | 1 |} {| 0.4 to 0.5 | 0 | 5 | 0 | 0 | 0 | 0 | 1 | 0 |}}

tcltest::test summary-20 {nets.md describes stage_delay and reduced_delay, gives reduced_delay a worst-share row for bus alone, and lists the new items} -body {
    puts "  nets.md over GtKttTtVt and GtKssThVl with stage_delay and reduced_delay"
    set nets [weft::report::load_nets [summary_test::net_folder twenty {GtKttTtVt GtKssThVl}] {GtKttTtVt GtKssThVl}]
    set lines [weft::report::nets_page $nets ""]
    list [lsearch -inline $lines "| stage_delay *"] [lsearch -inline $lines "| reduced_delay *"] \
        [string match "*`sta/read_reduced.tcl` with `sta::set_pi_model` and `sta::set_elmore`*" [lsearch -inline $lines "The reduced model*"]] \
        [lsearch -all -inline -regexp $lines {^\| `[a-z_]+` \| reduced_delay \|}] \
        [llength [lsearch -all -regexp $lines {^\| `[a-z_]+` \| stage_delay \|}]] \
        [llength [lsearch -all -regexp $lines {^\| `[a-z_]+` \| `[A-Za-z]+` \| stage_delay \|}]] \
        [llength [lsearch -all -regexp $lines {^\| `[a-z_]+` \| `[A-Za-z]+` \| reduced_delay \|}]] \
        [lsearch -inline $lines "| `bus` | `GtKssThVl` | reduced_delay | rise | bus_load_2/A *"]
} -result {{| stage_delay | OpenSTA ccs_ceff delay from the driver's input to the output of each load cell, against the same two stages | 10 % or 2 ps |} {| reduced_delay | OpenSTA ccs_ceff delay from the driver's input to each load pin of `bus` on its reduced model, on both edges | 5 % or 2 ps |} 1 {{| `bus` | reduced_delay | 0.49 | 0.49 |}} 5 20 8 {| `bus` | `GtKssThVl` | reduced_delay | rise | bus_load_2/A | delay | 34.05 | 35.03 | +2.88 | 0.49 |}}

namespace delete ::summary_test
