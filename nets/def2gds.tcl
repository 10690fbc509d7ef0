# Glue block GDS from the routed DEF

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set own {weft_inv_1 weft_inv_2 weft_inv_4 weft_nand2_1 weft_nor2_1 weft_ebufn_1}
set physical {
    sky130_fd_sc_hd__tapvpwrvgnd_1
    sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2
    sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
}
drc off

# Load the own cells and the kit's tap and fill cells
# Each is loaded before the DEF, so that def read places these layouts and
# makes no abstract views of its own.
foreach cell $own {
    addpath cells/$cell
}
addpath $kit/mag
foreach cell [concat $own $physical] {
    puts "def2gds: loading $cell"
    load $cell -silent
}

# Read the vias of the technology LEF
lef read $kit/techlef/sky130_fd_sc_hd__nom.tlef

# Read the routed block
puts "def2gds: reading build/glue/routed.def"
def read build/glue/routed.def
load glue

# Write the GDS
puts "def2gds: writing build/glue/glue.gds"
select top cell
gds write build/glue/glue.gds
quit -noprompt
