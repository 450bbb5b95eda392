// correction and summation of the two conversions of one sample; a
// conversion is R = sum d_i 2^(11-i) + {-3,-1,+1,+3}[f] in quarter-LSB units
module isavex_backend (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] cycle,
    input  logic       one_hi,
    input  logic       one_mid,
    input  logic       one_lo,
    input  logic       two_hi,
    input  logic       two_lo,
    output logic [9:0] code,
    output logic       valid
);

    logic [2:0]         one_q;
    logic [3:0]         next;
    logic signed [13:0] acc;
    logic signed [13:0] first;
    logic signed [13:0] pair;
    logic signed [13:0] last;
    logic signed [14:0] sum;
    logic [2:0]         pass;
    logic               started;
    logic               primed;

    assign next = (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;

    // stage one decides at the end of ph2; take it half a cycle later
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            one_q <= 3'b000;
        else
            one_q <= {one_hi, one_mid, one_lo};
    end

    function automatic logic signed [13:0] digit(input logic hi, input logic lo);
        digit = hi ? 14'sd1 : (lo ? 14'sd0 : -14'sd1);
    endfunction

    function automatic logic signed [13:0] final_level(input logic [2:0] t);
        case (32'(t[0]) + 32'(t[1]) + 32'(t[2]))
            0:       final_level = -14'sd3;
            1:       final_level = -14'sd1;
            2:       final_level = 14'sd1;
            default: final_level = 14'sd3;
        endcase
    endfunction

    // passes 2j-1 (stage one, held) and 2j (stage two, just decided)
    always_comb begin
        case (next)
            4'd2, 4'd7: pass = 3'd1;
            4'd3, 4'd8: pass = 3'd2;
            4'd4, 4'd9: pass = 3'd3;
            4'd5, 4'd0: pass = 3'd4;
            default:    pass = 3'd0;
        endcase
        pair = (digit(one_q[2], one_q[0]) <<< (5'd12 - 5'(2 * pass)))
             + (digit(two_hi, two_lo) <<< (5'd11 - 5'(2 * pass)));
        last = acc + final_level(one_q);
        sum  = 15'(first) + 15'(last);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc    <= '0;
            first  <= '0;
            code   <= 10'd512;
            valid   <= 1'b0;
            started <= 1'b0;
            primed  <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (pass == 3'd1)
                acc <= pair;
            else if (pass != 3'd0)
                acc <= acc + pair;
            // the first frame after reset has no sample behind its conversion A
            if (next == 4'd0)
                started <= 1'b1;
            if (next == 4'd6) begin
                first  <= last;
                primed <= started;
            end
            if (next == 4'd1 && primed) begin
                code  <= clamp(sum);
                valid <= 1'b1;
            end
        end
    end

    // upper ten bits of the 13-bit sum, offset binary
    function automatic logic [9:0] clamp(input logic signed [14:0] total);
        logic signed [14:0] shifted;
        shifted = (total >>> 3) + 15'sd512;
        if (shifted < 0)
            clamp = 10'd0;
        else if (shifted > 15'sd1023)
            clamp = 10'd1023;
        else
            clamp = shifted[9:0];
    endfunction

endmodule
