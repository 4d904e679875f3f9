Odrel crosscheck, odrel_strict__xor2_1 at tt, slew 40 ps, load 30 fF

.include "NETLIST"
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.temp 25

* Tolerances
* The default chgtol (10 fC) is above the charges measured here, and at the
* defaults the energies came out up to 2 % off a 1 ps reference run.
.option method=gear reltol=1e-4 chgtol=1e-17

* Grid point and thresholds
.param vdd=1.8 slew=40p ramp={slew/0.6} load=30f
.param half={0.5*vdd} low={0.2*vdd} high={0.8*vdd}

* Edge times
* Each edge gets its own slot. Static current is averaged over the quiet
* stretch before the edge, and every figure of the edge is taken between
* lead before it and settle after it. The strict cell with end pads takes
* 0.83 ns for A rising at this load, and the 3.5 ns window of the earlier
* cell left its energy 5 % low, so the window is 6 ns. Note that after X
* rises, node q between the series NMOS keeps creeping up on subthreshold
* current for tens of ns, so a 14 ns window moves that energy by another
* 0.6 %. That stays inside the 2 % that the comparison with the
* characteriser allows.
.param slot=8n quiet=1n lead=0.1n settle=6n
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
.meas tran delay_a_rise_b0 TRIG v(a) VAL={half} RISE=1 FROM={t1-lead} TO={t1+settle}
+ TARG v(x) VAL={half} RISE=1 FROM={t1-lead} TO={t1+settle}
.meas tran slew_a_rise_b0 TRIG v(x) VAL={low} RISE=1 FROM={t1-lead} TO={t1+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t1-lead} TO={t1+settle}
.meas tran i_static_a_rise_b0 AVG par('i(vpwr)+i(vpb)') FROM={t1-quiet} TO={t1-lead}
.meas tran q_supply_a_rise_b0 INTEG par('i(vpwr)+i(vpb)') FROM={t1-lead} TO={t1+settle}
.meas tran q_input_a_rise_b0 INTEG i(va) FROM={t1-lead} TO={t1+settle}
.meas tran energy_a_rise_b0 PARAM='vdd*(i_static_a_rise_b0*(lead+settle) - q_supply_a_rise_b0) - load*vdd*vdd'
.meas tran cap_a_rise_b0 PARAM='-q_input_a_rise_b0/vdd'

* B rises at t2, A at 1, X falls
.meas tran delay_b_rise_a1 TRIG v(b) VAL={half} RISE=1 FROM={t2-lead} TO={t2+settle}
+ TARG v(x) VAL={half} FALL=1 FROM={t2-lead} TO={t2+settle}
.meas tran slew_b_rise_a1 TRIG v(x) VAL={high} FALL=1 FROM={t2-lead} TO={t2+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t2-lead} TO={t2+settle}
.meas tran i_static_b_rise_a1 AVG par('i(vpwr)+i(vpb)') FROM={t2-quiet} TO={t2-lead}
.meas tran q_supply_b_rise_a1 INTEG par('i(vpwr)+i(vpb)') FROM={t2-lead} TO={t2+settle}
.meas tran q_input_b_rise_a1 INTEG i(vb) FROM={t2-lead} TO={t2+settle}
.meas tran energy_b_rise_a1 PARAM='vdd*(i_static_b_rise_a1*(lead+settle) - q_supply_b_rise_a1)'
.meas tran cap_b_rise_a1 PARAM='-q_input_b_rise_a1/vdd'

* A falls at t3, B at 1, X rises
.meas tran delay_a_fall_b1 TRIG v(a) VAL={half} FALL=1 FROM={t3-lead} TO={t3+settle}
+ TARG v(x) VAL={half} RISE=1 FROM={t3-lead} TO={t3+settle}
.meas tran slew_a_fall_b1 TRIG v(x) VAL={low} RISE=1 FROM={t3-lead} TO={t3+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t3-lead} TO={t3+settle}
.meas tran i_static_a_fall_b1 AVG par('i(vpwr)+i(vpb)') FROM={t3-quiet} TO={t3-lead}
.meas tran q_supply_a_fall_b1 INTEG par('i(vpwr)+i(vpb)') FROM={t3-lead} TO={t3+settle}
.meas tran q_input_a_fall_b1 INTEG i(va) FROM={t3-lead} TO={t3+settle}
.meas tran energy_a_fall_b1 PARAM='vdd*(i_static_a_fall_b1*(lead+settle) - q_supply_a_fall_b1) - load*vdd*vdd'
.meas tran cap_a_fall_b1 PARAM='q_input_a_fall_b1/vdd'

* B falls at t4, A at 0, X falls
.meas tran delay_b_fall_a0 TRIG v(b) VAL={half} FALL=1 FROM={t4-lead} TO={t4+settle}
+ TARG v(x) VAL={half} FALL=1 FROM={t4-lead} TO={t4+settle}
.meas tran slew_b_fall_a0 TRIG v(x) VAL={high} FALL=1 FROM={t4-lead} TO={t4+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t4-lead} TO={t4+settle}
.meas tran i_static_b_fall_a0 AVG par('i(vpwr)+i(vpb)') FROM={t4-quiet} TO={t4-lead}
.meas tran q_supply_b_fall_a0 INTEG par('i(vpwr)+i(vpb)') FROM={t4-lead} TO={t4+settle}
.meas tran q_input_b_fall_a0 INTEG i(vb) FROM={t4-lead} TO={t4+settle}
.meas tran energy_b_fall_a0 PARAM='vdd*(i_static_b_fall_a0*(lead+settle) - q_supply_b_fall_a0)'
.meas tran cap_b_fall_a0 PARAM='q_input_b_fall_a0/vdd'

