# CCS driver and receiver models: sampling, writing and checking

namespace eval ::ccs_test {
    variable folder [file join $::root build unit ccs]
    variable capin [file join $::root tests cases cells capin.tcl]
    variable swinv [file join $::root tests cases cells swinv.spice]
    variable slews {0.01 0.05 0.2}
    variable loads {0.001 0.004 0.012}
    file delete -force $folder
    file mkdir $folder
}

# Waveform file of an RC edge, as wrdata writes it: v and i of a load C
# charged through R, from t=0
proc ::ccs_test::rc_file {name edge r c {points 4000}} {
    variable folder
    set path [file join $folder $name.data]
    set tau [expr {$r * $c}]
    set channel [open $path w]
    puts $channel " time v(y) i(v_il_y)"
    for {set k 0} {$k <= $points} {incr k} {
        set t [expr {10.0 * $tau * $k / $points}]
        set decay [expr {exp(-$t / $tau)}]
        if {$edge eq "rise"} {
            puts $channel [format "%.10e %.10e %.10e" $t [expr {1.8 * (1 - $decay)}] [expr {1.8 / $r * $decay}]]
        } else {
            puts $channel [format "%.10e %.10e %.10e" $t [expr {1.8 * $decay}] [expr {-1.8 / $r * $decay}]]
        }
    }
    close $channel
    return $path
}

# Largest relative difference of two number lists
proc ::ccs_test::worst {values expected} {
    set worst 0
    foreach value $values reference $expected {
        set worst [expr {max($worst, abs($value - $reference) / abs($reference))}]
    }
    return $worst
}

# Sampling, by hand: an RC edge reaches share s at -tau ln(1 - s) with the
# current (V/R) (1 - s)
tcltest::test ccs-1 {a rising RC edge crosses its levels at the hand-computed times and currents} -body {
    set path [::ccs_test::rc_file rise rise 1000.0 10e-15]
    set shares {0.01 0.25 0.5 0.99}
    lassign [weft::measure::level_crossings $path $shares rise 1.8 test] times currents
    set expected_times [lmap share $shares {expr {-1e-11 * log(1 - $share)}}]
    set expected_currents [lmap share $shares {expr {1.8e-3 * (1 - $share)}}]
    list [expr {[::ccs_test::worst $times $expected_times] < 1e-3}] [expr {[::ccs_test::worst $currents $expected_currents] < 1e-3}]
} -result {1 1}

tcltest::test ccs-2 {a falling RC edge gives negative currents at the hand-computed levels} -body {
    set path [::ccs_test::rc_file fall fall 1000.0 10e-15]
    lassign [weft::measure::level_crossings $path {0.01 0.5 0.99} fall 1.8 test] times currents
    set expected_times [lmap share {0.01 0.5 0.99} {expr {-1e-11 * log(1 - $share)}}]
    list [expr {[::ccs_test::worst $times $expected_times] < 1e-3}] \
        [expr {[::ccs_test::worst $currents {-1.782e-3 -0.9e-3 -1.8e-5}] < 1e-3}]
} -result {1 1}

# By hand: an output that first bumps to 2 % of the swing and dips to
# -50 mV before an RC rise from there crosses share s of the final rise at
# 50 ps + tau ln(1.85 / (1.8 (1 - s))), with the current 1.8 (1 - s) / R.
# The first sample is the bump's 1 % crossing, at 5 ps with 5 uA.
tcltest::test ccs-2a {an output that bumps and dips before it rises is sampled from its first 1 % crossing and on its final rise} -body {
    set path [file join $::ccs_test::folder bump.data]
    set channel [open $path w]
    puts $channel " time v(y) i(v_il_y)"
    foreach {t v i} {0 0 0 1e-11 0.036 1e-5 3e-11 -0.05 -1e-5 5e-11 -0.05 0} {
        puts $channel [format "%.10e %.10e %.10e" $t $v $i]
    }
    for {set k 1} {$k <= 4000} {incr k} {
        set t [expr {1e-10 * $k / 400.0}]
        set decay [expr {exp(-$t / 1e-11)}]
        puts $channel [format "%.10e %.10e %.10e" [expr {5e-11 + $t}] [expr {1.8 - 1.85 * $decay}] [expr {1.85e-3 * $decay}]]
    }
    close $channel
    lassign [weft::measure::level_crossings $path {0.01 0.5} rise 1.8 test] times currents
    set expected_times [concat 5e-12 [lmap share {0.01 0.5} {expr {5e-11 + 1e-11 * log(1.85 / (1.8 * (1 - $share)))}}]]
    list [expr {[::ccs_test::worst $times $expected_times] < 1e-3}] \
        [expr {[::ccs_test::worst $currents {5e-6 1.782e-3 0.9e-3}] < 1e-3}]
} -result {1 1}

