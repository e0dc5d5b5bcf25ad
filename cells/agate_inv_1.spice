* agate_inv_1: Y = !A, one finger of the hd inv_1 devices
* w and l in um, under the scale=1.0u that the kit's model library sets
.subckt agate_inv_1 A VGND VNB VPB VPWR Y
Xout_n1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xout_p1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends agate_inv_1
