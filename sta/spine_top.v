// Timed paths through the spine macros: in_k, agate_buf_2, the spine, agate_inv_4, out_k
module spine_top (in_0, out_0, in_1, out_1);
  input in_0;
  output out_0;
  wire drive_0, far_0;
  input in_1;
  output out_1;
  wire drive_1, far_1;

  agate_buf_2 pre_0 (.A(in_0), .X(drive_0));
  agate_spine_met5_w4_l8000_buf_8 spine_0 (.A(drive_0), .Y(far_0));
  agate_inv_4 load_0 (.A(far_0), .Y(out_0));

  agate_buf_2 pre_1 (.A(in_1), .X(drive_1));
  agate_spine_met1_w0p14_l500_buf_2 spine_1 (.A(drive_1), .Y(far_1));
  agate_inv_4 load_1 (.A(far_1), .Y(out_1));
endmodule
