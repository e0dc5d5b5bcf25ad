* agate_buf_32: X = A, eight fingers of the hd buf_1 first stage and thirty-two of its output stage, an internal fanout of four
* w and l in um, under the scale=1.0u that the kit's model library sets
.subckt agate_buf_32 A VGND VNB VPB VPWR X
Xfirst_n1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n2 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p2 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n3 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p3 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n4 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p4 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n5 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p5 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n6 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p6 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n7 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p7 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xfirst_n8 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p8 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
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
Xout_n17 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p17 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n18 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p18 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n19 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p19 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n20 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p20 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n21 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p21 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n22 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p22 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n23 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p23 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n24 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p24 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n25 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p25 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n26 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p26 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n27 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p27 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n28 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p28 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n29 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p29 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n30 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p30 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n31 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p31 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xout_n32 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xout_p32 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends agate_buf_32
