* weft net @NET@ at @CORNER@ (@SECTION@), @RUN@ run, @EDGE@ input
@MODELS@
.temp @TEMP@
.param vdd=@VDD@ t0=@T0@ slew=@SLEW@
@OPTIONS@
@INCLUDES@

* Supply
v_vdd vdd 0 {vdd}

* Input: a straight ramp from lo to hi, whose 20 to 80 % time is slew
v_in @INPUT@ 0 pwl(0 @LO@ {t0} @LO@ {t0+slew/0.6} @HI@)

* Driver, wire and load
@DRIVER@
x_wire @NEAR@ @FAR@ @WIRE@
@LOAD@

.tran @STEP@ @STOP@ 0 @MAXSTEP@
@MEASURES@
.end
