* agate_nor2_1: Y = !(A|B), the hd nor2_1 devices, A on the supply side of the pfet stack as in the kit
* w and l in um, under the scale=1.0u that the kit's model library sets
.subckt agate_nor2_1 A B VGND VNB VPB VPWR Y
Xpull_na Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_nb Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xstack_pb Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xstack_pa stack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends agate_nor2_1
