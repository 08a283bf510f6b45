/* two gates, a reset latch, a tie cell and an output joined to an input */

module pair(a, b, en, y, q, tie);
  input a;
  wire a;
  input b;
  wire b;
  input en;
  wire en;
  output [1:0] y;
  wire [1:0] y;
  output q;
  wire q;
  output tie;
  wire tie;
  wire _0_;
  wire \held[0] ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(y[0])
  );
  sky130_fd_sc_hd__dlrtn_1 \latches[0].latch  (
    .D(a),
    .GATE_N(en),
    .RESET_B(b),
    .Q(\held[0] )
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(tie),
    .LO()
  );
  assign y[1] = a;
  assign q = \held[0] ;
endmodule
