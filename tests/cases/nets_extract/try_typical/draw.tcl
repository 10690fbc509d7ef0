# Try layout: inv_1 driving inv_4 and inv_2 over a long met1 and met2 route
#
# Writes net_try.mag in the current folder. net_try.ext and net_try.res.ext
# beside this script were extracted from it by nets/extract.tcl, typical
# variant, run from a scratch folder (ROOT is the repository root):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       ROOT/tests/cases/nets_extract/try_typical/draw.tcl
#   magic ... ROOT/nets/extract.tcl input=net_try.mag top=net_try variant=typical \
#       folder=out "lefs=TECH_LEF KIT_LEF ROOT/cells/*/*.lef" nets=sense
# with the kit's sky130_fd_sc_hd__nom.tlef and sky130_fd_sc_hd.lef.
set root [file dirname [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]]
foreach cell {weft_inv_1 weft_inv_2 weft_inv_4} {
    addpath [file join $root cells $cell]
}
drc off
load net_try
snap internal

proc um {value} { return [format %.3fum $value] }
proc draw {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {cell name x} {
    box values [um $x] 0um [um $x] 0um
    getcell $cell child 0 0 parent [um $x] 0um
    identify $name
    select clear
}

place weft_inv_1 u_drv 0
place weft_inv_4 u_load1 100.28
place weft_inv_2 u_load2 160.08
set right 161.46

# Rails and wells along the row
draw metal1 0 -0.24 $right 0.24
draw metal1 0 2.48 $right 2.96
draw nwell -0.19 1.305 [expr {$right + 0.19}] 2.91
draw pwell 0.07 -0.085 [expr {$right - 0.07}] 1.015

# Stack from li1 to met2 at a pin column x
proc stack {x y} {
    draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.645}]
    via1 $x [expr {$y + 0.5}]
}
proc via1 {x y} {
    draw metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    draw m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set ydrv 1.12
set xdrv 0.905
set xl1 101.43
set xl2 160.34
set ytop 10.0

# Driver up on met2, long met1 east, branch on met2 down to load1 and east to load2
stack $xdrv $ydrv
draw metal2 [expr {$xdrv - 0.07}] [expr {$ydrv + 0.5}] [expr {$xdrv + 0.07}] $ytop
via1 $xdrv $ytop
draw metal1 $xdrv [expr {$ytop - 0.07}] $xl1 [expr {$ytop + 0.07}]
via1 $xl1 $ytop
stack $xl1 $ydrv
draw metal2 [expr {$xl1 - 0.07}] [expr {$ydrv + 0.5}] [expr {$xl1 + 0.07}] $ytop
draw metal2 $xl1 [expr {$ytop - 0.07}] $xl2 [expr {$ytop + 0.07}]
stack $xl2 $ydrv
draw metal2 [expr {$xl2 - 0.07}] [expr {$ydrv + 0.5}] [expr {$xl2 + 0.07}] $ytop

# Labels
box values [um 50] [um [expr {$ytop - 0.07}]] [um 50] [um [expr {$ytop + 0.07}]]
label sense center metal1
draw locali 0.31 0.995 0.64 1.245
label in center locali
port make 1
draw locali 100.915 0.995 101.085 1.245
label out1 center locali
draw locali 160.685 0.995 160.855 1.245
label out2 center locali
box values 0um 2.5um 1um 2.9um
label VPWR center metal1
port make 2
box values 0um -0.2um 1um 0.2um
label VGND center metal1
port make 3

save net_try
quit -noprompt
