Odrel crosscheck, odrel_strict__xor2_1 leakage at tt, state A&!B, gmin from the runner

.include "NETLIST"
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.temp 25
.option gmin=@GMIN@

* Supplies
vpwr vpwr 0 1.8
vpb vpb 0 1.8

* Inputs at A=1, B=0
va a 0 1.8
vb b 0 0

* Cell, no load
xcell a b 0 0 vpb vpwr x odrel_strict__xor2_1

.op

* Power drawn from VPWR and VPB
* A source that delivers current reports it as negative.
.control
run
let leak_a1_b0 = -(v(vpwr)*i(vpwr) + v(vpb)*i(vpb))
print leak_a1_b0
.endc
.end
