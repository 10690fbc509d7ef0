# Corner names
#
# A corner name joins one name of each group, in the order below, with no
# separator (GtKssThVl). The names and the coupling of devices with wire
# corners are those of the reference simulation flow, document "Simulation",
# section "Corner names". The extraction entry names Magic's style variant
# for the routed nets.

general Gt

# Process and RC: devices, then resistance and capacitance
process Ktt   {devices tt res typ  cap typ  extraction typical}
process Kss   {devices ss res high cap high extraction hrhc}
process Kff   {devices ff res low  cap low  extraction lrlc}
process Ksf   {devices sf res typ  cap typ  extraction typical}
process Kfs   {devices fs res typ  cap typ  extraction typical}
process Khh   {devices tt res high cap high extraction hrhc}
process Khl   {devices tt res high cap low  extraction hrlc}
process Klh   {devices tt res low  cap high extraction lrhc}
process Kll   {devices tt res low  cap low  extraction lrlc}
process Kttmm {devices tt res typ  cap typ  extraction typical mismatch 1}

# Temperature in degrees Celsius
temperature Tl -40
temperature Tt 27
temperature Tm 42.4
temperature Th 125

# Supply in volts
supply Vl 1.7
supply Vt 1.8
supply Vh 1.9
