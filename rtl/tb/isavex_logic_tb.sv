`timescale 1ns / 1ps

module isavex_logic_tb;

    localparam int ROWS = 4096;
    localparam int PASSES = 8;
    localparam int FIELDS = 2 * PASSES + 4;
    localparam int HALF = 100;
    // comparator outputs move this long after their strobe, inside the non-overlap gap
    localparam int DECIDE = 2;
    localparam int REPORTED = 10;

    logic [7:0]  din;
    logic [17:0] dout;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        exch_off = 1'b0;
    logic        one_hi = 1'b0, one_mid = 1'b0, one_lo = 1'b0;
    logic        two_hi = 1'b0, two_lo = 1'b0;

    assign din = {exch_off, two_lo, two_hi, one_lo, one_mid, one_hi, rst_n, clk};

    isavex_logic dut (.din, .dout);

    wire       valid = dout[17];
    wire [9:0] code = dout[16:7];
    wire       two_exch = dout[6];
    wire       one_exch = dout[2];

    // vector table
    int exch_off_of [ROWS];
    int digit_of    [ROWS][2][PASSES];
    int final_of    [ROWS][2];
    int code_of     [ROWS];
    int rows;

    int cycle;
    int frame;
    int codes_seen;
    int code_mismatches;
    int enable_mismatches;
    logic [31:0] noise = 32'h1234_5678;

    function automatic logic random_bit();
        noise = noise ^ (noise << 13);
        noise = noise ^ (noise >> 17);
        noise = noise ^ (noise << 5);
        return noise[31];
    endfunction

    task automatic load(input string path);
        int    file;
        int    got;
        int    value;
        int    fields [FIELDS];
        string title;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vector file %s", path);
        got = $fgets(title, file);
        if (got == 0 || title.len() == 0 || title[0] != "#")
            $fatal(1, "%s has no title line", path);

        rows = 0;
        forever begin
            got = $fscanf(file, "%d", value);
            if (got != 1)
                break;
            fields[0] = value;
            for (int k = 1; k < FIELDS; k++) begin
                got = $fscanf(file, "%d", value);
                if (got != 1)
                    $fatal(1, "row %0d of %s is short", rows + 1, path);
                fields[k] = value;
            end
            if (rows == ROWS)
                $fatal(1, "%s holds more than %0d rows", path, ROWS);
            if (fields[0] < 0 || fields[0] > 1 || fields[FIELDS - 1] < 0 || fields[FIELDS - 1] > 1023)
                $fatal(1, "row %0d of %s is out of range", rows + 1, path);
            exch_off_of[rows] = fields[0];
            for (int conversion = 0; conversion < 2; conversion++) begin
                for (int i = 0; i < PASSES; i++) begin
                    value = fields[1 + conversion * (PASSES + 1) + i];
                    if (value < -1 || value > 1)
                        $fatal(1, "row %0d of %s has a digit out of range", rows + 1, path);
                    digit_of[rows][conversion][i] = value;
                end
                value = fields[1 + conversion * (PASSES + 1) + PASSES];
                if (value < 0 || value > 3)
                    $fatal(1, "row %0d of %s has a final decision out of range", rows + 1, path);
                final_of[rows][conversion] = value;
            end
            code_of[rows] = fields[FIELDS - 1];
            rows++;
        end
        if (!$feof(file))
            $fatal(1, "%s is garbled after row %0d", path, rows);
        $fclose(file);
        if (rows == 0)
            $fatal(1, "%s holds no rows", path);
    endtask

    function automatic bit in_table(input int index);
        return index >= 0 && index < rows;
    endfunction

    // stage one's comparators: thresholds at +Vref/4, 0 and -Vref/4
    task automatic stage_one_digit(input int d);
        one_hi  = d == 1;
        one_lo  = d >= 0;
        one_mid = d == 0 ? random_bit() : d == 1;
    endtask

    task automatic stage_one_final(input int f);
        one_hi  = f >= 3;
        one_mid = f >= 2;
        one_lo  = f >= 1;
    endtask

    task automatic stage_one_idle();
        {one_hi, one_mid, one_lo} = {random_bit(), random_bit(), random_bit()};
    endtask

    // the decision that stage one strobed at the rising edge into this cycle
    task automatic drive_stage_one();
        if (cycle == 0 && in_table(frame - 1))
            stage_one_final(final_of[frame - 1][1]);
        else if (!in_table(frame) || cycle == 0)
            stage_one_idle();
        else if (cycle <= 4)
            stage_one_digit(digit_of[frame][0][2 * (cycle - 1)]);
        else if (cycle == 5)
            stage_one_final(final_of[frame][0]);
        else
            stage_one_digit(digit_of[frame][1][2 * (cycle - 6)]);
    endtask

    // the decision that stage two strobed at the falling edge of this cycle
    task automatic drive_stage_two();
        int d;
        if (!in_table(frame) || cycle == 0 || cycle == 5) begin
            {two_hi, two_lo} = {random_bit(), random_bit()};
        end else begin
            d = cycle <= 4 ? digit_of[frame][0][2 * (cycle - 1) + 1] : digit_of[frame][1][2 * (cycle - 6) + 1];
            two_hi = d == 1;
            two_lo = d >= 0;
        end
    endtask

    function automatic logic exchange_expected();
        return cycle >= 6 && in_table(frame) && exch_off_of[frame] == 0;
    endfunction

    task automatic check_code();
        if (!valid)
            return;
        if (cycle != 1 || codes_seen >= rows) begin
            code_mismatches++;
            if (code_mismatches + enable_mismatches <= REPORTED)
                $display("unexpected valid in cycle %0d of frame %0d, code %0d", cycle, frame, code);
        end else if (int'(code) != code_of[codes_seen]) begin
            code_mismatches++;
            if (code_mismatches + enable_mismatches <= REPORTED)
                $display("row %0d: code %0d, expected %0d", codes_seen + 1, code, code_of[codes_seen]);
        end
        codes_seen++;
    endtask

    task automatic check_exchange(input logic actual, input string name);
        if (actual !== exchange_expected()) begin
            enable_mismatches++;
            if (code_mismatches + enable_mismatches <= REPORTED)
                $display("%s is %b in cycle %0d of frame %0d", name, actual, cycle, frame);
        end
    endtask

    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        load(path);
        codes_seen = 0;
        code_mismatches = 0;
        enable_mismatches = 0;

        // two clocks in reset, released in ph2 so that the first rising edge starts c6
        exch_off = exch_off_of[0] != 0;
        repeat (2) begin
            #HALF clk = 1'b1;
            #HALF clk = 1'b0;
        end
        #(HALF / 2) rst_n = 1'b1;
        #(HALF / 2);

        // one frame after the last row flushes its code
        cycle = 5;
        frame = -1;
        while (!(frame == rows && cycle == 2)) begin
            cycle = cycle == 9 ? 0 : cycle + 1;
            if (cycle == 0)
                frame++;

            clk = 1'b1;
            #DECIDE;
            drive_stage_one();
            // exch_off moves to the next frame's value once this frame has loaded it
            if (cycle == 1)
                exch_off = in_table(frame + 1) && exch_off_of[frame + 1] != 0;
            #(HALF / 2 - DECIDE);
            check_code();
            check_exchange(one_exch, "one_exch");
            #(HALF / 2);

            clk = 1'b0;
            #DECIDE;
            drive_stage_two();
            #(HALF / 2 - DECIDE);
            check_exchange(two_exch, "two_exch");
            #(HALF / 2);
        end

        $display("vectors = %0d", rows);
        $display("codes_checked = %0d", codes_seen);
        $display("code_mismatches = %0d", code_mismatches);
        $display("enable_mismatches = %0d", enable_mismatches);
        if (codes_seen < rows)
            $fatal(1, "%0d codes seen, %0d expected", codes_seen, rows);
        $display("done");
        $finish;
    end

endmodule
