* Stand-in for odrel_strict__xor2_1 whose output source fails 1 ns into every transient
.subckt odrel_strict__xor2_1 A B VGND VNB VPB VPWR X
Bout X VGND V = sqrt(1e-9 - time) * 0 + v(A)
.ends
