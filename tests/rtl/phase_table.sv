// Expected sequencer phases
`timescale 1ns / 1ps

package phase_table;

    localparam int LINE_CLOCKS = 200;

    typedef struct packed {
        logic pixel_reset;
        logic sr;
        logic ss;
        logic orst;
        logic amp;
        logic out_valid;
    } phases_t;

    // Hold orst and ss high and every other phase low between lines
    localparam phases_t IDLE = 6'b001100;

    // Return the phases at a clock of the line, windows [start, end)
    function automatic phases_t at_clock(int clock);
        phases_t phases;
        phases.pixel_reset = clock >= 0 && clock < 25;
        phases.sr          = clock >= 30 && clock < 50;
        phases.ss          = clock >= 105 && clock < 125;
        phases.orst        = !(clock >= 128 && clock < 195);
        phases.amp         = clock >= 129 && clock < 196;
        phases.out_valid   = clock >= 155 && clock < 194;
        return phases;
    endfunction

    // Name the phase at a bit of phases_t, most significant first
    function automatic string name(int index);
        case (index)
            5: return "pixel_reset";
            4: return "sr";
            3: return "ss";
            2: return "orst";
            1: return "amp";
            default: return "out_valid";
        endcase
    endfunction

endpackage