tcltest::test ccs-3 {the charge of a sampled RC edge is the load's over 98 % of the swing} -body {
    set path [::ccs_test::rc_file charge rise 1000.0 10e-15]
    lassign [weft::measure::sample_wave $path $weft::measure::wave_levels rise 1.8 test] times currents
    set charge [weft::ccs::charge [lmap t $times {expr {$t * 1e9}}] [lmap i $currents {expr {$i * 1e3}}]]
    # Trapezoids on the convex RC current overstate the charge by 0.2 %
    expr {abs($charge / (0.010 * 0.98 * 1.8) - 1) < 0.005}
} -result 1

# By hand: an RC edge carries C (0.98 VDD) from 1 to 99 % of its swing
tcltest::test ccs-4 {points are added between two crossings until the charge is right, within the allowed count} -body {
    set path [::ccs_test::rc_file gaps rise 1000.0 10e-15]
    lassign [weft::measure::sample_wave $path {0.01 0.99} rise 1.8 test] times currents
    set charge [weft::ccs::charge [lmap t $times {expr {$t * 1e9}}] [lmap i $currents {expr {$i * 1e3}}]]

    # Each added current lies on the RC curve
    set worst 0
    foreach t $times i $currents {
        set worst [expr {max($worst, abs($i - 1.8e-3 * exp(-$t / 1e-11)) / (1.8e-3 * exp(-$t / 1e-11)))}]
    }
    list [expr {[llength $times] > 2}] [expr {[llength $times] <= $weft::measure::wave_points}] \
        [expr {$worst < 1e-3}] [expr {abs($charge / (0.010 * 0.98 * 1.8) - 1) < 0.005}]
} -result {1 1 1 1}

# By hand: a bump between the first two crossings swings the current both
# ways; the points carry 0.8 by trapezoids, and the two crossings alone 1.0
tcltest::test ccs-4a {a bump between two crossings is sampled, so its charge is kept} -body {
    set times {0.0 1.0}
    set currents {1.0 1.0}
    set samples {}
    foreach t {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} i {1.0 3.0 1.0 -1.0 -1.0 1.0 1.0 1.0 1.0} {
        lappend samples $t $i
    }
    lassign [weft::measure::fill_gaps $times $currents $samples] filled_times filled_currents
    set expected [weft::measure::segment_charge [concat 0.0 [dict keys $samples] 1.0] [concat 1.0 [dict values $samples] 1.0] 0 10]
    list [format %.4f $expected] [format %.4f [weft::ccs::charge $filled_times $filled_currents]]
} -result {0.8000 0.8000}

tcltest::test ccs-5 {an edge that never reaches the last level fails} -body {
    set path [::ccs_test::rc_file short rise 1000.0 10e-15 40]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 0 5]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    weft::measure::sample_wave $path {0.01 0.99} rise 1.8 "test point"
} -returnCodes error -match glob -result {test point: the output never reaches 0.99 of its swing in *}

tcltest::test ccs-6 {a garbled waveform line fails} -body {
    set path [file join $::ccs_test::folder garbled.data]
    set channel [open $path w]
    puts $channel " time v(y) i(v_il_y)\n0 0 0\n1e-12 0.5 nan\n2e-12 1.8 0"
    close $channel
    weft::measure::sample_wave $path {0.01 0.99} rise 1.8 "test point"
} -returnCodes error -match glob -result {test point: unreadable waveform line '1e-12 0.5 nan' in *}

tcltest::test ccs-7 {a missing waveform file fails} -body {
    weft::measure::sample_wave [file join $::ccs_test::folder none.data] {0.01 0.99} rise 1.8 "test point"
} -returnCodes error -match glob -result {test point: ngspice wrote no waveform file *none.data}

tcltest::test ccs-8 {a current that drives the other edge fails, in both senses} -body {
    list [catch {weft::measure::wave_check {0.1 0.2} {0.5 -0.1} rise p} rising] $rising \
        [catch {weft::measure::wave_check {0.1 0.2} {-0.5 0.1} fall p} falling] $falling
} -result {1 {p: the load current -0.1 mA at 0.2 ns does not drive the rise} 1 {p: the load current 0.1 mA at 0.2 ns does not drive the fall}}

tcltest::test ccs-8a {a current whose charge moves the load away from the final rail fails} -body {
    weft::measure::wave_check {0.1 0.2 0.3} {0.1 -5.0 0.1} rise p
} -returnCodes error -result {p: the load current carries -0.49 pC, which does not drive the rise}

