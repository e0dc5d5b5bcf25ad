* agate_buf_8: X = A, the hd buf_1 first stage and eight fingers of its output stage
* w and l in um, under the scale=1.0u that the kit's model library sets
.subckt agate_buf_8 A VGND VNB VPB VPWR X
Xfirst_n mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xfirst_p mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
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
.ends agate_buf_8
