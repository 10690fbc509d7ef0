* weft bench for @CELL@ at @CORNER@ (@SECTION@)
@MODELS@
.temp @TEMP@
.param vdd=@VDD@
.param t0=@T0@ slew=100p
@PARAMS@
.include @NETLIST@

* Supplies
@SUPPLIES@

* Inputs: a straight ramp from lo to hi, whose 20 to 80 % time is slew
@INPUTS@

* Cell and loads
xdut @PORTS@ @CELL@
@LOADS@

* Charge meters: the current of each supply and input into a capacitor that
* the simulator integrates as it does the cell's own charge, from zero at the
* start of a transient. The 1e12 ohm only gives an operating point a path to
* ground.
@METERS@
.end
