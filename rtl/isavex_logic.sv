`timescale 1ns / 1ps

// one input vector and one output vector, for d_cosim
module isavex_logic (
    input  logic [7:0]  din,
    output logic [17:0] dout
);

    logic       clk, rst_n, exch_off;
    logic       one_hi, one_mid, one_lo, two_hi, two_lo;
    logic [3:0] cycle;
    logic       sh_hold, one_reset, one_exch, sh_track, one_sel_a, two_reset, two_exch;
    logic [9:0] code;
    logic       valid;

    assign {exch_off, two_lo, two_hi, one_lo, one_mid, one_hi, rst_n, clk} = din;
    assign dout = {valid, code, two_exch, two_reset, one_sel_a, sh_track, one_exch, one_reset, sh_hold};

    isavex_sequencer sequencer (
        .clk, .rst_n, .exch_off, .cycle,
        .sh_hold, .one_reset, .one_exch, .sh_track, .one_sel_a, .two_reset, .two_exch
    );

    isavex_backend backend (
        .clk, .rst_n, .cycle, .one_hi, .one_mid, .one_lo, .two_hi, .two_lo, .code, .valid
    );

endmodule
