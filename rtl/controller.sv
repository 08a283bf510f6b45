module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic [6:0] addr,
    input  logic [7:0] din,
    input  logic       rsel_off,
    output logic [3:0] ra,
    output logic       wl_en,
    output logic       rd,
    output logic       pre_b,
    output logic [7:0] wsel,
    output logic [7:0] rsel_b,
    output logic       wen,
    output logic [7:0] wd
);

    logic       en_latched;
    logic       we_latched;
    logic [6:0] addr_latched;
    logic [7:0] column;
    logic       din_gate_n;
    logic       wl_en_core;
    logic       wen_core;
    logic [7:0] wsel_core;
    logic       read_window;
    logic [7:0] read_clock;
    logic [7:0] wd_core;

    // output drivers
    // wl_en carries only the decoder's gates, so a buf_4 is as fast as a buf_8 there.
    // wen keeps its buf_8: behind a buf_6 the write drivers drew more than the
    // smaller buffer saved.
    enable_driver wl_en_driver (.A(wl_en_core), .X(wl_en));
    line_driver wen_driver (.A(wen_core), .X(wen));

    for (genvar i = 0; i < 8; i++) begin : column_drivers
        column_driver wsel_driver (.A(wsel_core[i]), .X(wsel[i]));
        signal_driver wd_driver (.A(wd_core[i]), .X(wd[i]));
    end

    for (genvar i = 0; i < 4; i++) begin : row_drivers
        signal_driver ra_driver (.A(addr_latched[i + 3]), .X(ra[i]));
    end

    // input latches, open while clk is low
    reset_latch en_latch (.D(en), .GATE_N(clk), .RESET_B(rst_n), .Q(en_latched));
    reset_latch we_latch (.D(we), .GATE_N(clk), .RESET_B(rst_n), .Q(we_latched));

    for (genvar i = 0; i < 7; i++) begin : addr_latches
        reset_latch addr_latch (.D(addr[i]), .GATE_N(clk), .RESET_B(rst_n), .Q(addr_latched[i]));
    end

    // din opens only while a write is being set up, so read cycles leave its
    // latches quiet. the gate takes we itself: the latched we still holds the
    // last cycle's value for a latch delay after clk falls.
    assign din_gate_n = clk | ~we;

    for (genvar i = 0; i < 8; i++) begin : din_latches
        reset_latch din_latch (.D(din[i]), .GATE_N(din_gate_n), .RESET_B(rst_n), .Q(wd_core[i]));
    end

    // clock phase gating
    // pre_b gets its own kit clock buffer, sized for 64 precharge pairs restored
    // within the low phase. a clkbuf_4 left pre_b short of vdd 1.5 ns after the
    // rising edge at ss.
    clock_buffer pre_b_driver (.A(clk), .X(pre_b));

    assign wl_en_core = clk & en_latched;
    assign rd         = en_latched & ~we_latched;
    assign wen_core   = we_latched & wl_en_core;

    // column decode
    assign column = 8'b1 << addr_latched[2:0];

    // wsel opens the write leg while the address settles in the low phase, so the
    // write waits only for wen. the write driver holds its lines high until then,
    // so the open leg meets the precharge at the same level.
    assign wsel_core   = column & {8{we_latched & en_latched}};

    // read select
    // rsel_off from the sense-enable chain closes the read leg once sae has fired, so
    // the sense amplifier's kickback is shared with the bitline and then kept off it.
    // it loads one small inverter, and only the selected column's gate and driver switch.
    window_inverter read_window_inverter (.A(rsel_off), .Y(read_window));

    for (genvar i = 0; i < 8; i++) begin : read_selects
        read_clock_gate read_gate (.A(clk), .B(column[i] & rd), .C(read_window), .X(read_clock[i]));
        select_driver rsel_b_driver (.A(read_clock[i]), .Y(rsel_b[i]));
    end

endmodule

// transparent while GATE_N is low, cleared while RESET_B is low. synthesis
// maps it onto the kit's dlrtn latch, since the generic latch mapping does not
// see an asynchronous clear.
module reset_latch (
    input  logic D,
    input  logic GATE_N,
    input  logic RESET_B,
    output logic Q
);

    always_latch begin
        if (!RESET_B)
            Q <= 1'b0;
        else if (!GATE_N)
            Q <= D;
    end

endmodule

// mapped onto the kit's clkbuf_8 by synthesis
(* blackbox *)
module clock_buffer (
    input  logic A,
    output logic X
);
endmodule

// mapped onto the kit's buf_4 by synthesis
(* blackbox *)
module enable_driver (
    input  logic A,
    output logic X
);
endmodule

// mapped onto the kit's buf_8 by synthesis
(* blackbox *)
module line_driver (
    input  logic A,
    output logic X
);
endmodule

// mapped onto the kit's buf_4 by synthesis
(* blackbox *)
module column_driver (
    input  logic A,
    output logic X
);
endmodule

// mapped onto the kit's buf_1 by synthesis
(* blackbox *)
module signal_driver (
    input  logic A,
    output logic X
);
endmodule

// mapped onto the kit's inv_1 by synthesis
(* blackbox *)
module window_inverter (
    input  logic A,
    output logic Y
);
endmodule

// mapped onto the kit's and3_1 by synthesis
(* blackbox *)
module read_clock_gate (
    input  logic A,
    input  logic B,
    input  logic C,
    output logic X
);
endmodule

// mapped onto the kit's inv_4 by synthesis
(* blackbox *)
module select_driver (
    input  logic A,
    output logic Y
);
endmodule
