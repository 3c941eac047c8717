// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real HALF_PERIOD_NS = 20.0;
    localparam int  MAX_REPORTS    = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic line_start = 1'b0;
    logic pixel_reset, sr, ss, orst, amp, out_valid;

    sequencer dut (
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

    always #(HALF_PERIOD_NS) clk = ~clk;

    // Count unknown outputs at both clock edges while reset is released
    int  reset_unknown = 0;
    int  edges_checked = 0;
    bit  checking = 1'b0;

    task automatic check_known(string edge_name);
        if (checking) begin
            edges_checked = edges_checked + 1;
            // Reduce with xor, which gives x for any x or z bit. Icarus 13's $isunknown
            // reports a concatenation of known bits as unknown, so it is not used here.
            if ((^{pixel_reset, sr, ss, orst, amp, out_valid}) === 1'bx) begin
                reset_unknown = reset_unknown + 1;
                if (reset_unknown <= MAX_REPORTS) begin
                    $display("FAIL %0t ps, %s edge: pixel_reset %b sr %b ss %b orst %b amp %b out_valid %b",
                             $time, edge_name, pixel_reset, sr, ss, orst, amp, out_valid);
                end
            end
        end
    endtask

    always @(posedge clk) check_known("rising");
    always @(negedge clk) check_known("falling");

    // Start a line at the next rising edge
    task automatic start_line();
        @(negedge clk);
        line_start = 1'b1;
        @(negedge clk);
        line_start = 1'b0;
    endtask

    // Run two lines back to back and a third after a gap
    task automatic run_lines();
        repeat (3) @(negedge clk);
        start_line();
        repeat (198) @(negedge clk);
        start_line();
        repeat (251) @(negedge clk);
        start_line();
        repeat (220) @(negedge clk);
    endtask

    initial begin
        // Hold reset over several clocks, then release it off the clock edge
        repeat (5) @(posedge clk);
        #7.3;
        rst_n = 1'b1;
        checking = 1'b1;
        run_lines();

        // Reset inside the amp window off the edge, release it 1 ps before a rising edge
        start_line();
        repeat (140) @(negedge clk);
        #3.1;
        checking = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(2.0 * HALF_PERIOD_NS - 0.001);
        rst_n = 1'b1;
        checking = 1'b1;
        run_lines();

        // Release reset on the falling edge
        checking = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
        run_lines();

        if (reset_unknown > MAX_REPORTS) begin
            $display("%0d more unknown edges not printed", reset_unknown - MAX_REPORTS);
        end
        $display("edges checked = %0d", edges_checked);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
