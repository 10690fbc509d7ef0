#!/usr/bin/env tclsh
# Wire temperature: one met1 wire of the glue block against the kit's model

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Scaled extraction against a second ngspice run, at two temperatures
proc main {root} {
    set run [file join $root build nets typical]
    if {![file readable [file join $run glue.res.ext]]} {
        puts "wire_temperature: FAIL: no typical extraction in $run (make nets)"
        return 1
    }
    # Read the extraction's own resistors, since the kit model is compared
    # with the one drawn wire and not with its segments
    set networks [weft::net::networks $run glue [weft::net::glue_lefs $root] sense_long -segment 0]
    set wire [weft::net::longest_wire sense_long [dict get $networks sense_long] m1]
    set coefficients [weft::net::coefficients]
    set nominal [dict get $coefficients m1 tref]
    set width 0.14
    set temperatures [list -40 $nominal 125]
    set kit [weft::net::kit_wire [file join $root build nets wire_temperature] sky130_fd_pr__res_generic_m1 \
        $width [dict get $wire length] $temperatures]
    puts [format "wire_temperature: sense_long met1 from %s to %s, %.3f um by %s um, %.3f ohm in the typical extraction" \
        [dict get $wire from] [dict get $wire to] [dict get $wire length] $width [dict get $wire ohms]]
    set failed 0
    foreach celsius {125 -40} {
        set scaled [expr {[dict get $wire ohms] * [weft::net::temperature_factor $coefficients m1 $celsius]}]
        set model [dict get $kit $celsius]
        set absolute [expr {100.0 * ($scaled - $model) / $model}]
        set ratio [expr {$scaled / [dict get $wire ohms]}]
        set model_ratio [expr {$model / [dict get $kit $nominal]}]
        set relative [expr {100.0 * ($ratio - $model_ratio) / $model_ratio}]
        set verdict [expr {abs($relative) <= 1.0 ? "PASS" : "FAIL"}]
        puts [format "wire_temperature: %4s C: scaled %.2f ohm, kit model %.2f ohm (%+.2f %%); against %g C, %.5f and %.5f (%+.3f %%, within 1 %%) %s" \
            $celsius $scaled $model $absolute $nominal $ratio $model_ratio $relative $verdict]
        if {$verdict ne "PASS"} {
            incr failed
        }
    }
    return [expr {$failed > 0}]
}

if {[catch {main $root} code]} {
    puts "wire_temperature: FAIL: $code"
    exit 1
}
exit $code
