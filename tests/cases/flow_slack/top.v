module top(clk, a, d, y, q);
  input clk;
  input a;
  input d;
  output y;
  output q;
  assign y = a;
  sky130_fd_sc_hd__dlxtn_1 hold_latch (.D(d), .GATE_N(clk), .Q(q));
endmodule
