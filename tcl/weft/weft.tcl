# weft package

package require Tcl 8.6
namespace eval ::weft {}

foreach part {corners interp ngspice measure lib char mc liberty libread verilog ccs sta proof replay reference net reduce spef bench stage faults report} {
    source [file join [file dirname [info script]] $part.tcl]
}
package provide weft 0.1
