// Sequencer self-checking bench
`timescale 1ns / 1ps

module sequencer_tb;

    import phase_table::*;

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

    // Clock, with edge_count the index of the latest rising edge
    int edge_count = -1;

    always begin
        #(HALF_PERIOD_NS);
        edge_count = edge_count + 1;
        clk = 1'b1;
        #(HALF_PERIOD_NS);
        clk = 1'b0;
    end

    // Failure count and bounded report
    int failures = 0;

    function automatic void fail(string message);
        failures = failures + 1;
        if (failures <= MAX_REPORTS) begin
            $display("FAIL clock %0d: %s", edge_count, message);
        end
    endfunction

    // Line starts requested by the stimulus, by clock edge
    localparam int MAX_EDGES = 32768;

    bit requested[MAX_EDGES];
    int last_edge = 0;

    function automatic void strobe(int edge_index, int width);
        for (int offset = 0; offset < width; offset++) begin
            request(edge_index + offset);
        end
    endfunction

    function automatic void request(int edge_index);
        if (edge_index >= MAX_EDGES - LINE_CLOCKS - 100) begin
            $fatal(1, "request at clock %0d beyond the bench's %0d clocks", edge_index, MAX_EDGES);
        end
        requested[edge_index] = 1'b1;
        if (edge_index > last_edge) begin
            last_edge = edge_index;
        end
    endfunction

    // Drive line_start between edges for the edge that follows
    always @(negedge clk) begin
        line_start <= edge_count + 1 >= 0 && requested[edge_count + 1];
    end

    // Reference: a line runs 200 clocks from the edge that samples a rising edge of line_start.
    // A rising edge during a line is held and starts its line when that line ends.
    int      reference_start = 0;
    bit      reference_running = 1'b0;
    bit      reference_held = 1'b0;
    bit      reference_last = 1'b0;
    bit      rising = 1'b0;
    int      lines_started = 0;
    int      lines_held = 0;
    int      reference_clock = -1;
    phases_t expected = IDLE;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_running = 1'b0;
            reference_held    = 1'b0;
            reference_last    = 1'b0;
            reference_clock   = -1;
            expected          = IDLE;
        end else begin
            rising         = line_start && !reference_last;
            reference_last = line_start;
            if (reference_running && edge_count - reference_start < LINE_CLOCKS) begin
                if (rising) begin
                    reference_held = 1'b1;
                end
            end else if (rising || (reference_running && reference_held)) begin
                if (!rising) begin
                    lines_held = lines_held + 1;
                end
                reference_start   = edge_count;
                reference_running = 1'b1;
                reference_held    = 1'b0;
                lines_started     = lines_started + 1;
            end else begin
                reference_running = 1'b0;
            end
            reference_clock = reference_running ? edge_count - reference_start : -1;
            expected = reference_running ? at_clock(reference_clock) : IDLE;
        end
    end

    // Compare every output with the reference in the middle of each clock
    phases_t actual;
    phases_t previous;
    phases_t before_previous;
    int      history = 0;
    bit      reset_seen = 1'b1;

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
    end

    always @(negedge clk) begin
        actual = '{pixel_reset, sr, ss, orst, amp, out_valid};
        for (int index = 5; index >= 0; index--) begin
            if (actual[index] !== expected[index]) begin
                fail($sformatf("%s is %b, expected %b (line clock %0d)", name(index), actual[index],
                               expected[index], reference_clock));
            end
        end

        // Check the hold windows and out_valid on the outputs alone
        if (reset_seen || !rst_n) begin
            history = 0;
        end else begin
            if (history >= 2) begin
                check_order();
            end
            history = history + 1;
        end
        reset_seen      = !rst_n;
        before_previous = previous;
        previous        = actual;
    end

    function automatic void check_order();
        if (!previous.amp && actual.amp && !(before_previous.orst && !previous.orst)) begin
            fail("amp rose without orst falling exactly one clock before");
        end
        if (before_previous.orst && !previous.orst && !(!previous.amp && actual.amp)) begin
            fail("orst fell and amp did not rise exactly one clock later");
        end
        if (previous.amp && !actual.amp && !(!before_previous.orst && previous.orst)) begin
            fail("amp fell without orst rising exactly one clock before");
        end
        if (!before_previous.orst && previous.orst && !(previous.amp && !actual.amp)) begin
            fail("orst rose and amp did not fall exactly one clock later");
        end
        if (!previous.orst && actual.orst && (previous.out_valid || actual.out_valid)) begin
            fail("out_valid had not fallen before orst rose");
        end
        if (actual.out_valid && !(!actual.orst && actual.amp)) begin
            fail("out_valid high outside the amplify phase");
        end
    endfunction

    // Drive the column model from the sequencer and check its output levels
    column_model_check model_check (
        .clk         (clk),
        .sr          (sr),
        .ss          (ss),
        .orst        (orst),
        .amp         (amp),
        .out_valid   (out_valid),
        .line_clock  (reference_clock),
        .line_number (lines_started)
    );

    // Build the line starts, run them, then report
    // Expect one held line for each line that saw requests, one more for the line held twice, and one for the
    // wide strobe that rose during a line.
    localparam int HELD_LINES = 19;

    int start_edge;
    // A request at line clock 1 would extend the starting strobe, so the earliest one comes at clock 2.
    int offsets[] = '{2, 24, 40, 110, 127, 128, 129, 130, 160, 194, 195, 196, 197, 198, 199};
    int gaps[] = '{400, 257, 201, 333, 517, 213, 599};
    int widths[] = '{1, 2, 5, 250};

    initial begin
        start_edge = 12;
        request(start_edge);

        // Back-to-back lines
        repeat (3) begin
            start_edge = start_edge + LINE_CLOCKS;
            request(start_edge);
        end

        // Longer gaps, some not a multiple of the line
        foreach (gaps[index]) begin
            start_edge = start_edge + gaps[index];
            request(start_edge);
        end

        // Request a line during a running one, at several of its clocks
        foreach (offsets[index]) begin
            start_edge = start_edge + 300;
            request(start_edge);
            request(start_edge + offsets[index]);
            start_edge = start_edge + LINE_CLOCKS;
        end

        // Merge two requests during one line into one held line
        start_edge = start_edge + 300;
        request(start_edge);
        request(start_edge + 50);
        request(start_edge + 150);
        start_edge = start_edge + LINE_CLOCKS;

        // Request during a line that was itself held
        start_edge = start_edge + 300;
        request(start_edge);
        request(start_edge + 60);
        request(start_edge + 260);
        start_edge = start_edge + 2 * LINE_CLOCKS;

        // Strobes of several widths, each one request
        foreach (widths[index]) begin
            start_edge = start_edge + 300;
            strobe(start_edge, widths[index]);
            start_edge = start_edge + LINE_CLOCKS + widths[index];
        end

        // A wide strobe that starts during a running line is one held line
        start_edge = start_edge + 300;
        request(start_edge);
        strobe(start_edge + 100, 250);
        start_edge = start_edge + 2 * LINE_CLOCKS + 250;

        // Release reset off the clock edge
        #(3.0 * HALF_PERIOD_NS + 7.3);
        rst_n = 1'b1;

        // Reset a line inside its amp window, off the edge, then start one after release
        start_edge = start_edge + 300;
        request(start_edge);
        wait (edge_count == start_edge + 140);
        #7.3;
        rst_n = 1'b0;
        wait (edge_count == start_edge + 145);
        #13.1;
        rst_n = 1'b1;
        request(start_edge + 150);

        wait (edge_count == last_edge + LINE_CLOCKS + 50);
        @(negedge clk);
        #1;
        $display("lines = %0d", lines_started);
        $display("held lines = %0d", lines_held);
        if (lines_held != HELD_LINES) begin
            fail($sformatf("the reference held %0d lines, the stimulus asks for %0d", lines_held, HELD_LINES));
        end
        model_check.finish();
        failures = failures + model_check.failures;
        if (failures > MAX_REPORTS) begin
            $display("%0d more failures not printed", failures - MAX_REPORTS);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
