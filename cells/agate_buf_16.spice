* agate_buf_16: X = A, four fingers of the hd buf_1 first stage and sixteen of its output stage, an internal fanout of four
* w and l in um, under the scale=1.0u that the kit's model library sets
.subckt agate_buf_16 A VGND VNB VPB VPWR X
Xfirst_n1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n2 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p2 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n3 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p3 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n4 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p4 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n1 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p1 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p3 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n4 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p4 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n5 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p5 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n6 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p6 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n7 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p7 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n8 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p8 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n9 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p9 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n10 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p10 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n11 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p11 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n12 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p12 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n13 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p13 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n14 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p14 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n15 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p15 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n16 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p16 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends agate_buf_16
