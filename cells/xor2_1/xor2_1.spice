* xor2_1: NOR2 into AOI21, X = A ^ B
* {region} is the finger width of that active region in sizes.toml
.subckt xor2_1 A B VGND VNB VPB VPWR X
* NOR2, n = !(A | B)
MN_nor_a n A VGND VNB nfet w={nor_n} l=0.15
MN_nor_b n B VGND VNB nfet w={nor_n} l=0.15
MP_nor_a m A VPWR VPB pfet w={nor_p} l=0.15
MP_nor_b n B m VPB pfet w={nor_p} l=0.15
* AOI21, X = !(A & B | n)
MN_aoi_a X A q VNB nfet w={aoi_n} l=0.15
MN_aoi_b q B VGND VNB nfet w={aoi_n} l=0.15
MN_aoi_n X n VGND VNB nfet w={aoi_n} l=0.15
MP_aoi_a r A VPWR VPB pfet w={aoi_p} l=0.15
MP_aoi_b r B VPWR VPB pfet w={aoi_p} l=0.15
MP_aoi_n X n r VPB pfet w={aoi_p} l=0.15
.ends
