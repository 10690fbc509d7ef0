# Consistency of the CCS groups of a written Liberty

namespace eval ::weft::ccs {
    # Share of the swing that the current vectors span, from 1 to 99 %
    variable first_share 0.01
    variable last_share 0.99
    # Bounds: charge as a share of the load's, and the 50 % crossing of the
    # integrated current against the NLDM delay (percent or ns, the larger)
    variable charge_share 0.01
    variable crossing {2.0 0.001}
    # Receiver sums against the pin capacitances, as a share
    variable receiver_share 1e-4
}

# Charge of a current vector, by trapezoids (pC for ns and mA)
proc ::weft::ccs::charge {times currents} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return $total
}

# Time at which a current into a lumped load has moved it by a share of the
# swing, starting from the first sample's share
proc ::weft::ccs::crossing_time {times currents load vdd share} {
    variable first_share
    set moved [expr {$first_share * $vdd}]
    set target [expr {$share * $vdd}]
    # Take the edge's sense from the charge, since a coupled bump may carry
    # current the other way for a while
    set sign [expr {[charge $times $currents] < 0 ? -1.0 : 1.0}]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set step [expr {$sign * 0.5 * ($i0 + $i1) * ($t1 - $t0) / $load}]
        if {$step > 0 && $moved + $step >= $target} {
            # Solve the trapezoid with a linear current for the time of the target
            set i0 [expr {$sign * $i0}]
            set i1 [expr {$sign * $i1}]
            set need [expr {($target - $moved) * $load}]
            set slope [expr {($i1 - $i0) / ($t1 - $t0)}]
            if {abs($slope) < 1e-12} {
                return [expr {$t0 + $need / $i0}]
            }
            set root [expr {sqrt(max(0.0, $i0 * $i0 + 2 * $slope * $need))}]
            return [expr {$t0 + ($root - $i0) / $slope}]
        }
        set moved [expr {$moved + $step}]
    }
    error "the current never moves the load to [format %.3g $share] of the swing"
}

# Supply voltage of a library's VDD
proc ::weft::ccs::vdd {library} {
    foreach pair [dict get $library attributes] {
        lassign $pair name value
        if {$name eq "voltage_map" && [lindex $value 0] eq "VDD"} {
            return [lindex $value 1]
        }
    }
    error "[weft::libread::describe $library] has no voltage_map for VDD"
}

# Value of a 2-D table at one of its grid points
proc ::weft::ccs::grid_value {table slew load what} {
    set i [lsearch -exact -real [dict get $table index_1] $slew]
    set j [lsearch -exact -real [dict get $table index_2] $load]
    if {$i < 0 || $j < 0} {
        error "$what: slew $slew ns and load $load pF are not a grid point of the table"
    }
    return [lindex [dict get $table values] $i $j]
}

