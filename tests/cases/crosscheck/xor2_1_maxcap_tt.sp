Odrel crosscheck, odrel_strict__xor2_1 output slews at tt, slew 1.5 ns, load from the runner

.include "NETLIST"
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.temp 25

* Tolerances
.option method=gear reltol=1e-4

* Input slew, load and thresholds
.param vdd=1.8 slew=1.5n ramp={slew/0.6} load=@LOAD@
.param low={0.2*vdd} high={0.8*vdd}

* Edge times
* The slot was sized at 130 fF, where the output slews reach 2.8 ns. In a run
* of the same edges and options with 40 ns slots, the slowest edge (B falling
* with A at 1) came within 1 % of its rail 9.5 ns after its input started to
* move, and the slowest fall 5.3 ns after, so a 15 ns slot leaves 5.5 ns to
* spare. We also measure X at the end of each window to catch an edge that
* has not settled.
.param slot=15n lead=0.1n settle={slot-2*lead}
.param t1=2n t2={t1+slot} t3={t2+slot} t4={t3+slot}
.param t5={t4+slot} t6={t5+slot} t7={t6+slot} t8={t7+slot}

* Supplies
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}

* Inputs
* AB walks 00 10 11 01 00 01 11 10 00, which gives every arc once.
va a 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t3} {vdd} {t3+ramp} 0
+ {t6} 0 {t6+ramp} {vdd} {t8} {vdd} {t8+ramp} 0)
vb b 0 PWL(0 0 {t2} 0 {t2+ramp} {vdd} {t4} {vdd} {t4+ramp} 0
+ {t5} 0 {t5+ramp} {vdd} {t7} {vdd} {t7+ramp} 0)

* Cell and load
xcell a b 0 0 vpb vpwr x odrel_strict__xor2_1
cload x 0 {load}

.tran 10p {t8+slot} 0 10p

* A rises at t1, B at 0, X rises
.meas tran slew_a_rise_b0 TRIG v(x) VAL={low} RISE=1 FROM={t1-lead} TO={t1+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t1-lead} TO={t1+settle}
.meas tran level_a_rise_b0 FIND v(x) AT={t1+settle}

* B rises at t2, A at 1, X falls
.meas tran slew_b_rise_a1 TRIG v(x) VAL={high} FALL=1 FROM={t2-lead} TO={t2+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t2-lead} TO={t2+settle}
.meas tran level_b_rise_a1 FIND v(x) AT={t2+settle}

* A falls at t3, B at 1, X rises
.meas tran slew_a_fall_b1 TRIG v(x) VAL={low} RISE=1 FROM={t3-lead} TO={t3+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t3-lead} TO={t3+settle}
.meas tran level_a_fall_b1 FIND v(x) AT={t3+settle}

* B falls at t4, A at 0, X falls
.meas tran slew_b_fall_a0 TRIG v(x) VAL={high} FALL=1 FROM={t4-lead} TO={t4+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t4-lead} TO={t4+settle}
.meas tran level_b_fall_a0 FIND v(x) AT={t4+settle}

* B rises at t5, A at 0, X rises
.meas tran slew_b_rise_a0 TRIG v(x) VAL={low} RISE=1 FROM={t5-lead} TO={t5+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t5-lead} TO={t5+settle}
.meas tran level_b_rise_a0 FIND v(x) AT={t5+settle}

* A rises at t6, B at 1, X falls
.meas tran slew_a_rise_b1 TRIG v(x) VAL={high} FALL=1 FROM={t6-lead} TO={t6+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t6-lead} TO={t6+settle}
.meas tran level_a_rise_b1 FIND v(x) AT={t6+settle}

* B falls at t7, A at 1, X rises
.meas tran slew_b_fall_a1 TRIG v(x) VAL={low} RISE=1 FROM={t7-lead} TO={t7+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t7-lead} TO={t7+settle}
.meas tran level_b_fall_a1 FIND v(x) AT={t7+settle}

* A falls at t8, B at 0, X falls
.meas tran slew_a_fall_b0 TRIG v(x) VAL={high} FALL=1 FROM={t8-lead} TO={t8+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t8-lead} TO={t8+settle}
.meas tran level_a_fall_b0 FIND v(x) AT={t8+settle}
.end
