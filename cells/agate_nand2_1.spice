* agate_nand2_1: Y = !(A&B), the hd nand2_1 devices, B on the ground side of the nfet stack as in the kit
* w and l in um, under the scale=1.0u that the kit's model library sets
.subckt agate_nand2_1 A B VGND VNB VPB VPWR Y
Xpull_pa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_pb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xstack_na Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xstack_nb stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends agate_nand2_1
