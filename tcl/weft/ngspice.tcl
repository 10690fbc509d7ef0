# ngspice session over a pipe

namespace eval ::weft::ngspice {
    variable serial 0
    # Lines that fail a run. A failed gmin stepping is not among them, since
    # ngspice then tries source stepping, whose failure ends the search.
    variable error_pattern {(?i)^\s*(error\b|error:|fatal\b)|simulation interrupted|aborted|timestep too small|no such command|undefined parameter|unable to open|could not find|unknown subckt|run spice anyway|singular matrix|source stepping failed|event not found}

    # Bound of every transient, checked before ngspice runs it. The stop
    # time may lie at most stop_multiple times the point's input ramp and
    # RC time past the ramp's start, and the run may take at most
    # points_limit time points of 1 ps. The RC time counts the load through
    # 100 kohm, the pull resistor of the disable arcs, which is weaker than
    # every driver of the library. The multiple lets a run at the smallest
    # grid point (5 ps and 0.2 fF, 28.3 ps) take the four fourfold settling
    # stretches of measure::transient, 257 ns.
    variable stop_multiple 10000
    variable points_limit 4000000
    variable resolution 1e-12
    variable bound_resistance 100e3
}

# RC time of a load in F through the bound's resistance and a wire's own in ohm
proc ::weft::ngspice::rc_time {capacitance {resistance 0}} {
    variable bound_resistance
    return [expr {($bound_resistance + $resistance) * $capacitance}]
}

# Check a transient against the bound, before ngspice runs it
#
# The ramp is the input's 0 to 100 % time, the slew over 0.6. A run must
# last at least the ramp and the RC time, so its time points are counted
# over the longer of that and its stop time: a load given in F where pF
# were meant fails here even when its stop time is short. Times in s.
proc ::weft::ngspice::bound {start stop slew rc} {
    variable stop_multiple
    variable points_limit
    variable resolution
    foreach {name value} [list start $start "stop time" $stop slew $slew "RC time" $rc] {
        if {![string is double -strict $value] || !($value >= 0 && $value < Inf)} {
            error "the deck's $name [list $value] is not a time in s"
        }
    }
    set scale [expr {$slew / 0.6 + $rc}]
    set longest [expr {$start + $stop_multiple * $scale}]
    if {$stop > $longest} {
        error [format "the run would stop at %.4g ns, past %d times the input ramp and RC time of %.4g ns, so it is not run" \
            [expr {$stop * 1e9}] $stop_multiple [expr {$scale * 1e9}]]
    }
    set points [expr {max($stop, $start + $scale) / $resolution}]
    if {$points > $points_limit} {
        error [format "the run would take %.4g time points of %g ps, past the bound of %d, so it is not run" \
            $points [expr {$resolution * 1e12}] $points_limit]
    }
    return $points
}

# Start ngspice in pipe mode in a run folder
proc ::weft::ngspice::open_session {folder {log ""}} {
    file mkdir $folder
    set init [file join $folder .spiceinit]
    set channel [open $init w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    puts $channel "set numdgt=10"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    close $channel

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    global env
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    try {
        set pipe [open "|ngspice -p 2>@1" r+]
    } finally {
        cd $here
        unset env(SPICE_USERINIT_DIR)
        if {$saved ne ""} {
            array set env $saved
        }
    }
    fconfigure $pipe -buffering line -blocking 1 -translation lf
    if {$log eq ""} {
        set log [file join $folder session.log]
    }
    set logfile [open $log w]
    return [dict create pipe $pipe log $logfile folder [file normalize $folder] commands 0]
}

# Send commands and collect what they print, up to a marker
proc ::weft::ngspice::send {sessionName commands} {
    upvar 1 $sessionName session
    variable serial
    variable error_pattern
    set pipe [dict get $session pipe]
    set marker "@@done[incr serial]@@"
    set text [join $commands \n]
    puts [dict get $session log] $text
    puts $pipe $text
    puts $pipe "echo $marker"
    flush $pipe
    dict incr session commands [llength $commands]

    set output {}
    while {1} {
        if {[gets $pipe line] < 0} {
            error "ngspice ended before the marker [string range $marker 2 end-2]:\n[join [lrange $output end-15 end] \n]"
        }
        puts [dict get $session log] $line
        if {$line eq $marker} {
            break
        }
        lappend output $line
    }
    set errors [lsearch -all -inline -regexp $output $error_pattern]
    if {[llength $errors] > 0} {
        error "ngspice: [join [lrange $errors 0 2] {; }]"
    }
    return $output
}

# Values printed as "@R name value" lines
proc ::weft::ngspice::results {output} {
    set values {}
    foreach line $output {
        if {[regexp {^@R\s+(\S+)\s*(.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    return $values
}

# Close the session
proc ::weft::ngspice::close_session {sessionName} {
    upvar 1 $sessionName session
    set pipe [dict get $session pipe]
    catch {
        puts $pipe quit
        flush $pipe
    }
    catch {read $pipe}
    set status [catch {close $pipe} message]
    close [dict get $session log]
    return $status
}
