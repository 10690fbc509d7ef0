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
.end
