# ngspice session over a pipe

namespace eval ::weft::ngspice {
    variable serial 0
    variable error_pattern {(?i)^\s*(error\b|error:|fatal\b)|simulation interrupted|aborted|timestep too small|no such command|undefined parameter|unable to open|could not find|unknown subckt|run spice anyway|singular matrix|gmin stepping failed|source stepping failed|event not found}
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
