* Stand-in for odrel_strict__xor2_1 with a device model that the kit does not have
.subckt odrel_strict__xor2_1 A B VGND VNB VPB VPWR X
X0 X A VGND VNB nokit_nfet w=0.42 l=0.15
.ends
