* odrel_strict__xor2_1, written by odrel.views.cdl from cells/xor2_1/xor2_1.spice
.subckt odrel_strict__xor2_1 A B VGND VNB VPB VPWR X
XN_nor_a n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XN_nor_b n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XP_nor_a m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XP_nor_b n B m VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XN_aoi_a X A q VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XN_aoi_b q B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XN_aoi_n X n VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XP_aoi_a r A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XP_aoi_b r B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XP_aoi_n X n r VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
.ends
