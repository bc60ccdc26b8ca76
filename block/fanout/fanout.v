// Written by `python -m andrive.fanout`; do not edit.
// Left out for want of a LEF or a Liberty entry: hvclkbuf_4, hvbuf_8, hvbuf_2, hvinv_2, hvinv_8.
module fanout (in, out_hvbuf_4_0_hvinv_1, out_hvbuf_4_0_hvinv_4, out_hvbuf_4_1_hvinv_1, out_hvbuf_4_1_hvinv_4, out_hvbuf_4_2_hvinv_1, out_hvbuf_4_2_hvinv_4, high, low);
  input in;
  output out_hvbuf_4_0_hvinv_1;
  output out_hvbuf_4_0_hvinv_4;
  output out_hvbuf_4_1_hvinv_1;
  output out_hvbuf_4_1_hvinv_4;
  output out_hvbuf_4_2_hvinv_1;
  output out_hvbuf_4_2_hvinv_4;
  output high;
  output low;
  wire lane_hvbuf_4_0;
  wire middle_hvbuf_4_0_hvinv_1;
  wire middle_hvbuf_4_0_hvinv_4;
  wire lane_hvbuf_4_1;
  wire middle_hvbuf_4_1_hvinv_1;
  wire middle_hvbuf_4_1_hvinv_4;
  wire lane_hvbuf_4_2;
  wire middle_hvbuf_4_2_hvinv_1;
  wire middle_hvbuf_4_2_hvinv_4;

  hvbuf_4 lane_buffer_hvbuf_4_0 (.A(in), .X(lane_hvbuf_4_0));
  hvinv_1 first_hvbuf_4_0_hvinv_1 (.A(lane_hvbuf_4_0), .Y(middle_hvbuf_4_0_hvinv_1));
  hvinv_1 second_hvbuf_4_0_hvinv_1 (.A(middle_hvbuf_4_0_hvinv_1), .Y(out_hvbuf_4_0_hvinv_1));
  hvinv_4 first_hvbuf_4_0_hvinv_4 (.A(lane_hvbuf_4_0), .Y(middle_hvbuf_4_0_hvinv_4));
  hvinv_4 second_hvbuf_4_0_hvinv_4 (.A(middle_hvbuf_4_0_hvinv_4), .Y(out_hvbuf_4_0_hvinv_4));
  hvbuf_4 lane_buffer_hvbuf_4_1 (.A(in), .X(lane_hvbuf_4_1));
  hvinv_1 first_hvbuf_4_1_hvinv_1 (.A(lane_hvbuf_4_1), .Y(middle_hvbuf_4_1_hvinv_1));
  hvinv_1 second_hvbuf_4_1_hvinv_1 (.A(middle_hvbuf_4_1_hvinv_1), .Y(out_hvbuf_4_1_hvinv_1));
  hvinv_4 first_hvbuf_4_1_hvinv_4 (.A(lane_hvbuf_4_1), .Y(middle_hvbuf_4_1_hvinv_4));
  hvinv_4 second_hvbuf_4_1_hvinv_4 (.A(middle_hvbuf_4_1_hvinv_4), .Y(out_hvbuf_4_1_hvinv_4));
  hvbuf_4 lane_buffer_hvbuf_4_2 (.A(in), .X(lane_hvbuf_4_2));
  hvinv_1 first_hvbuf_4_2_hvinv_1 (.A(lane_hvbuf_4_2), .Y(middle_hvbuf_4_2_hvinv_1));
  hvinv_1 second_hvbuf_4_2_hvinv_1 (.A(middle_hvbuf_4_2_hvinv_1), .Y(out_hvbuf_4_2_hvinv_1));
  hvinv_4 first_hvbuf_4_2_hvinv_4 (.A(lane_hvbuf_4_2), .Y(middle_hvbuf_4_2_hvinv_4));
  hvinv_4 second_hvbuf_4_2_hvinv_4 (.A(middle_hvbuf_4_2_hvinv_4), .Y(out_hvbuf_4_2_hvinv_4));
  hvtie constants (.HI(high), .LO(low));
endmodule
