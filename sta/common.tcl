# Shared procedures of the OpenSTA scripts

# Read a setting, or its default where one is given
proc weft_setting {name {default ""}} {
    if {[info exists ::env(WEFT_$name)] && $::env(WEFT_$name) ne ""} {
        return $::env(WEFT_$name)
    }
    if {$default eq ""} {
        error "WEFT_$name is not set"
    }
    return $default
}

# Lines of the worst arrival and slew of each pin and edge, in ns, under a
# name for each pin
proc weft_arrival_lines {pins names} {
    set lines {}
    foreach pin $pins name $names {
        set vertex [lindex [$pin vertices] 0]
        foreach edge {rise fall} {
            set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]
            if {$path eq "NULL" || $path eq ""} {
                error "$name has no $edge arrival"
            }
            lappend lines [format "weft: arrival %s %s %.7g" $name $edge [expr {[$path arrival] * 1e9}]]
            lappend lines [format "weft: slew %s %s %.7g" $name $edge [expr {[$vertex slew $edge max] * 1e9}]]
        }
    }
    return $lines
}
