// ten-cycle schedule of one sample; ph1 enables move on the rising edge,
// ph2 enables on the falling edge, each ahead of the phase that it gates
module isavex_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       exch_off,
    output logic [3:0] cycle,
    output logic       sh_hold,
    output logic       one_reset,
    output logic       one_exch,
    output logic       sh_track,
    output logic       one_sel_a,
    output logic       two_reset,
    output logic       two_exch
);

    localparam logic [3:0] LAST = 4'd9;
    // reset lands on c5 so that the S/H tracks through c6 to c9 before the first conversion
    localparam logic [3:0] START = 4'd5;

    logic exchange_on;

    logic [3:0] next;
    assign next = (cycle == LAST) ? 4'd0 : cycle + 4'd1;

    // cycle count and exchange register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= START;
            exchange_on <= 1'b0;
        end else begin
            cycle <= next;
            if (next == 4'd0)
                exchange_on <= !exch_off;
        end
    end

    // ph1 enables
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sh_hold   <= 1'b1;
            one_reset <= 1'b1;
            one_exch  <= 1'b0;
        end else begin
            sh_hold   <= next <= 4'd5;
            one_reset <= next == 4'd0 || next == 4'd5;
            one_exch  <= next >= 4'd6 && exchange_on;
        end
    end

    // ph2 enables
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sh_track  <= 1'b0;
            one_sel_a <= 1'b1;
            two_reset <= 1'b1;
            two_exch  <= 1'b0;
        end else begin
            sh_track  <= cycle >= 4'd6;
            one_sel_a <= cycle == 4'd0 || cycle == 4'd5;
            two_reset <= cycle == 4'd0 || cycle == 4'd5;
            two_exch  <= cycle >= 4'd6 && exchange_on;
        end
    end

endmodule
