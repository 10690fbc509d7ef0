# weft package

package require Tcl 8.6
namespace eval ::weft {}

foreach part {corners interp ngspice measure lib char mc liberty libread verilog ccs sta sdf proof replay reference net reduce spef bench path stage faults report} {
    source [file join [file dirname [info script]] $part.tcl]
}
package provide weft 0.1
