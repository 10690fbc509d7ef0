# Grids of the project's libraries, shared by the own cells and the kit's

# Slew (ns) and total output capacitance (pF) for each drive strength
set slews {0.005 0.02 0.06 0.15 0.4 1.0 1.75 2.5}
foreach {strength loads} {
    1 {0.0005 0.002 0.006 0.015 0.04 0.1 0.25 0.6}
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
