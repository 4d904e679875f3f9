* test case written for tests/test_remeasure.py: an inverter with one hvt pfet, in the form of an extracted hd netlist
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 X A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
Cw0 A X 1e-17
.ends
