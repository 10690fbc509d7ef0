# Table interpolation and grid refinement

namespace eval ::weft::interp {}

# Interval of a sorted axis that holds a value, extrapolating at the ends
proc ::weft::interp::interval {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        error "an axis needs two points at least, it has $count"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value < [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    return $i
}

# Bilinear interpolation in index values, as OpenSTA does it
proc ::weft::interp::bilinear {index_1 index_2 values x y} {
    if {[llength $values] != [llength $index_1]} {
        error "table has [llength $values] rows for [llength $index_1] index_1 values"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "table row has [llength $row] values for [llength $index_2] index_2 values"
        }
    }
    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set x1 [lindex $index_1 $i]
    set x2 [lindex $index_1 $i+1]
    set y1 [lindex $index_2 $j]
    set y2 [lindex $index_2 $j+1]
    set u [expr {double($x - $x1) / ($x2 - $x1)}]
    set v [expr {double($y - $y1) / ($y2 - $y1)}]
    set v11 [lindex $values $i $j]
    set v12 [lindex $values $i $j+1]
    set v21 [lindex $values $i+1 $j]
    set v22 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v11 + (1 - $u) * $v * $v12
                  + $u * (1 - $v) * $v21 + $u * $v * $v22}]
}

# Allowance: the larger of a share of the reference and an absolute floor
proc ::weft::interp::allowance {reference percent floor} {
    return [expr {max(abs($reference) * $percent / 100.0, $floor)}]
}

# Error over allowance, signed
proc ::weft::interp::miss {simulated interpolated percent floor} {
    return [expr {($interpolated - $simulated) / [allowance $simulated $percent $floor]}]
}

# Midpoint of two index values, rounded to keep Liberty indices short
proc ::weft::interp::midpoint {low high} {
    set middle [format %.6g [expr {($low + $high) / 2.0}]]
    if {!($low < $middle && $middle < $high)} {
        error "the interval $low to $high is too short to split at six digits"
    }
    return $middle
}

# Insert midpoints of the marked intervals into an axis
proc ::weft::interp::split_axis {axis intervals} {
    set result {}
    set marked [lsort -integer -unique $intervals]
    foreach i $marked {
        if {$i < 0 || $i + 1 >= [llength $axis]} {
            error "interval $i is not an interval of the axis $axis"
        }
    }
    for {set i 0} {$i < [llength $axis]} {incr i} {
        lappend result [lindex $axis $i]
        if {$i in $marked} {
            lappend result [midpoint [lindex $axis $i] [lindex $axis $i+1]]
        }
    }
    return $result
}

# Axes to split for a cell, from the errors of its edge midpoints
#
# Bilinear interpolation misses a quadratic surface at a cell centre by the
# sum of what linear interpolation misses along each axis at the edge
# midpoints, so the axis with the larger edge error is split, and the other
# one too where its own error takes half the target or more.
proc ::weft::interp::split_choice {slew_miss load_miss} {
    set slew_miss [expr {abs($slew_miss)}]
    set load_miss [expr {abs($load_miss)}]
    set axes {}
    if {$slew_miss >= $load_miss || $slew_miss >= 0.5} {
        lappend axes slew
    }
    if {$load_miss > $slew_miss || $load_miss >= 0.5} {
        lappend axes load
    }
    return $axes
}
