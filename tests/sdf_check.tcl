#!/usr/bin/env tclsh
# SDF round trip of the glue block

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Print the differences past the limit, largest first
proc print_past {corner comparison {count 5}} {
    foreach item [lrange [weft::sdf::past_limit $comparison] 0 [expr {$count - 1}]] {
        lassign $item pin edge delay difference
        puts [format "sdf_check: %s:   %-24s %-4s %-3s %10.4f ps" $corner $pin $edge $delay $difference]
    }
}

# Print the largest difference of a comparison for min and max
proc print_worst {corner label comparison} {
    set past [weft::sdf::past_limit $comparison]
    foreach delay {max min} {
        set part [dict get $comparison $delay]
        puts [format "sdf_check: %s: %s: %s: %d arrivals, largest difference %.6g ps at %s %s, %d past %g ps" \
            $corner $label $delay [dict get $part count] [dict get $part worst] [dict get $part pin] \
            [dict get $part edge] [llength [lsearch -all -index 2 $past $delay]] $weft::sdf::limit]
    }
}

# Run the sessions at one corner and check them
#
# The first corner also reads back the file as OpenSTA wrote it, which must
# fail at the three-state arcs alone, and a file written with the default
# digits, which must fail at an arrival that the completed -digits 6 file
# holds within the limit.
proc corner_check {root corner first_corner} {
    set folder [file join $root build sdf $corner]
    set liberty [file join $root build liberty $corner weft__$corner.lib]
    set spef [file join $root build spef $corner glue.spef]
    foreach path [list $liberty $spef] {
        if {![file readable $path]} {
            error "no file $path"
        }
    }
    puts "sdf_check: $corner: timing on the detailed SPEF and writing the SDF in $folder"
    set report [weft::sdf::run -folder $folder -top glue -liberty $liberty \
        -verilog [file join $root nets glue.v] -spef $spef -default $first_corner -raw $first_corner]
    set first [dict get $report first]
    set second [dict get $report second]
    set failed 0
    set completed [dict get $report completed second]
    puts "sdf_check: $corner: [llength [dict get $completed rewritten]] three-state IOPATHs written again with six\
        values; enable values where write_sdf lies one unit of the last digit off report_edges: [dict get $completed off]"

    # Compare the completed -digits 6 file
    set reference [weft::sdf::differences [dict get $first arrival] [dict get $second arrival]]
    print_worst $corner "-digits 6" $reference
    if {[catch {weft::sdf::compare $first $second} message]} {
        puts "sdf_check: $corner: FAIL: $message"
        print_past $corner $reference
        set failed 1
    }
    if {!$first_corner} {
        return $failed
    }

    # Check that the file as OpenSTA wrote it fails
    if {[catch {weft::sdf::defect $first [dict get $report raw] $reference [dict get $report pairs]} message]} {
        puts "sdf_check: $corner: FAIL: $message"
        set failed 1
    } else {
        puts [format "sdf_check: %s: as OpenSTA wrote it: %d timing edges without an SDF delay, all three-state;\
            %d of %d arrivals past %g ps, the largest %.6g ps at %s %s %s (caught)" $corner \
            [llength [dict get $message unannotated]] [llength [dict get $message past]] [dict get $message count] \
            $weft::sdf::limit [dict get $message worst] [dict get $message pin] [dict get $message edge] \
            [dict get $message delay]]
        print_worst $corner "as OpenSTA wrote it" $message
    }

    # Check that the default digits are caught
    if {[catch {weft::sdf::caught $first [dict get $report default] $reference} message]} {
        puts "sdf_check: $corner: FAIL: $message"
        set failed 1
    } else {
        set caught [dict get $message caught]
        lassign [lindex $caught 0] pin edge delay difference
        puts [format "sdf_check: %s: default digits: largest difference %.6g ps at %s %s %s; caught at %d arrivals\
            that -digits 6 holds within %g ps" $corner [dict get $message worst] [dict get $message pin] \
            [dict get $message edge] [dict get $message delay] [llength $caught] $weft::sdf::limit]
    }
    return $failed
}

proc main {root corners} {
    if {[llength $corners] == 0} {
        puts "sdf_check: no corner given"
        return 1
    }
    puts [format "sdf_check: every input port ramps in %g ns (set_input_transition) and every output port carries %g pF;\
        delay calculator ccs_ceff; arrivals must agree within %g ps" [expr {$weft::bench::slew * 1e9}] \
        [expr {$weft::bench::port_load * 1e12}] $weft::sdf::limit]
    set failed {}
    set start [clock milliseconds]
    foreach corner $corners {
        set first_corner [expr {$corner eq [lindex $corners 0]}]
        if {[catch {corner_check $root $corner $first_corner} result]} {
            puts "sdf_check: $corner: FAIL: $result"
            lappend failed $corner
        } elseif {$result} {
            lappend failed $corner
        } else {
            puts "sdf_check: $corner: pass"
        }
    }
    puts [format "sdf_check: %d corners in %.1f s" [llength $corners] [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[llength $failed] > 0} {
        puts "sdf_check: failed corners: [join $failed { }]"
        return 1
    }
    puts "sdf_check: every corner passed"
    return 0
}

exit [main $root $argv]
