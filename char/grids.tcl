# Grids of the project's libraries, shared by the own cells and the kit's

# Slew (ns) and total output capacitance (pF) for each drive strength. The
# slew axis ends at 3.0 ns, past the 2.53 ns that sense_long delivers at
# sense_repeater/A at GtKssThVl from a 2.5 ns ramp, because OpenSTA's CCS
# calculators leave CCS for the NLDM tables past the end of an axis. The
# first load of the single-strength cells, 0.2 fF, lies below the 0.26 fF
# near capacitance of logic_short's pi model, the smallest of the CI
# corners, for the same reason (design review R27 and R31).
set slews {0.005 0.02 0.06 0.15 0.4 1.0 1.75 3.0}
foreach {strength loads} {
    1 {0.0002 0.002 0.006 0.015 0.04 0.1 0.25 0.6}
    2 {0.001 0.004 0.012 0.03 0.08 0.2 0.5 1.2}
    4 {0.002 0.008 0.024 0.06 0.16 0.4 1.0 2.4}
} {
    define_template -type delay -index_1 $slews -index_2 $loads delay_x$strength
    define_template -type power -index_1 $slews -index_2 $loads power_x$strength
}

# Three-state buffer: its load index is the total net capacitance, Z's own
# included, so the smallest index leaves room for Z and 0.5 fF outside it
define_template -type delay -index_1 $slews -index_2 {0.004 0.008 0.015 0.03 0.06 0.15 0.3 0.6} delay_x1z
define_template -type power -index_1 $slews -index_2 {0.004 0.008 0.015 0.03 0.06 0.15 0.3 0.6} power_x1z
