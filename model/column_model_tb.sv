// Column model bench on the sequencer's phases
`timescale 1ns / 1ps

module column_model_tb;

    localparam realtime CLOCK_PERIOD = 40.0;
    localparam int LINE_CLOCKS = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic line_start = 1'b0;
    logic pixel_reset, sr, ss, orst, amp, out_valid;
    logic [2:0] trim = 3'd0;
    real col, outp, outn;

    real reset_level = 1.45;
    real swing_first_mv = 25.0;
    real swing_step_mv = 200.0;
    int swing_count = 2;
    int code_first = 0;
    int code_last = 7;
    int code;
    real swing;
    int line;

    sequencer phases (
        .clk        (clk),
        .rst_n      (rst_n),
        .line_start (line_start),
        .pixel_reset(pixel_reset),
        .sr         (sr),
        .ss         (ss),
        .orst       (orst),
        .amp        (amp),
        .out_valid  (out_valid)
    );

    column_model column (
        .col (col),
        .sr  (sr),
        .ss  (ss),
        .orst(orst),
        .amp (amp),
        .trim(trim),
        .outp(outp),
        .outn(outn)
    );

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // Step the column from the reset level to the signal level after the reset sample
    always @(negedge sr) #(CLOCK_PERIOD) col = reset_level - swing;
    always @(posedge pixel_reset) col = reset_level;

    // Read the output difference at the end of out_valid
    always @(negedge out_valid) if (rst_n) $display("output_code%0d_swing%0d = %.9f", trim, line, outp - outn);

    // Take the code and the pixel swings from plusargs, all eight codes by default
    initial begin
        void'($value$plusargs("reset_level_v=%f", reset_level));
        void'($value$plusargs("swing_first_mv=%f", swing_first_mv));
        void'($value$plusargs("swing_step_mv=%f", swing_step_mv));
        void'($value$plusargs("swing_count=%d", swing_count));
        if ($value$plusargs("code=%d", code_first)) code_last = code_first;
        if (code_first < 0 || code_last > 7 || swing_count < 1)
            $fatal(1, "column_model_tb: the code must lie in 0 to 7 and swing_count must be at least 1");
        col = reset_level;

        // Release the reset on a falling clock edge
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (int index = 0; index < swing_count; index++)
            $display("swing%0d = %.6f", index, (swing_first_mv + index * swing_step_mv) * 1.0e-3);

        // Start one line for each code and swing, LINE_CLOCKS apart
        for (code = code_first; code <= code_last; code++) begin
            for (int index = 0; index < swing_count; index++) begin
                @(negedge clk);
                swing = (swing_first_mv + index * swing_step_mv) * 1.0e-3;
                trim = 3'(code);
                line = index;
                line_start = 1'b1;
                @(negedge clk) line_start = 1'b0;
                repeat (LINE_CLOCKS - 2) @(negedge clk);
            end
        end
        $finish;
    end

endmodule
