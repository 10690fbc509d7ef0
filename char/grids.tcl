# Grids of the project's libraries, shared by the own cells and the kit's

# Slew (ns) and total output capacitance (pF) for each drive strength. The
# slew axis ends at 3.0 ns, the library's slew limit, because OpenSTA's CCS
# calculators leave CCS for the NLDM tables past the end of an axis. Each
# first load lies below the smallest near capacitance C2 of the pi models
# of the nets that its cells drive in the glue block at the CI corners,
# for the same reason: 0.26 fF on logic_short for the single-strength
# cells, 0.89 fF on bus_enable for weft_inv_2 (design review R27 and R31).
set slews {0.005 0.02 0.06 0.15 0.4 1.0 1.75 3.0}
foreach {strength loads} {
    1 {0.0002 0.002 0.006 0.015 0.04 0.1 0.25 0.6}
    2 {0.0005 0.004 0.012 0.03 0.08 0.2 0.5 1.2}
    4 {0.002 0.008 0.024 0.06 0.16 0.4 1.0 2.4}
} {
    define_template -type delay -index_1 $slews -index_2 $loads delay_x$strength
    define_template -type power -index_1 $slews -index_2 $loads power_x$strength
}

# Three-state buffers: the load index is the total net capacitance, Z's own
# included, so the smallest index leaves room for Z and 0.5 fF outside it.
# The own buffer's Z holds 1.2 to 1.4 fF, and its first index lies below
# the 2.58 fF near capacitance of the port net drive_6 at GtKhlTtVl. The
# kit's buffer holds 2.3 to 2.8 fF, so its first index is 4 fF.
foreach {name loads} {
    x1z {0.002 0.004 0.008 0.015 0.03 0.06 0.15 0.3 0.6}
    x1z_kit {0.004 0.008 0.015 0.03 0.06 0.15 0.3 0.6}
} {
    define_template -type delay -index_1 $slews -index_2 $loads delay_$name
    define_template -type power -index_1 $slews -index_2 $loads power_$name
}