# Trapezoids of 0.5 (1 - 1) and 0.5 (-1 + 1) over 1 ns give exactly 0 pC,
# and a middle current of 0.999 mA less leaves 0.001 pC
tcltest::test ccs-8b {a current whose charge is exactly zero fails on either edge, one just above zero passes} -body {
    set result {}
    foreach {edge sign} {rise 1.0 fall -1.0} {
        lappend result [catch {weft::measure::wave_check {0.0 1.0 2.0} [lmap current {1.0 -1.0 1.0} {expr {$sign * $current}}] $edge p} message] $message
        lappend result [catch {weft::measure::wave_check {0.0 1.0 2.0} [lmap current {1.0 -0.999 1.0} {expr {$sign * $current}}] $edge p}]
    }
    set result
} -result {1 {p: the load current carries 0 pC, which does not drive the rise} 0 1 {p: the load current carries 0 pC, which does not drive the fall} 0}

tcltest::test ccs-8c {a first or last current of exactly zero fails on either edge} -body {
    set result {}
    foreach {edge sign} {rise 1.0 fall -1.0} {
        foreach currents {{0.0 1.0 1.0} {1.0 1.0 0.0}} {
            lappend result [catch {weft::measure::wave_check {0.0 1.0 2.0} [lmap current $currents {expr {$sign * $current}}] $edge p}]
        }
    }
    set result
} -result {1 1 1 1}

tcltest::test ccs-9 {samples out of time order fail} -body {
    weft::measure::wave_check {0.1 0.3 0.2} {0.5 0.4 0.3} rise p
} -returnCodes error -result {p: the output current samples are not in time order (0.1 0.3 0.2)}

# A switch inverter through 1 kohm into its internal 5 fF and a 10 fF load:
# the load takes (V/R) (10/15) (1 - s) at share s of the swing, and the
# input's 50 % is at 50 ps plus half of 0.1 ns / 0.6
tcltest::test ccs-10 {the load current of the switch inverter matches the hand calculation on both edges} -body {
    set bench [weft::measure::bench swinv A Y $::ccs_test::swinv [weft::corners::parse GtKttTtVt]]
    set folder [file join $::ccs_test::folder swinv]
    set session [weft::ngspice::open_session $folder]
    set result {}
    try {
        foreach {edge input_edge sign} {rise fall 1.0 fall rise -1.0} {
            set arc [dict create related A pin Y when "" edge $edge input_edge $input_edge levels {}]
            set point [weft::measure::arc_point session $bench $arc 1e-10 10e-15]

            # The ideal switch starts its current within one time step, so
            # the levels below 5 % are left out of the comparison
            set shares [lmap share $weft::measure::wave_levels {expr {$share < 0.05 ? [continue] : $share}}]
            lassign [weft::measure::level_crossings [file join $folder wave.data] $shares $edge 1.8 test] times currents
            set expected [lmap share $shares {expr {$sign * 1.8e-3 * (10.0 / 15.0) * (1 - $share)}}]
            lassign [dict get $point wave] written_times written_currents
            lappend result [format %.5f [dict get $point reference]] \
                [expr {[::ccs_test::worst $currents $expected] < 0.002}] \
                [expr {$sign * [lindex $written_currents end] > 0}]
        }
    } finally {
        weft::ngspice::close_session session
    }
    set result
} -result {0.13333 1 1 0.13333 1 1}