# Figures of every CCS group of a library, and the problems found
#
# Returns a dict: vectors (count), worst_charge (share), worst_crossing
# (share of its bound), receivers (count), problems (list).
proc ::weft::ccs::check {library} {
    variable first_share
    variable last_share
    variable charge_share
    variable crossing
    variable receiver_share
    set vdd [vdd $library]
    set result [dict create vectors 0 worst_charge 0.0 worst_crossing 0.0 receivers 0 problems {}]
    foreach cell [weft::libread::groups $library cell] {
        set cell_name [lindex [dict get $cell args] 0]
        foreach pin [weft::libread::groups $cell pin] {
            set pin_name [lindex [dict get $pin args] 0]
            set where "$cell_name/$pin_name"
            if {[catch {check_receiver $pin $where $receiver_share} message]} {
                dict lappend result problems $message
            } elseif {$message} {
                dict incr result receivers
            }
            foreach timing [weft::libread::groups $pin timing] {
                set related [weft::libread::attribute $timing related_pin]
                foreach edge {rise fall} {
                    set groups [weft::libread::groups $timing output_current_$edge]
                    if {[llength $groups] == 0} {
                        continue
                    }
                    set arc "$where from $related $edge"
                    if {[catch {
                        set delays [weft::libread::table [weft::libread::group $timing cell_$edge]]
                        set vectors [weft::libread::groups [lindex $groups 0] vector]
                        if {[llength $vectors] != [llength [dict get $delays index_1]] * [llength [dict get $delays index_2]]} {
                            error "$arc: [llength $vectors] vectors for a [llength [dict get $delays index_1]] by [llength [dict get $delays index_2]] grid"
                        }
                        foreach vector $vectors {
                            set table [weft::libread::table $vector]
                            set slew [lindex [dict get $table index_1] 0]
                            set load [lindex [dict get $table index_2] 0]
                            set times [dict get $table index_3]
                            set currents [lindex [dict get $table values] 0]
                            set point "$arc at slew $slew ns, load $load pF"
                            if {[llength $times] != [llength $currents]} {
                                error "$point: [llength $times] times for [llength $currents] currents"
                            }
                            weft::measure::wave_check $times $currents $edge $point

                            # Charge against the load over the sampled swing
                            set expected [expr {$load * ($last_share - $first_share) * $vdd}]
                            set charged [expr {abs([charge $times $currents])}]
                            set share [expr {abs($charged / $expected - 1)}]
                            if {$share > [dict get $result worst_charge]} {
                                dict set result worst_charge $share
                            }
                            if {$share > $charge_share} {
                                error [format "%s: the current carries %.4g pC, %.2f %% from the load's %.4g pC" \
                                    $point $charged [expr {100 * ($charged / $expected - 1)}] $expected]
                            }

                            # 50 % crossing of the lumped load against the NLDM delay
                            set reference [weft::libread::attribute $vector reference_time]
                            set delay [expr {[crossing_time $times $currents $load $vdd 0.5] - $reference}]
                            set table_delay [grid_value $delays $slew $load $point]
                            set miss [expr {abs([weft::interp::miss $table_delay $delay {*}$crossing])}]
                            if {$miss > [dict get $result worst_crossing]} {
                                dict set result worst_crossing $miss
                            }
                            if {$miss > 1} {
                                error [format "%s: the current crosses 50 %% %.4g ns after the reference, cell_%s says %.4g ns" \
                                    $point $delay $edge $table_delay]
                            }
                            dict incr result vectors
                        }
                    } message]} {
                        dict lappend result problems $message
                    }
                }
            }
        }
    }
    return $result
}

# Receiver tables of an input pin against its capacitances; 1 if it has them
#
# The pin's rise and fall capacitance must be C1 at the middle slew of the
# receiver axis, and C2 must lie above zero at every slew. C2 ends at the
# slew's upper threshold and the pin capacitance at the rail, so the two
# are not tied.
proc ::weft::ccs::check_receiver {pin where share} {
    set groups [weft::libread::groups $pin receiver_capacitance]
    if {[llength $groups] == 0} {
        return 0
    }
    set receiver [lindex $groups 0]
    foreach edge {rise fall} {
        set first [weft::libread::table [weft::libread::group $receiver receiver_capacitance1_$edge]]
        set second [weft::libread::table [weft::libread::group $receiver receiver_capacitance2_$edge]]
        if {[dict get $first index_1] ne [dict get $second index_1]} {
            error "$where: receiver_capacitance1_$edge and 2_$edge have different slews"
        }
        set middle [expr {[llength [dict get $first index_1]] / 2}]
        set c1 [lindex [dict get $first values] 0 $middle]
        set pin_value [weft::libread::attribute $pin ${edge}_capacitance]
        if {abs($c1 - $pin_value) > $share * $pin_value} {
            error "$where: ${edge}_capacitance $pin_value pF is not receiver_capacitance1_$edge $c1 pF at the middle slew"
        }
        foreach value [lindex [dict get $second values] 0] {
            if {!($value > 0)} {
                error "$where: receiver_capacitance2_$edge holds $value pF, not a capacitance"
            }
        }
    }
    return 1
}