* B rises at t5, A at 0, X rises
.meas tran delay_b_rise_a0 TRIG v(b) VAL={half} RISE=1 FROM={t5-lead} TO={t5+settle}
+ TARG v(x) VAL={half} RISE=1 FROM={t5-lead} TO={t5+settle}
.meas tran slew_b_rise_a0 TRIG v(x) VAL={low} RISE=1 FROM={t5-lead} TO={t5+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t5-lead} TO={t5+settle}
.meas tran i_static_b_rise_a0 AVG par('i(vpwr)+i(vpb)') FROM={t5-quiet} TO={t5-lead}
.meas tran q_supply_b_rise_a0 INTEG par('i(vpwr)+i(vpb)') FROM={t5-lead} TO={t5+settle}
.meas tran q_input_b_rise_a0 INTEG i(vb) FROM={t5-lead} TO={t5+settle}
.meas tran energy_b_rise_a0 PARAM='vdd*(i_static_b_rise_a0*(lead+settle) - q_supply_b_rise_a0) - load*vdd*vdd'
.meas tran cap_b_rise_a0 PARAM='-q_input_b_rise_a0/vdd'

* A rises at t6, B at 1, X falls
.meas tran delay_a_rise_b1 TRIG v(a) VAL={half} RISE=1 FROM={t6-lead} TO={t6+settle}
+ TARG v(x) VAL={half} FALL=1 FROM={t6-lead} TO={t6+settle}
.meas tran slew_a_rise_b1 TRIG v(x) VAL={high} FALL=1 FROM={t6-lead} TO={t6+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t6-lead} TO={t6+settle}
.meas tran i_static_a_rise_b1 AVG par('i(vpwr)+i(vpb)') FROM={t6-quiet} TO={t6-lead}
.meas tran q_supply_a_rise_b1 INTEG par('i(vpwr)+i(vpb)') FROM={t6-lead} TO={t6+settle}
.meas tran q_input_a_rise_b1 INTEG i(va) FROM={t6-lead} TO={t6+settle}
.meas tran energy_a_rise_b1 PARAM='vdd*(i_static_a_rise_b1*(lead+settle) - q_supply_a_rise_b1)'
.meas tran cap_a_rise_b1 PARAM='-q_input_a_rise_b1/vdd'

* B falls at t7, A at 1, X rises
.meas tran delay_b_fall_a1 TRIG v(b) VAL={half} FALL=1 FROM={t7-lead} TO={t7+settle}
+ TARG v(x) VAL={half} RISE=1 FROM={t7-lead} TO={t7+settle}
.meas tran slew_b_fall_a1 TRIG v(x) VAL={low} RISE=1 FROM={t7-lead} TO={t7+settle}
+ TARG v(x) VAL={high} RISE=1 FROM={t7-lead} TO={t7+settle}
.meas tran i_static_b_fall_a1 AVG par('i(vpwr)+i(vpb)') FROM={t7-quiet} TO={t7-lead}
.meas tran q_supply_b_fall_a1 INTEG par('i(vpwr)+i(vpb)') FROM={t7-lead} TO={t7+settle}
.meas tran q_input_b_fall_a1 INTEG i(vb) FROM={t7-lead} TO={t7+settle}
.meas tran energy_b_fall_a1 PARAM='vdd*(i_static_b_fall_a1*(lead+settle) - q_supply_b_fall_a1) - load*vdd*vdd'
.meas tran cap_b_fall_a1 PARAM='q_input_b_fall_a1/vdd'

* A falls at t8, B at 0, X falls
.meas tran delay_a_fall_b0 TRIG v(a) VAL={half} FALL=1 FROM={t8-lead} TO={t8+settle}
+ TARG v(x) VAL={half} FALL=1 FROM={t8-lead} TO={t8+settle}
.meas tran slew_a_fall_b0 TRIG v(x) VAL={high} FALL=1 FROM={t8-lead} TO={t8+settle}
+ TARG v(x) VAL={low} FALL=1 FROM={t8-lead} TO={t8+settle}
.meas tran i_static_a_fall_b0 AVG par('i(vpwr)+i(vpb)') FROM={t8-quiet} TO={t8-lead}
.meas tran q_supply_a_fall_b0 INTEG par('i(vpwr)+i(vpb)') FROM={t8-lead} TO={t8+settle}
.meas tran q_input_a_fall_b0 INTEG i(va) FROM={t8-lead} TO={t8+settle}
.meas tran energy_a_fall_b0 PARAM='vdd*(i_static_a_fall_b0*(lead+settle) - q_supply_a_fall_b0)'
.meas tran cap_a_fall_b0 PARAM='q_input_a_fall_b0/vdd'
.end
