// Column phase sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic line_start,
    output logic pixel_reset,
    output logic sr,
    output logic ss,
    output logic orst,
    output logic amp,
    output logic out_valid
);

    // Phase table in clocks from line start, each window [start, end)
    localparam int PIXEL_RESET_END   = 25;
    localparam int SR_START          = 30;
    localparam int SR_END            = 50;
    localparam int SS_START          = 105;
    localparam int SS_END            = 125;
    localparam int ORST_LOW_START    = 128;
    localparam int ORST_LOW_END      = 195;
    localparam int AMP_START         = 129;
    localparam int AMP_END           = 196;
    localparam int VALID_START       = 155;
    localparam int VALID_END         = 194;
    localparam int LAST_CYCLE        = 199;

    logic [7:0] count;
    logic       running;
    logic       held;
    logic       line_start_last;
    logic       line_request;
    logic [7:0] count_next;
    logic       running_next;
    logic       held_next;
    logic       line_end;

    // Advance the line counter and start a line when idle or at the end of one.
    // A rising edge of line_start during a running line is held and starts its line
    // on the edge where the running line ends, so the hold windows keep their order.
    // A strobe of any width is one request, because only its rising edge counts.
    assign line_request = line_start && !line_start_last;
    assign line_end     = running && count == 8'(LAST_CYCLE);

    always_comb begin
        count_next   = count;
        running_next = running;
        held_next    = held;
        if (!running || line_end) begin
            if (line_request || held) begin
                count_next   = 8'd0;
                running_next = 1'b1;
                held_next    = 1'b0;
            end else begin
                running_next = 1'b0;
            end
        end else begin
            count_next = count + 8'd1;
            if (line_request) begin
                held_next = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count           <= 8'd0;
            running         <= 1'b0;
            held            <= 1'b0;
            line_start_last <= 1'b0;
        end else begin
            count           <= count_next;
            running         <= running_next;
            held            <= held_next;
            line_start_last <= line_start;
        end
    end

    // Register the outputs from the next cycle number
    // Hold ss closed between lines and in reset, so that the signal plate follows the column from power-up and
    // the first line's signal sample sees the same small step as every later one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pixel_reset <= 1'b0;
            sr          <= 1'b0;
            ss          <= 1'b1;
            orst        <= 1'b1;
            amp         <= 1'b0;
            out_valid   <= 1'b0;
        end else if (!running_next) begin
            pixel_reset <= 1'b0;
            sr          <= 1'b0;
            ss          <= 1'b1;
            orst        <= 1'b1;
            amp         <= 1'b0;
            out_valid   <= 1'b0;
        end else begin
            pixel_reset <= count_next < 8'(PIXEL_RESET_END);
            sr          <= count_next >= 8'(SR_START) && count_next < 8'(SR_END);
            ss          <= count_next >= 8'(SS_START) && count_next < 8'(SS_END);
            orst        <= !(count_next >= 8'(ORST_LOW_START) && count_next < 8'(ORST_LOW_END));
            amp         <= count_next >= 8'(AMP_START) && count_next < 8'(AMP_END);
            out_valid   <= count_next >= 8'(VALID_START) && count_next < 8'(VALID_END);
        end
    end

endmodule
