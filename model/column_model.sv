// Column readout real-number model
`timescale 1ns / 1ps

// Read the parameters from +parameters=PATH, one "name = value" line each
module column_model #(
    parameter int POINTS = 25,
    parameter int LEVELS = 19
) (
    input  real        col,
    input  logic       sr,
    input  logic       ss,
    input  logic       orst,
    input  logic       amp,
    input  logic [2:0] trim,
    output real        outp,
    output real        outn
);

    localparam real FEMTO = 1.0e-15;

    // Capacitors
    real reset_cap, signal_cap, feedback_cap_plus, feedback_cap_minus;
    real summing_cap_inn, summing_cap_inp, bottom_cap;
    real storage_cap_inn, storage_cap_inp, gate_cap_inn, gate_cap_inp, gate_share_inn, gate_share_inp;

    // References and output stage
    real vicm, vrefp, vrefn, output_common_mode, output_low, output_high;

    // Sampling switches
    real column_point [0:LEVELS-1];
    real reset_error [0:LEVELS-1];
    real signal_error [0:LEVELS-1];

    // Amplifier
    real input_offset, settling_tau, slew_rate;
    real output_point [0:POINTS-1];
    real input_error [0:7][0:POINTS-1];

    // State
    string parameter_file;
    real reset_sample, signal_sample, stored_difference;
    real start_difference, final_difference, difference;
    realtime amplify_start;

    // Read one named value from the parameter file, or stop
    function automatic real parameter_value(input string name);
        int file, count, found;
        string line, key, rest;
        real value, result;
        found = 0;
        result = 0.0;
        file = $fopen(parameter_file, "r");
        if (file == 0) $fatal(1, "column_model: cannot open the parameter file %s", parameter_file);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            key = "";
            rest = "";
            count = $sscanf(line, "%s = %f%s", key, value, rest);
            if (key == name) begin
                if (count != 2) $fatal(1, "column_model: the value of %s in %s is garbled: %s", name, parameter_file, line);
                result = value;
                found = 1;
            end
        end
        $fclose(file);
        if (!found) $fatal(1, "column_model: %s has no line '%s = value'", parameter_file, name);
        return result;
    endfunction

    // Read every parameter at time 0
    initial begin
        if (!$value$plusargs("parameters=%s", parameter_file))
            $fatal(1, "column_model: give the parameter file as +parameters=PATH");
        reset_cap          = parameter_value("reset_cap_ff") * FEMTO;
        signal_cap         = parameter_value("signal_cap_ff") * FEMTO;
        feedback_cap_plus  = parameter_value("feedback_cap_plus_ff") * FEMTO;
        feedback_cap_minus = parameter_value("feedback_cap_minus_ff") * FEMTO;
        summing_cap_inn    = parameter_value("summing_cap_inn_ff") * FEMTO;
        summing_cap_inp    = parameter_value("summing_cap_inp_ff") * FEMTO;
        bottom_cap         = parameter_value("bottom_cap_ff") * FEMTO;
        storage_cap_inn    = parameter_value("storage_cap_inn_ff") * FEMTO;
        storage_cap_inp    = parameter_value("storage_cap_inp_ff") * FEMTO;
        gate_cap_inn       = parameter_value("gate_cap_inn_ff") * FEMTO;
        gate_cap_inp       = parameter_value("gate_cap_inp_ff") * FEMTO;
        vicm               = parameter_value("vicm_v");
        vrefp              = parameter_value("vrefp_v");
        vrefn              = parameter_value("vrefn_v");
        output_common_mode = parameter_value("output_common_mode_v");
        output_low         = parameter_value("output_low_v");
        output_high        = parameter_value("output_high_v");
        input_offset       = parameter_value("input_offset_mv") * 1.0e-3;
        settling_tau       = parameter_value("settling_tau_ns");
        slew_rate          = parameter_value("slew_rate_v_per_us") * 1.0e-3;
        for (int level = 0; level < LEVELS; level++) begin
            column_point[level] = parameter_value($sformatf("column_point%0d_v", level));
            if (level > 0 && column_point[level] <= column_point[level-1])
                $fatal(1, "column_model: column_point%0d_v does not rise above the point before it", level);
            reset_error[level] = parameter_value($sformatf("reset_error_point%0d_mv", level)) * 1.0e-3;
            signal_error[level] = parameter_value($sformatf("signal_error_point%0d_mv", level)) * 1.0e-3;
        end
        for (int point = 0; point < POINTS; point++) begin
            output_point[point] = parameter_value($sformatf("output_point%0d_v", point));
            if (point > 0 && output_point[point] <= output_point[point-1])
                $fatal(1, "column_model: output_point%0d_v does not rise above the point before it", point);
            for (int code = 0; code < 8; code++)
                input_error[code][point] = parameter_value($sformatf("input_error_code%0d_point%0d_mv", code, point)) * 1.0e-3;
        end
        if (reset_cap <= 0.0 || signal_cap <= 0.0 || feedback_cap_plus <= 0.0 || feedback_cap_minus <= 0.0)
            $fatal(1, "column_model: the sample and feedback capacitors must be positive");
        if (storage_cap_inn <= 0.0 || storage_cap_inp <= 0.0 || gate_cap_inn < 0.0 || gate_cap_inp < 0.0)
            $fatal(1, "column_model: the storage capacitors must be positive and the gate capacitances not negative");
        gate_share_inn = storage_cap_inn / (storage_cap_inn + gate_cap_inn);
        gate_share_inp = storage_cap_inp / (storage_cap_inp + gate_cap_inp);
        if (settling_tau <= 0.0 || slew_rate <= 0.0)
            $fatal(1, "column_model: settling_tau_ns and slew_rate_v_per_us must be positive");
        if (output_low >= output_high)
            $fatal(1, "column_model: output_low_v must lie below output_high_v");
    end

    // Draw the line through two table points
    function automatic real interpolate(input real level, input real x0, input real x1, input real y0, input real y1);
        return y0 + (y1 - y0) * (level - x0) / (x1 - x0);
    endfunction

    // Sample the column with the switch's error at that level
    function automatic real sampled(input real level, input logic signal_switch);
        int segment;
        segment = 0;
        while (segment < LEVELS - 2 && level > column_point[segment+1]) segment++;
        if (signal_switch)
            return level + interpolate(level, column_point[segment], column_point[segment+1],
                                       signal_error[segment], signal_error[segment+1]);
        return level + interpolate(level, column_point[segment], column_point[segment+1],
                                   reset_error[segment], reset_error[segment+1]);
    endfunction

    // Interpolate the OTA's input error at an output difference, extending the end segments
    function automatic real error_at(input int code, input real level);
        int segment;
        segment = 0;
        while (segment < POINTS - 2 && level > output_point[segment+1]) segment++;
        return interpolate(level, output_point[segment], output_point[segment+1],
                           input_error[code][segment], input_error[code][segment+1]);
    endfunction

    // Store the offset in reset: the OTA in unity feedback holds its inputs apart by its own input error
    // Its output difference is minus its input difference, and the error depends slightly on that level.
    function automatic real reset_difference(input int code);
        real stored;
        stored = 0.0;
        repeat (4) stored = input_offset + error_at(code, -stored);
        return stored;
    endfunction

    // Balance the charge at the summing nodes and the shorted bottom plates for an output difference
    // The summing nodes left vicm at the end of reset and the OTA inputs left the stored difference; each input
    // follows its summing node through the storage capacitor's share. The result is the OTA input difference.
    function automatic real summing_difference(input real level);
        real charge_inn, charge_inp, charge_bottom, voutp, voutn, total_inn, total_inp, vbottom, vinn, vinp;
        charge_inn    = reset_cap * (vicm - reset_sample) + feedback_cap_plus * (vicm - vrefn) + summing_cap_inn * vicm;
        charge_inp    = signal_cap * (vicm - signal_sample) + feedback_cap_minus * (vicm - vrefp) + summing_cap_inp * vicm;
        charge_bottom = reset_cap * (reset_sample - vicm) + signal_cap * (signal_sample - vicm)
                        + bottom_cap / 2.0 * (reset_sample + signal_sample);
        voutp = output_common_mode + level / 2.0;
        voutn = output_common_mode - level / 2.0;
        total_inn = reset_cap + feedback_cap_plus + summing_cap_inn;
        total_inp = signal_cap + feedback_cap_minus + summing_cap_inp;
        vbottom = (charge_bottom + reset_cap * (charge_inn + feedback_cap_plus * voutp) / total_inn
                   + signal_cap * (charge_inp + feedback_cap_minus * voutn) / total_inp)
                  / (reset_cap + signal_cap + bottom_cap - reset_cap * reset_cap / total_inn - signal_cap * signal_cap / total_inp);
        vinn = (charge_inn + feedback_cap_plus * voutp + reset_cap * vbottom) / total_inn;
        vinp = (charge_inp + feedback_cap_minus * voutn + signal_cap * vbottom) / total_inp;
        return stored_difference + gate_share_inp * (vinp - vicm) - gate_share_inn * (vinn - vicm);
    endfunction

    // Find the output difference where the capacitors and the OTA agree, by bisection
    // The capacitors' input difference falls with the output and the OTA's rises, so one crossing exists.
    function automatic real settled_level(input int code);
        real low, high, middle;
        low = -4.0;
        high = 4.0;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (summing_difference(middle) > input_offset + error_at(code, middle)) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // Step from the start to the final difference, slew-limited, then first order
    function automatic real step_response(input real elapsed);
        real step, knee, slew_time;
        step = final_difference - start_difference;
        knee = slew_rate * settling_tau;
        if (step < 0.0 ? -step <= knee : step <= knee)
            return final_difference - step * $exp(-elapsed / settling_tau);
        slew_time = ((step < 0.0 ? -step : step) - knee) / slew_rate;
        if (elapsed < slew_time)
            return start_difference + (step < 0.0 ? -1.0 : 1.0) * slew_rate * elapsed;
        return final_difference - (step < 0.0 ? -1.0 : 1.0) * knee * $exp(-(elapsed - slew_time) / settling_tau);
    endfunction

    // Drive both outputs about the common mode, each within its limits
    task automatic drive(input real level);
        real high_side, low_side;
        high_side = output_common_mode + level / 2.0;
        low_side = output_common_mode - level / 2.0;
        outp = high_side > output_high ? output_high : (high_side < output_low ? output_low : high_side);
        outn = low_side > output_high ? output_high : (low_side < output_low ? output_low : low_side);
    endtask

    // Sample on the bottom plates
    always @(negedge sr) reset_sample = sampled(col, 1'b0);
    always @(negedge ss) signal_sample = sampled(col, 1'b1);

    // Hold the dark level while orst is high
    // The outputs sit at the output common mode in reset; the model shows the dark level they reach when it ends.
    initial begin
        outp = 0.0;
        outn = 0.0;
        #0;
        outp = vrefn;
        outn = vrefp;
        difference = vrefn - vrefp;
        stored_difference = reset_difference(trim);
    end

    always @(posedge orst) begin
        outp = vrefn;
        outn = vrefp;
        difference = vrefn - vrefp;
    end

    // Store the OTA's input error when orst falls
    always @(negedge orst) stored_difference = reset_difference(trim);

    // Transfer the charge while amp is high, updated every nanosecond
    always @(posedge amp) begin
        if (!orst) begin
            start_difference = outp - outn;
            final_difference = settled_level(trim);
            amplify_start = $realtime;
            while (amp && !orst) begin
                difference = step_response($realtime - amplify_start);
                drive(difference);
                #1;
            end
        end
    end

endmodule
