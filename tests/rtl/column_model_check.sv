// Column model levels on the sequencer's phases
`timescale 1ns / 1ps

// Drive the column from the expected line clock, so that a sample window in the
// wrong place reads the wrong level.
module column_model_check (
    input logic clk,
    input logic sr,
    input logic ss,
    input logic orst,
    input logic amp,
    input logic out_valid,
    input int   line_clock,
    input int   line_number
);

    localparam real RESET_LEVEL_V     = 1.45;
    localparam real DARK_LEVEL_V      = -0.50;
    localparam real GAIN              = 4.0;
    localparam real DARK_TOLERANCE_V  = 1.0e-6;
    localparam real SETTLE_TOLERANCE_V = 1.0e-4;
    localparam real LEVEL_TOLERANCE_V = 0.01;
    localparam int  MAX_REPORTS       = 20;

    real col, outp, outn;
    real swing, sampled_swing;
    real valid_start, valid_end;
    bit  in_valid = 1'b0;
    int  failures = 0;
    int  windows = 0;

    column_model column (
        .col (col),
        .sr  (sr),
        .ss  (ss),
        .orst(orst),
        .amp (amp),
        .trim(3'd4),
        .outp(outp),
        .outn(outn)
    );

    function automatic void fail(string message);
        failures = failures + 1;
        if (failures <= MAX_REPORTS) begin
            $display("FAIL %0t ps, column model: %s", $time, message);
        end
    endfunction

    // Step the column after the reset sample, and again after the signal sample.
    // The last step moves the column away from the signal level, so a late ss reads wrong.
    initial col = RESET_LEVEL_V;

    always @(posedge clk) begin
        #1;
        swing = 0.05 + 0.04 * (line_number % 5);
        if (line_clock < 0 || line_clock < 52) begin
            col = RESET_LEVEL_V;
        end else if (line_clock < 127) begin
            col = RESET_LEVEL_V - swing;
        end else begin
            col = RESET_LEVEL_V - 2.0 * swing;
        end
        if (line_clock == 0) begin
            sampled_swing = swing;
        end
    end

    // Check the levels in the middle of each clock
    always @(negedge clk) begin
        if (orst && (outp - outn - DARK_LEVEL_V > DARK_TOLERANCE_V
                     || DARK_LEVEL_V - (outp - outn) > DARK_TOLERANCE_V)) begin
            fail($sformatf("outp - outn = %.6f V while orst is high, expected the dark level %.3f V",
                           outp - outn, DARK_LEVEL_V));
        end
        if (out_valid && !in_valid) begin
            valid_start = outp - outn;
        end
        if (out_valid) begin
            valid_end = outp - outn;
        end
        if (!out_valid && in_valid) begin
            check_window();
        end
        in_valid = out_valid;
    end

    function automatic void check_window();
        real expected;
        windows = windows + 1;
        expected = DARK_LEVEL_V + GAIN * sampled_swing;
        if (valid_end - valid_start > SETTLE_TOLERANCE_V || valid_start - valid_end > SETTLE_TOLERANCE_V) begin
            fail($sformatf("outp - outn moved from %.6f V to %.6f V during out_valid", valid_start, valid_end));
        end
        if (valid_end - expected > LEVEL_TOLERANCE_V || expected - valid_end > LEVEL_TOLERANCE_V) begin
            fail($sformatf("outp - outn = %.6f V at the end of out_valid, expected %.6f V for a %.0f mV swing",
                           valid_end, expected, sampled_swing * 1.0e3));
        end
    endfunction

    // Report the windows checked; a run that checked none fails
    task automatic finish();
        $display("model windows = %0d", windows);
        if (windows == 0) begin
            fail("no out_valid window was checked");
        end
    endtask

endmodule
