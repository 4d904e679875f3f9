Odrel crosscheck, odrel_strict__xor2_1 fall slew of X at @CORNER@, A falling with B at 0, slew 10 ps, load 0.5 fF

.include "NETLIST"
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" @CORNER@

.temp @TEMP@

* Tolerances
.option method=gear reltol=1e-4

* Grid point and thresholds
.param vdd=@VDD@ slew=10p ramp={slew/0.6} load=0.5f
.param low={0.2*vdd} high={0.8*vdd}

* Edge time
* At ss the edge ends about 0.45 ns after A starts to fall, so 3 ns is ample.
.param t1=0.5n settle=3n

* Supplies
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}

* Inputs
* A falls from the operating point at A=1, B=0.
va a 0 PWL(0 {vdd} {t1} {vdd} {t1+ramp} 0)
vb b 0 0

* Cell and load
xcell a b 0 0 vpb vpwr x odrel_strict__xor2_1
cload x 0 {load}

.tran 1p {t1+settle+0.1n} 0 1p

* Gate coupling pulls X down to about 80 % of vdd before the cell switches,
* and X recovers before its edge. Both thresholds are taken at their last
* crossing, which is on the final edge once X has settled.
.meas tran slew_x_fall TRIG v(x) VAL={high} FALL=LAST TARG v(x) VAL={low} FALL=LAST
.meas tran level_x_end FIND v(x) AT={t1+settle}
.end
