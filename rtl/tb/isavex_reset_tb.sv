`timescale 1ns / 1ps

module isavex_reset_tb;

    localparam int HALF = 100;
    localparam int STEP = 10;
    localparam int RESET_CYCLES = 4;
    // three frames after release include the first valid code
    localparam int RUN_CYCLES = 30;

    logic [7:0]  din;
    logic [17:0] dout;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        exch_off = 1'b0;
    logic [4:0]  decisions = 5'b0;
    logic [17:0] unknown = '0;
    logic        watching = 1'b0;
    int          samples = 0;
    int          valid_seen = 0;

    assign din = {exch_off, decisions, rst_n, clk};

    isavex_logic dut (.din(din), .dout(dout));

    always #HALF clk = !clk;

    // comparator outputs change after every edge, as in conversion
    always @(posedge clk) #2 decisions[2:0] = decisions[2:0] + 3'd3;
    always @(negedge clk) #2 decisions[4:3] = decisions[4:3] + 2'd1;

    always #STEP if (watching) begin
        samples++;
        for (int bit_index = 0; bit_index < 18; bit_index++)
            if ($isunknown(dout[bit_index]))
                unknown[bit_index] = 1'b1;
    end

    always @(negedge clk) if (watching && dout[17] === 1'b1) valid_seen++;

    initial begin
        // flip-flops power up unknown; reset is asserted after the first nanosecond
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        #(RESET_CYCLES * 2 * HALF - 2);
        #(HALF / 2) rst_n = 1'b1;
        #(RUN_CYCLES * 2 * HALF);
        watching = 1'b0;

        $display("reset_samples = %0d", samples);
        $display("valid_codes = %0d", valid_seen);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0)
            $display("unknown bits of dout: %b", unknown);
        $display("done");
        $finish;
    end

endmodule