# Measurements of the capin library whose waveforms are known exactly: a
# constant current that moves the load from 1 to 99 % in T, starting at t1,
# so the 50 % crossing is at t1 + T/2
proc ::ccs_test::cell {{change {}}} {
    variable slews
    variable loads
    set arcs [dict create]
    foreach edge {rise fall} {
        set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
        set table [dict create index_1 $slews index_2 $loads]
        foreach quantity {delay transition energy reference wave} {
            dict set table $quantity {}
        }
        foreach slew $slews {
            set rows [dict create delay {} transition {} energy {} reference {} wave {}]
            foreach load $loads {
                set start [expr {0.15 + 0.1 * $slew}]
                set span [expr {0.02 + 20 * $load}]
                set current [expr {$sign * $load * 0.98 * 1.8 / $span}]
                set times [lmap share {0 0.25 0.5 0.75 1} {expr {$start + $share * $span}}]
                set currents [lrepeat 5 $current]
                if {[dict exists $change $edge $slew $load]} {
                    set currents [lmap value $currents {expr {$value * [dict get $change $edge $slew $load]}}]
                }
                dict lappend rows delay [expr {$start + $span / 2 - 0.1}]
                dict lappend rows transition [expr {0.6 * $span / 0.98}]
                dict lappend rows energy 0.001
                dict lappend rows reference 0.1
                dict lappend rows wave [list $times $currents]
            }
            dict for {quantity row} $rows {
                dict lappend table $quantity $row
            }
        }
        dict set table centres {}
        dict set table worst 0
        dict set table runs 9
        dict set table status ok
        dict set arcs [list A Y {} $edge] $table
    }
    set receiver_rise [dict create index_1 $slews first {0.0019 0.0020 0.0021} second {0.0024 0.0023 0.0022} full {0.00215 0.00215 0.00215}]
    set receiver_fall [dict create index_1 $slews first {0.0016 0.0017 0.0018} second {0.0026 0.0025 0.0024} full {0.0021 0.0021 0.0021}]
    set pins [dict create A [dict create \
        rise [dict create first 0.0020 second 0.0023 full 0.00215 receiver $receiver_rise] \
        fall [dict create first 0.0017 second 0.0025 full 0.0021 receiver $receiver_fall] slew 0.05 load 0.004]]
    set leakage [dict create !A [dict create power 0.2 power_finer 0.2 change 0] A [dict create power 0.3 power_finer 0.3 change 0]]
    return [dict create status ok problems {} pins $pins arcs $arcs leakage $leakage]
}

# Scale of the currents at one point of an edge
proc ::ccs_test::change {edge slew load scale} {
    dict set change $edge $slew $load $scale
    return $change
}

# Write the capin library from a cache of one cell, with or without CCS
proc ::ccs_test::write {name measured {ccs 1}} {
    variable folder
    variable capin
    weft::lib::clear
    uplevel #0 [list source $capin]
    set cache [dict create key tt_Tt_Vt corner GtKttTtVt section Ktt temp 27 vdd 1.8 cells [dict create capin $measured]]
    set path [file join $folder $name.lib]
    weft::liberty::write_library {*}[expr {$ccs ? "-ccs" : ""}] $path GtKttTtVt $cache
    return $path
}

# Check a written library, returning its problems or its counts
proc ::ccs_test::check {path} {
    set result [weft::ccs::check [weft::libread::read $path]]
    if {[llength [dict get $result problems]] > 0} {
        return [dict get $result problems]
    }
    return [list [dict get $result vectors] [dict get $result receivers]]
}

tcltest::test ccs-11 {the CCS view holds a vector for each grid point and the receiver tables, and passes its check} -body {
    set path [::ccs_test::write plain [::ccs_test::cell]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all {output_current_rise \(\)} $text] [regexp -all {output_current_fall \(\)} $text] \
        [regexp -all {vector \(current_test\)} $text] [regexp -all {receiver_capacitance[12]_(rise|fall) \(receiver_test_3\)} $text] \
        [::ccs_test::check $path]
} -result {1 1 18 4 {18 1}}

tcltest::test ccs-12 {the NLDM view holds no CCS group} -body {
    set path [::ccs_test::write nldm [::ccs_test::cell] 0]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all {output_current|receiver_capacitance|current_test} $text] [::ccs_test::check $path]
} -result {0 {0 0}}

tcltest::test ccs-13 {OpenSTA reads the CCS view with no warning} -body {
    set path [::ccs_test::write opensta [::ccs_test::cell]]
    set script [file join $::ccs_test::folder read.tcl]
    set channel [open $script w]
    puts $channel [format {read_liberty %s
puts "read [llength [get_lib_cells */*]] cells"} $path]
    close $channel
    exec sta -no_init -no_splash -exit $script 2>@1
} -result {read 1 cells}

tcltest::test ccs-14 {currents 0.9 % high or low pass the charge check, 1.1 % high or low fail} -body {
    set result {}
    foreach scale {1.009 0.991 1.011 0.989} {
        set path [::ccs_test::write scale [::ccs_test::cell [::ccs_test::change rise 0.05 0.004 $scale]]]
        lappend result [::ccs_test::check $path]
    }
    set result
} -match glob -result {{18 1} {18 1} {{capin/Y from A rise at slew 0.05 ns, load 0.004 pF: the current carries * pC, 1.10 % from the load's 0.007056 pC}} {{capin/Y from A rise at slew 0.05 ns, load 0.004 pF: the current carries * pC, -1.10 % from the load's 0.007056 pC}}}

