# Wire ladder

namespace eval ::wire {}

# Sum the Elmore delay at the far end of a ladder of {ohms farads} segments
proc ::wire::elmore {segments} {
    set delay 0.0
    set upstream 0.0
    foreach segment $segments {
        lassign $segment ohms farads
        set upstream [expr {$upstream + $ohms}]
        set delay [expr {$delay + $upstream * $farads}]
    }
    return $delay
}

# Sum the capacitance of a ladder
proc ::wire::capacitance {segments} {
    set total 0.0
    foreach segment $segments {
        set total [expr {$total + [lindex $segment 1]}]
    }
    return $total
}

# Sum the resistance of a ladder
proc ::wire::resistance {segments} {
    set total 0.0
    foreach segment $segments {
        set total [expr {$total + [lindex $segment 0]}]
    }
    return $total
}
