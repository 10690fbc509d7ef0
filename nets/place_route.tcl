# Glue block place and route

set started [clock milliseconds]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set cells {weft_inv_1 weft_inv_2 weft_inv_4 weft_nand2_1 weft_nor2_1 weft_ebufn_1}
set out build/glue
file mkdir $out
set_thread_count 2

proc step {text} {
    puts "glue: $text ([expr {([clock milliseconds] - $::started) / 1000.0}] s)"
}

# Read the technology and the cells
step "reading LEF and netlist"
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
foreach cell $cells {
    read_lef cells/$cell/$cell.lef
}
read_verilog nets/glue.v
link_design glue
set block [ord::get_db_block]

# Make the floorplan
# Twenty unithd rows 2 mm wide hold the 1.5 mm and 2 mm routes in a thin core.
step "floorplan"
initialize_floorplan -site unithd \
    -die_area {0 0 2020.32 76.16} \
    -core_area {10.12 10.88 2010.2 65.28}
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Insert the tap cells
step "tap cells"
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# Place the own cells
# Positions count unithd sites from the core's left edge. Even rows hold taps
# at sites 30 + 60k and odd rows at 60 + 60k, so each cell sits between them.
step "placing the own cells"
proc site_cell {name row site} {
    set x [expr {10.12 + 0.46 * $site}]
    set y [expr {10.88 + 2.72 * $row}]
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}
site_cell sense_repeater    10   40
site_cell sense_driver      16 3304
site_cell sense_receiver     6 4260
site_cell enable_driver      2 2640
site_cell port_driver_1      2 2622
site_cell port_driver_2      2 2631
site_cell bus_driver         2 2645
site_cell port_driver_3      2 2654
site_cell port_driver_4      1 2625
site_cell port_driver_5      1 2632
site_cell port_driver_6      1 2642
site_cell port_driver_7      1 2650
site_cell bus_park_1         3 2642
site_cell bus_park_2         3 2650
site_cell bus_park_3         3 2658
site_cell bus_load_1         4 3190
site_cell bus_load_2         5 3230
site_cell logic_nand        18  840
site_cell logic_nor         18  845

# Join the supplies
step "power grid"
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# Place the pins
# Every signal pin sits on met2 at the bottom or top edge, because signals
# route on met1 and met2 only. Inputs sit beside their cells. Each output
# sits on the far edge from its cell and about 100 um along it, so that
# its port net is a route of its own: its near capacitance then stays
# above the first load index of the cell that drives it, Z's own
# capacitance included.
step "pins"
proc edge_pin {name edge x} {
    set track [expr {0.23 + 0.46 * round(($x - 0.23) / 0.46)}]
    set y [expr {$edge eq "top" ? 76.16 : 0}]
    place_pin -pin_name $name -layer met2 -location [list $track $y] \
        -pin_size {0.28 1.0} -force_to_die_boundary -placed_status
}
edge_pin sense_in      top    1530.6
edge_pin logic_a       top     395.0
edge_pin logic_b       top     397.0
edge_pin logic_c       top     400.0
edge_pin logic_out     bottom  500.0
edge_pin sense_out     top    1870.0
edge_pin drive_data    bottom 1216.0
edge_pin drive_1       top    1100.0
edge_pin drive_2       top    1106.0
edge_pin drive_3       top    1112.0
edge_pin drive_4       top    1118.0
edge_pin drive_5       top    1124.0
edge_pin drive_6       top    1130.0
edge_pin bus_data      bottom 1231.0
edge_pin drive_7       top    1136.0
edge_pin park_data     bottom 1240.0
edge_pin park_enable_b bottom 1243.0
edge_pin bus_out       top    1380.0
edge_pin bus_copy      top    1600.0
check_placement -verbose

# Route
# Signals keep to met1 and met2, where the long routes are meant to run.
step "global route"
set_routing_layers -signal met1-met2
set_global_routing_layer_adjustment met1-met2 0.2
global_route -congestion_iterations 30 -verbose
step "detailed route"
detailed_route -output_drc $out/route_drc.rpt -or_seed 1 -verbose 1

# Stop on any detailed route violation
if {[file size $out/route_drc.rpt] > 0} {
    error "detailed route left violations, see $out/route_drc.rpt"
}

# Fill the empty sites
step "fill cells"
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
global_connect
check_placement -verbose

# Write the block
step "writing"
write_db $out/routed.odb
write_def $out/routed.def
set physical [list sky130_fd_sc_hd__tapvpwrvgnd_1]
foreach size {1 2 4 8} {
    lappend physical sky130_fd_sc_hd__fill_$size
}
write_verilog -remove_cells $physical $out/routed.v

# Measure the routed nets
# Lengths add the centreline of every wire segment between its points, so a
# via adds nothing and a patch rectangle is left out.
step "routed lengths"
proc routed_length {net} {
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        error "net [$net getName] has no routed wire"
    }
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    set lengths [dict create]
    set previous {}
    set layer {}
    while {1} {
        set opcode [$decoder next]
        if {$opcode == $odb::dbWireDecoder_END_DECODE} {
            break
        }
        switch -- $opcode \
            $odb::dbWireDecoder_PATH - \
            $odb::dbWireDecoder_JUNCTION - \
            $odb::dbWireDecoder_SHORT - \
            $odb::dbWireDecoder_VWIRE {
                set layer [[$decoder getLayer] getName]
                set previous {}
            } \
            $odb::dbWireDecoder_POINT - \
            $odb::dbWireDecoder_POINT_EXT {
                set point [lrange [$decoder getPoint] 0 1]
                if {$previous ne {}} {
                    set step [expr {abs([lindex $point 0] - [lindex $previous 0]) + abs([lindex $point 1] - [lindex $previous 1])}]
                    dict incr lengths $layer $step
                }
                set previous $point
            } \
            $odb::dbWireDecoder_VIA - \
            $odb::dbWireDecoder_TECH_VIA {
                set layer [[$decoder getLayer] getName]
            }
    }
    return $lengths
}

set units [$block getDbUnitsPerMicron]
set report [open $out/lengths.txt w]
puts $report [format "%-12s %10s  %s" net length_um layers]
foreach name {sense_long sense_tree bus_enable bus logic_short sense_out bus_out bus_copy
        drive_1 drive_2 drive_3 drive_4 drive_5 drive_6 drive_7 logic_out} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        error "net $name is not in the block"
    }
    set lengths [routed_length $net]
    set total 0
    set parts {}
    foreach layer [lsort [dict keys $lengths]] {
        set um [expr {[dict get $lengths $layer] / double($units)}]
        set total [expr {$total + $um}]
        lappend parts [format "%s %.2f" $layer $um]
    }
    set line [format "%-12s %10.2f  %s" $name $total [join $parts ", "]]
    puts $report $line
    puts "glue: $line"
}
close $report
step "done"
