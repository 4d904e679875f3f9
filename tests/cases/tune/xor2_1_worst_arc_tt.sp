Odrel tuning crosscheck, odrel_strict__xor2_1 at tt_mm, 16 copies with mismatch, A rise with B=0, slew 50 ps, seed and load from the runner

* Models and options
* The copies follow the tuning bench in order and node names, because each
* instance draws its mismatch as ngspice reads it.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include "NETLIST"
.temp 25
.option method=gear chgtol=1e-17 gmin=1e-15 seed=@SEED@

* Edge and thresholds
.param vdd=1.8 slew=50p ramp={slew/0.6} begin=0.1n half={0.5*vdd} load=@LOAD@

* Ground and inputs
vvgnd vgnd 0 0
va a 0 pwl(0 0 {begin} 0 {begin+ramp} {vdd})
vb b 0 0

* Copies, each with its own supply and load
vp0 vp0 0 {vdd}
xc0 a b vgnd vgnd vp0 vp0 x0 odrel_strict__xor2_1
cl0 x0 0 {load}
vp1 vp1 0 {vdd}
xc1 a b vgnd vgnd vp1 vp1 x1 odrel_strict__xor2_1
cl1 x1 0 {load}
vp2 vp2 0 {vdd}
xc2 a b vgnd vgnd vp2 vp2 x2 odrel_strict__xor2_1
cl2 x2 0 {load}
vp3 vp3 0 {vdd}
xc3 a b vgnd vgnd vp3 vp3 x3 odrel_strict__xor2_1
cl3 x3 0 {load}
vp4 vp4 0 {vdd}
xc4 a b vgnd vgnd vp4 vp4 x4 odrel_strict__xor2_1
cl4 x4 0 {load}
vp5 vp5 0 {vdd}
xc5 a b vgnd vgnd vp5 vp5 x5 odrel_strict__xor2_1
cl5 x5 0 {load}
vp6 vp6 0 {vdd}
xc6 a b vgnd vgnd vp6 vp6 x6 odrel_strict__xor2_1
cl6 x6 0 {load}
vp7 vp7 0 {vdd}
xc7 a b vgnd vgnd vp7 vp7 x7 odrel_strict__xor2_1
cl7 x7 0 {load}
vp8 vp8 0 {vdd}
xc8 a b vgnd vgnd vp8 vp8 x8 odrel_strict__xor2_1
cl8 x8 0 {load}
vp9 vp9 0 {vdd}
xc9 a b vgnd vgnd vp9 vp9 x9 odrel_strict__xor2_1
cl9 x9 0 {load}
vp10 vp10 0 {vdd}
xc10 a b vgnd vgnd vp10 vp10 x10 odrel_strict__xor2_1
cl10 x10 0 {load}
vp11 vp11 0 {vdd}
xc11 a b vgnd vgnd vp11 vp11 x11 odrel_strict__xor2_1
cl11 x11 0 {load}
vp12 vp12 0 {vdd}
xc12 a b vgnd vgnd vp12 vp12 x12 odrel_strict__xor2_1
cl12 x12 0 {load}
vp13 vp13 0 {vdd}
xc13 a b vgnd vgnd vp13 vp13 x13 odrel_strict__xor2_1
cl13 x13 0 {load}
vp14 vp14 0 {vdd}
xc14 a b vgnd vgnd vp14 vp14 x14 odrel_strict__xor2_1
cl14 x14 0 {load}
vp15 vp15 0 {vdd}
xc15 a b vgnd vgnd vp15 vp15 x15 odrel_strict__xor2_1
cl15 x15 0 {load}

.tran 1p 1.5n 0 5p

* A rises with B at 0, so every X rises
.meas tran delay_c0 trig v(a) val={half} rise=1 targ v(x0) val={half} rise=1
.meas tran delay_c1 trig v(a) val={half} rise=1 targ v(x1) val={half} rise=1
.meas tran delay_c2 trig v(a) val={half} rise=1 targ v(x2) val={half} rise=1
.meas tran delay_c3 trig v(a) val={half} rise=1 targ v(x3) val={half} rise=1
.meas tran delay_c4 trig v(a) val={half} rise=1 targ v(x4) val={half} rise=1
.meas tran delay_c5 trig v(a) val={half} rise=1 targ v(x5) val={half} rise=1
.meas tran delay_c6 trig v(a) val={half} rise=1 targ v(x6) val={half} rise=1
.meas tran delay_c7 trig v(a) val={half} rise=1 targ v(x7) val={half} rise=1
.meas tran delay_c8 trig v(a) val={half} rise=1 targ v(x8) val={half} rise=1
.meas tran delay_c9 trig v(a) val={half} rise=1 targ v(x9) val={half} rise=1
.meas tran delay_c10 trig v(a) val={half} rise=1 targ v(x10) val={half} rise=1
.meas tran delay_c11 trig v(a) val={half} rise=1 targ v(x11) val={half} rise=1
.meas tran delay_c12 trig v(a) val={half} rise=1 targ v(x12) val={half} rise=1
.meas tran delay_c13 trig v(a) val={half} rise=1 targ v(x13) val={half} rise=1
.meas tran delay_c14 trig v(a) val={half} rise=1 targ v(x14) val={half} rise=1
.meas tran delay_c15 trig v(a) val={half} rise=1 targ v(x15) val={half} rise=1
.end