tcltest::test ccs-15 {a doubled current fails the charge check on a falling edge too} -body {
    ::ccs_test::check [::ccs_test::write doubled [::ccs_test::cell [::ccs_test::change fall 0.2 0.012 2.0]]]
} -match glob -result {{capin/Y from A fall at slew 0.2 ns, load 0.012 pF: the current carries * pC, 100.00 % from the load's *}}

tcltest::test ccs-16 {a current of the wrong sign is refused by the writer} -body {
    ::ccs_test::write sign [::ccs_test::cell [::ccs_test::change fall 0.01 0.001 -1.0]]
} -returnCodes error -match glob -result {capin A->Y when '' fall output current at slew 0.01 ns, load 0.001 pF: the load current * mA at * ns does not drive the fall}

# The crossing check: delays of 0.2 to 0.4 ns, so the bound is 2 %
proc ::ccs_test::shifted {name share} {
    set measured [::ccs_test::cell]
    set table [dict get $measured arcs {A Y {} rise}]
    set rows [dict get $table delay]
    set delay [lindex $rows 2 2]
    lset rows 2 2 [expr {$delay * (1 + $share)}]
    dict set table delay $rows
    dict set measured arcs {A Y {} rise} $table
    return [::ccs_test::check [::ccs_test::write $name $measured]]
}

tcltest::test ccs-17 {an NLDM delay 1.9 % from the current's crossing passes, 2.1 % fails, either way} -body {
    list [::ccs_test::shifted near_up 0.019] [::ccs_test::shifted near_down -0.019] \
        [llength [::ccs_test::shifted far_up 0.021]] [llength [::ccs_test::shifted far_down -0.021]]
} -result {{18 1} {18 1} 1 1}

tcltest::test ccs-18 {exchanged rise and fall delays fail the crossing check} -body {
    set measured [::ccs_test::cell]
    set rise [dict get $measured arcs {A Y {} rise} delay]
    set fall [lmap row $rise {lmap value $row {expr {$value * 1.3}}}]
    dict set measured arcs {A Y {} fall} delay $rise
    dict set measured arcs {A Y {} rise} delay $fall
    expr {[llength [::ccs_test::check [::ccs_test::write exchanged $measured]]] > 0}
} -result 1

tcltest::test ccs-19 {a doubled C2 fails the receiver check} -body {
    set measured [::ccs_test::cell]
    dict set measured pins A rise receiver second {0.0048 0.0046 0.0044}
    ::ccs_test::check [::ccs_test::write c2 $measured]
} -result {{capin/A: C1 and C2 at the middle slew give 0.0027 pF over the full swing, the pin capacitance is 0.002125 pF}}

tcltest::test ccs-20 {receiver tables exchanged between edges fail against the pin capacitances} -body {
    set measured [::ccs_test::cell]
    set rise [dict get $measured pins A rise receiver]
    dict set measured pins A rise receiver [dict get $measured pins A fall receiver]
    dict set measured pins A fall receiver $rise
    ::ccs_test::check [::ccs_test::write exchanged_receiver $measured]
} -result {{capin/A: rise_capacitance 0.002 pF is not receiver_capacitance1_rise 0.0017 pF at the middle slew}}

# By hand: 1 mA into 1 pF moves 1.8 V by 49 % in 0.882 ns
tcltest::test ccs-21 {the crossing of a constant current matches the hand calculation} -body {
    format %.6f [weft::ccs::crossing_time {0 0.5 1.0} {1.0 1.0 1.0} 1.0 1.8 0.5]
} -result 0.882000

# By hand: a current rising as t mA/ns moves 1 pF by t^2/2 V, so 0.882 V
# more is reached at sqrt(1.764) = 1.328157 ns
tcltest::test ccs-22 {the crossing of a rising current matches the hand calculation} -body {
    format %.6f [weft::ccs::crossing_time {0 1.0 2.0} {0 1.0 2.0} 1.0 1.8 0.5]
} -result 1.328157

tcltest::test ccs-23 {a current that never reaches the crossing fails} -body {
    weft::ccs::crossing_time {0 0.1} {1.0 1.0} 1.0 1.8 0.5
} -returnCodes error -result {the current never moves the load to 0.5 of the swing}

tcltest::test ccs-24 {a library without a VDD voltage fails the check} -body {
    weft::ccs::check [weft::libread::parse "library (x) \{ voltage_map (VSS, 0); \}"]
} -returnCodes error -result {library (x) has no voltage_map for VDD}

tcltest::test ccs-25 {the flow's check fails on a library without CCS groups} -body {
    set path [::ccs_test::write flow_nldm [::ccs_test::cell] 0]
    list [catch {exec tclsh [file join $::root tests ccs_check.tcl] $path} output] $output
} -match glob -result {1 {ccs_check: *flow_nldm.lib: 0 current vectors and 0 receiver pins*}}
