"""Model bench of the column"""

import math
import os
import subprocess
import sys
from pathlib import Path

from .results import ResultError, figures
from .search import CODES, SearchError, column_gain, gain_error_pct, nearest_code
from .trim import (RESET_CM, RESET_CM_TOLERANCE_MV, RESET_LEVEL, VICM, SWINGS, TRIM_TEMP, TRIM_VDD, TRIM_VDDPIX,
                   TrimError, amplifier_blocks,
                   amplify_network, deck_head, gains_of, simulate, summing_servo, transient_deck, trim_bits)

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = [ROOT / "model" / "column_model.sv", ROOT / "model" / "column_model_tb.sv", ROOT / "rtl" / "sequencer.sv"]
AC_FREQUENCY = 1e5
SAMPLE_LEVEL = RESET_LEVEL - 0.125
SWEEP_STEP = 0.05
SWEEP_SIDE_POINTS = 13
LIMIT_DRIVE = 0.05
STEP_SWING = 0.25
COLUMN_LEVELS = tuple(round(0.2 + 0.1 * index, 6) for index in range(19))
LEVEL_US = 1.0
SAMPLE_RESET_US = (0.05, 0.35)
SAMPLE_SIGNAL_US = (0.5, 0.8)
STEP_CODE = 0
SR_US = (0.05, 0.2)
SIGNAL_US = 0.22
SS_US = (0.3, 0.45)
ORST_OFF_US = 0.47
# Start the step 0.33 us after orst falls. The reset leaves the outputs at their common mode, and in a line's
# 40 ns hold window they are still on their way to the dark level, which spoils the slew rate read from the step.
AMP_US = 0.80
STOP_US = 1.20
VREFP = 0.85
VREFN = 0.35
OUTPUT_TOLERANCE = 1e-4


class ModelError(RuntimeError):
    pass


def output_points():
    """Output differences of the open-loop sweep, ascending, in volts."""
    return [round(SWEEP_STEP * (point - (SWEEP_SIDE_POINTS - 1)), 6) for point in range(2 * SWEEP_SIDE_POINTS - 1)]


SWEEP_NAMES = ("vout", "vin", "vcm", "vocm")
CAP_PINS = ("sumn", "sump", "inn", "inp", "col", "outp", "outn")
# Pins that the capacitance deck drives, one at a time
DRIVEN_PINS = CAP_PINS[:5]


def capacitance_deck(header, netlist, temp=None, vdd=None, vddpix=None):
    """Deck that drives the summing nodes, the OTA inputs and col of the CDS block in turn with 1 V of AC and prints
    the imaginary part of each pin source's current.

    The summing nodes are inner nets of the block, behind the storage capacitors, and are driven by name. Both
    sample switches are closed, so each bottom plate is held at the column source; orst and amp are open.
    """
    lines = deck_head("capacitances of the CDS block", header, netlist, temp, vdd, vddpix) + [
        f"vcol col 0 dc {SAMPLE_LEVEL} ac 0",
        "vsr sr 0 {vddpix}",
        "vsrb srb 0 0",
        "vss ss 0 {vddpix}",
        "vssb ssb 0 0",
        "vsa sa 0 0",
        "vsab sab 0 {vddpix}",
        "vorst orst 0 0",
        f"vsumn xcds.sumn 0 dc {VICM} ac 0",
        f"vsump xcds.sump 0 dc {VICM} ac 0",
        f"vinp inp 0 dc {RESET_CM} ac 0",
        f"vinn inn 0 dc {RESET_CM} ac 0",
        "voutp outp 0 dc 0.6 ac 0",
        "voutn outn 0 dc 0.6 ac 0",
        "xcds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds",
        ".control",
        "set num_threads=1",
    ]
    for pin in DRIVEN_PINS:
        lines += [
            f"alter v{pin} acmag = 1",
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            *(f"let current_{pin}_{held} = imag(i(v{held}))" for held in CAP_PINS),
            *(f"echo current_{pin}_{held} = $&current_{pin}_{held}" for held in CAP_PINS),
            f"alter v{pin} acmag = 0",
            "destroy all",
        ]
    lines.append(f"echo ac_frequency = {AC_FREQUENCY:g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_cap_deck(header, netlist, code, temp=None, vdd=None, vddpix=None):
    """Deck for the OTA's differential input capacitance in the amplify operating point, outputs held at mid-range.

    The inputs are driven with 0.5 V of AC each in opposite phase; the deck prints the imaginary part of each
    input source's current.
    """
    lines = deck_head("OTA input capacitance", header, netlist, temp, vdd, vddpix) + [
        f"vcol col 0 {RESET_LEVEL}",
        *trim_bits(code),
        f"vinp inp 0 dc {RESET_CM} ac 0.5 0",
        f"vinn inn 0 dc {RESET_CM} ac 0.5 180",
        "voutp outp 0 0.6",
        "voutn outn 0 0.6",
        *amplifier_blocks(),
        ".control",
        "set num_threads=1",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "let current_inp = imag(i(vinp))",
        "let current_inn = imag(i(vinn))",
        "echo current_inp = $&current_inp",
        "echo current_inn = $&current_inn",
        f"echo ac_frequency = {AC_FREQUENCY:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sample_error_deck(header, netlist, temp=None, vdd=None, vddpix=None):
    """Deck for each sampling switch's error against the column level: the bottom plate after the switch opens
    less the column just before, with the top plates held at vicm by orst.

    The column steps through the levels of COLUMN_LEVELS through the trim bench's 20 kOhm, with the column sink
    loading it; sr and ss reach the switches through the level shifters, as in the column.
    """
    edge = 0.002
    column, sr, ss = [(0.0, COLUMN_LEVELS[0])], [(0.0, 0.0)], [(0.0, 0.0)]
    measures = []
    for index, level in enumerate(COLUMN_LEVELS):
        start = index * LEVEL_US
        if index:
            column += [(start, COLUMN_LEVELS[index - 1]), (start + 0.02, level)]
        for wave, (on, off), plate, name in ((sr, SAMPLE_RESET_US, "bottomr", "reset"),
                                            (ss, SAMPLE_SIGNAL_US, "bottoms", "signal")):
            wave += [(start + on, 0.0), (start + on + edge, 1.2), (start + off, 1.2), (start + off + edge, 0.0)]
            measures += [
                f"meas tran {name}_column{index} find v(col) at={start + off - 0.01:.4f}u",
                f"meas tran {name}_plate{index} find v(xcds.{plate}) at={start + off + 0.03:.4f}u",
                f"let {name}_error{index}_mv = ({name}_plate{index} - {name}_column{index})*1e3",
                f"echo sample_{name}_error{index}_mv = $&{name}_error{index}_mv",
            ]
    stop = LEVEL_US * len(COLUMN_LEVELS)

    def text(wave):
        return " ".join(f"{time:.4f}u {value:.4f}" for time, value in wave)

    lines = deck_head("sampling switch error against the column level", header, netlist, temp, vdd, vddpix) + [
        f"vcol col_source 0 pwl({text(column)})",
        "rcol col_source col 20k",
        f"vsr sr_source 0 pwl({text(sr)})",
        "rsr sr_source sr 1k",
        f"vss ss_source 0 pwl({text(ss)})",
        "rss ss_source ss 1k",
        "vamp amp 0 0",
        "vorst orst 0 1.2",
        "voutp outp 0 0.6",
        "voutn outn 0 0.6",
        "xshift_sr sr sr_h sr_hb vdda vddpix 0 lvlshift",
        "xshift_ss ss ss_h ss_hb vdda vddpix 0 lvlshift",
        "xshift_sa amp sa_h sa_hb vdda vddpix 0 lvlshift",
        "xcds col sr_h sr_hb ss_h ss_hb sa_h sa_hb orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds",
        "xsink col iref_sink 0 vdda vdda 0 colsink",
        "xbias ibias vbnc vbpc iref_sink vdda 0 bias",
        ".control",
        "set num_threads=1",
        "save v(col) v(xcds.bottomr) v(xcds.bottoms)",
        f"tran 1n {stop:g}u 0 2n",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def open_loop_sweep_deck(header, netlist, codes, temp=None, vdd=None, vddpix=None):
    """Deck for the OTA's input difference against its output difference at each code, from the summing-node servo.

    The servo of trim.summing_servo sets outp - outn to the target through 1 TOhm at each OTA input. The target
    is swept in steps over the output range, never in one jump, so that each operating point starts from the one
    before it. The sweep starts at the low end because the balanced point converges slowest from scratch.
    """
    end = SWEEP_STEP * (SWEEP_SIDE_POINTS - 1)
    lines = deck_head("open-loop input error against output level", header, netlist, temp, vdd, vddpix) + [
        *amplify_network(),
        *trim_bits(0),
        *summing_servo(-end),
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        lines += [f"alter vtrim{bit} dc = {1.2 * ((code >> bit) & 1)}" for bit in range(3)]
        lines += [
            f"dc vtarget {-end:g} {end:g} {SWEEP_STEP:g}",
            "let vout = v(outp) - v(outn)",
            "let vin = v(inp) - v(inn)",
            "let vcm = (v(inp) + v(inn))/2",
            "let vocm = (v(outp) + v(outn))/2",
        ]
        for point in range(len(output_points())):
            lines += [f"let {name}k = {name}[{point}]" for name in SWEEP_NAMES]
            lines += [f"echo sweep_code{code}_point{point}_{name} = $&{name}k" for name in SWEEP_NAMES]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def limits_deck(header, netlist, temp=None, vdd=None, vddpix=None):
    """Deck for the output limits: the amplify configuration with its inputs driven apart, in both directions."""
    lines = deck_head("output limits", header, netlist, temp, vdd, vddpix) + [
        *amplify_network(),
        *trim_bits(0),
        f"vdrive drive 0 {LIMIT_DRIVE}",
        f"binp inp 0 v = {RESET_CM} + v(drive)/2",
        f"binn inn 0 v = {RESET_CM} - v(drive)/2",
        ".control",
        "set num_threads=1",
        "op",
        "echo limit_rising_outp = $&v(outp)",
        "echo limit_rising_outn = $&v(outn)",
        f"alter vdrive dc = {-LIMIT_DRIVE}",
        "op",
        "echo limit_falling_outp = $&v(outp)",
        "echo limit_falling_outn = $&v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_deck(header, netlist, code, temp=None, vdd=None, vddpix=None):
    """Deck for the amplify-phase step: one sample pair of a full-scale swing, then amp, with 1 pF on each output.

    The switch pins are driven at the vddpix level from 0-to-1 waveforms; orst at 1.2 V. The outputs reach the dark
    level in the hold between orst and amp, so the step starts there. The time constant comes from
    the last crossings of 10 % and 1 % of the step's error, the slew rate from the output's travel between 25 % and
    50 % of the step, where the output still slews.
    """
    edge = 0.002

    def wave(start, stop):
        return f"pwl(0 0 {start}u 0 {start + edge:.4f}u 1 {stop}u 1 {stop + edge:.4f}u 0)"

    lines = deck_head("amplify-phase step", header, netlist, temp, vdd, vddpix) + [
        f"vcol_source col_source 0 pwl(0 {RESET_LEVEL} {SIGNAL_US}u {RESET_LEVEL} {SIGNAL_US + 0.02:.2f}u {RESET_LEVEL - STEP_SWING})",
        "rcol col_source col 20k",
        f"vsrlogic srlogic 0 {wave(*SR_US)}",
        f"vsslogic sslogic 0 {wave(*SS_US)}",
        f"vsalogic salogic 0 {wave(AMP_US, STOP_US + 1)}",
        f"vorstlogic orstlogic 0 pwl(0 1 {ORST_OFF_US}u 1 {ORST_OFF_US + edge:.4f}u 0)",
        "bsr sr 0 v = v(vddpix)*v(srlogic)",
        "bsrb srb 0 v = v(vddpix)*(1 - v(srlogic))",
        "bss ss 0 v = v(vddpix)*v(sslogic)",
        "bssb ssb 0 v = v(vddpix)*(1 - v(sslogic))",
        "bsa sa 0 v = v(vddpix)*v(salogic)",
        "bsab sab 0 v = v(vddpix)*(1 - v(salogic))",
        "borst orst 0 v = 1.2*v(orstlogic)",
        *trim_bits(code),
        "xcds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds",
        *amplifier_blocks(),
        "xloadp outp 0 cap_cmim w=25.8u l=25.8u",
        "xloadn outn 0 cap_cmim w=25.8u l=25.8u",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
        f"tran 1n {STOP_US}u 0 1n",
        "let out = v(outp) - v(outn)",
        f"meas tran step_start find out at={AMP_US - 0.01:.2f}u",
        f"meas tran step_final find out at={STOP_US - 0.01:.2f}u",
        "let travel = (out - step_start)/(step_final - step_start)",
        "let error = abs(out - step_final)/abs(step_final - step_start)",
        # Look for the crossings from amp on, because the reset's common mode lies near half the travel.
        f"meas tran step_t25 when travel=0.25 rise=1 from={AMP_US:.2f}u",
        f"meas tran step_t50 when travel=0.5 rise=1 from={AMP_US:.2f}u",
        "meas tran step_t10 when error=0.1 fall=last",
        "meas tran step_t1 when error=0.01 fall=last",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitances(text):
    """Capacitances in fF from the CDS block's AC log: samples, feedback, storage, summing-node, OTA-input-node and
    bottom-plate parasitics.

    A source's current i(v) flows from its node through the source, so a held pin's current is +omega C times the
    drive and the driven pin's own current is -omega times all that it sees.
    """
    names = [f"current_{driven}_{held}" for driven in DRIVEN_PINS for held in CAP_PINS]
    values = figures(text, names + ["ac_frequency"])
    omega = 2 * math.pi * values["ac_frequency"]
    if omega <= 0:
        raise ModelError(f"the AC run reports a frequency of {values['ac_frequency']} Hz")

    def cap_ff(name):
        return values[name] / omega * 1e15

    caps = {
        "reset_cap_ff": cap_ff("current_sumn_col"),
        "signal_cap_ff": cap_ff("current_sump_col"),
        "feedback_cap_plus_ff": cap_ff("current_sumn_outp"),
        "feedback_cap_minus_ff": cap_ff("current_sump_outn"),
        "storage_cap_inn_ff": cap_ff("current_sumn_inn"),
        "storage_cap_inp_ff": cap_ff("current_sump_inp"),
    }
    for name, value in caps.items():
        if value <= 0:
            raise ModelError(f"{name} comes out as {value:.6g} fF; a held pin's current must lead the drive")
    caps["parasitic_cap_sumn_ff"] = (-cap_ff("current_sumn_sumn") - caps["reset_cap_ff"] - caps["feedback_cap_plus_ff"]
                                     - caps["storage_cap_inn_ff"])
    caps["parasitic_cap_sump_ff"] = (-cap_ff("current_sump_sump") - caps["signal_cap_ff"] - caps["feedback_cap_minus_ff"]
                                     - caps["storage_cap_inp_ff"])
    caps["parasitic_cap_inn_ff"] = -cap_ff("current_inn_inn") - caps["storage_cap_inn_ff"]
    caps["parasitic_cap_inp_ff"] = -cap_ff("current_inp_inp") - caps["storage_cap_inp_ff"]
    caps["bottom_cap_ff"] = -cap_ff("current_col_col") - caps["reset_cap_ff"] - caps["signal_cap_ff"]
    for name in ("parasitic_cap_sumn_ff", "parasitic_cap_sump_ff", "parasitic_cap_inn_ff", "parasitic_cap_inp_ff",
                 "bottom_cap_ff"):
        if caps[name] < 0:
            raise ModelError(f"{name} comes out as {caps[name]:.3f} fF: the driven pin sees less than the capacitors on it")
    return caps


def input_caps(text):
    """The OTA's differential input capacitance of each side in fF, from 0.5 V of AC on each input in opposite phase."""
    values = figures(text, ["current_inp", "current_inn", "ac_frequency"])
    omega = 2 * math.pi * values["ac_frequency"]
    caps = {"ota_input_cap_inp_ff": -values["current_inp"] / (0.5 * omega) * 1e15,
            "ota_input_cap_inn_ff": values["current_inn"] / (0.5 * omega) * 1e15}
    for name, value in caps.items():
        if value <= 0:
            raise ModelError(f"{name} comes out as {value:.6g} fF, so the input does not load like a capacitor")
    return caps


def sample_errors(text):
    """Each sampling switch's error in mV at each column level, [(column, reset, signal)], from the switch log."""
    names = [f"sample_{name}_error{index}_mv" for index in range(len(COLUMN_LEVELS)) for name in ("reset", "signal")]
    names += [f"{name}_column{index}" for index in range(len(COLUMN_LEVELS)) for name in ("reset", "signal")]
    values = figures(text, names)
    rows = []
    for index in range(len(COLUMN_LEVELS)):
        column = (values[f"reset_column{index}"] + values[f"signal_column{index}"]) / 2
        if rows and column <= rows[-1][0]:
            raise ModelError(f"the column does not rise from level {index - 1} to level {index}")
        error_reset, error_signal = values[f"sample_reset_error{index}_mv"], values[f"sample_signal_error{index}_mv"]
        if max(abs(error_reset), abs(error_signal)) > 50:
            raise ModelError(f"a sampling switch misses the column by {max(abs(error_reset), abs(error_signal)):.1f} mV "
                             f"at {column:.3f} V, so it did not track")
        rows.append((column, error_reset, error_signal))
    return rows


def open_loop_sweep(text, codes):
    """Input difference in volts at each output point, {code: [...]}, and the output common mode, from the sweep log."""
    points = output_points()
    names = [f"sweep_code{code}_point{point}_{name}" for code in codes for point in range(len(points)) for name in SWEEP_NAMES]
    values = figures(text, names)
    errors, common_modes = {}, []
    for code in codes:
        row = []
        for point, target in enumerate(points):
            prefix = f"sweep_code{code}_point{point}"
            out, vin, vcm = values[f"{prefix}_vout"], values[f"{prefix}_vin"], values[f"{prefix}_vcm"]
            if abs(out - target) > OUTPUT_TOLERANCE:
                raise ModelError(f"the servo left outp - outn at {out} V for a target of {target} V at code {code}")
            if abs(vcm - RESET_CM) * 1e3 > RESET_CM_TOLERANCE_MV:
                raise ModelError(f"the OTA inputs sit {abs(vcm - RESET_CM) * 1e3:.1f} mV from the reset common mode "
                                 f"at code {code}, "
                                 f"output {target} V, so the amplifier is not in its amplify state")
            if point and vin <= row[-1]:
                raise ModelError(f"the input difference does not rise with the output at code {code}, output {target} V")
            row.append(vin)
        errors[code] = row
        common_modes.append(values[f"sweep_code{code}_point{points.index(0.0)}_vocm"])
    return errors, sum(common_modes) / len(common_modes)


def chord_gain_db(errors, low=-0.5, high=0.5):
    """Open-loop gain in dB over the output span from low to high, from one code's input differences."""
    points = output_points()
    step_in = errors[points.index(high)] - errors[points.index(low)]
    return 20 * math.log10((high - low) / step_in)


def output_limits(text):
    """Lowest and highest output level in volts with the inputs driven apart both ways."""
    values = figures(text, ["limit_rising_outp", "limit_rising_outn", "limit_falling_outp", "limit_falling_outn"])
    low = min(values["limit_rising_outn"], values["limit_falling_outp"])
    high = max(values["limit_rising_outp"], values["limit_falling_outn"])
    if high - low < 0.5:
        raise ModelError(f"the outputs span only {low:.3f} V to {high:.3f} V when driven apart")
    return low, high


def step_figures(text):
    """Time constant in ns and slew rate in V/us from the step log."""
    values = figures(text, ["step_start", "step_final", "step_t25", "step_t50", "step_t10", "step_t1"])
    step = abs(values["step_final"] - values["step_start"])
    tau = (values["step_t1"] - values["step_t10"]) / math.log(10) * 1e9
    slew = 0.25 * step / (values["step_t50"] - values["step_t25"]) * 1e-6
    if step < 0.5:
        raise ModelError(f"the output stepped only {step:.3f} V, so the amplify phase did not run")
    if tau <= 0 or slew <= 0:
        raise ModelError(f"the step gives a time constant of {tau:.3g} ns and a slew rate of {slew:.3g} V/us")
    return tau, slew


def block_parameters(header, netlist, folder, label, temp=None, vdd=None, vddpix=None):
    """Run every block simulation at one condition and return the model's parameters, {name: value}."""
    condition = {"temp": temp, "vdd": vdd, "vddpix": vddpix}
    caps = capacitances(simulate(capacitance_deck(header, netlist, **condition), folder, f"{label}_capacitance"))
    switches = sample_errors(simulate(sample_error_deck(header, netlist, **condition), folder, f"{label}_sample_error"))
    inputs = input_caps(simulate(input_cap_deck(header, netlist, 3, **condition), folder, f"{label}_input_cap"))
    errors, common_mode = open_loop_sweep(
        simulate(open_loop_sweep_deck(header, netlist, CODES, **condition), folder, f"{label}_open_loop"), CODES)
    low, high = output_limits(simulate(limits_deck(header, netlist, **condition), folder, f"{label}_limits"))
    tau, slew = step_figures(simulate(step_deck(header, netlist, STEP_CODE, **condition), folder, f"{label}_step"))

    points = output_points()
    middle = points.index(0.0)
    offset = sum(errors[code][middle] for code in CODES) / len(CODES)
    parameters = dict(caps)
    parameters.update(inputs)
    # Each OTA input node hangs on its summing node through the storage capacitor, which the summing node sees in
    # series with everything else on the input node.
    for side, summing in (("inn", "sumn"), ("inp", "sump")):
        gate = caps[f"parasitic_cap_{side}_ff"] + inputs[f"ota_input_cap_{side}_ff"]
        storage = caps[f"storage_cap_{side}_ff"]
        parameters[f"gate_cap_{side}_ff"] = gate
        parameters[f"summing_cap_{side}_ff"] = caps[f"parasitic_cap_{summing}_ff"] + storage * gate / (storage + gate)
    parameters.update({
        "vicm_v": VICM,
        "vrefp_v": VREFP,
        "vrefn_v": VREFN,
        "output_common_mode_v": common_mode,
        "output_low_v": low,
        "output_high_v": high,
        "input_offset_mv": offset * 1e3,
        "settling_tau_ns": tau,
        "slew_rate_v_per_us": slew,
    })
    for code in CODES:
        parameters[f"open_loop_gain_code{code}_db"] = chord_gain_db(errors[code])
    for index, (column, error_reset, error_signal) in enumerate(switches):
        parameters[f"column_point{index}_v"] = column
        parameters[f"reset_error_point{index}_mv"] = error_reset
        parameters[f"signal_error_point{index}_mv"] = error_signal
    for point, level in enumerate(points):
        parameters[f"output_point{point}_v"] = level
        for code in CODES:
            parameters[f"input_error_code{code}_point{point}_mv"] = (errors[code][point] - offset) * 1e3
    return parameters


def write_parameters(parameters, path, source):
    lines = [f"# model parameters from {source}"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    target = Path(folder) / "column_model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "column_model_tb", "-o", str(target), *map(str, MODEL_SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError("iverilog failed on the model: " + (done.stderr.strip().splitlines() or ["no message"])[0])
    return target


def run_model(program, parameter_file, codes=None, swings_mv=None, log=None):
    """Run the model bench and return its printed text; codes is one code or None for all eight."""
    command = ["vvp", "-n", str(program), f"+parameters={parameter_file}"]
    if codes is not None:
        command.append(f"+code={codes}")
    if swings_mv is not None:
        first, step, count = swings_mv
        command += [f"+swing_first_mv={first}", f"+swing_step_mv={step}", f"+swing_count={count}"]
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if log is not None:
        Path(log).write_text(text)
    fatal = [line for line in text.splitlines() if line.startswith(("FATAL", "ERROR", "Error"))]
    if done.returncode != 0 or fatal:
        raise ModelError("the model stopped: " + (fatal[0] if fatal else f"vvp exit code {done.returncode}"))
    return text


def model_outputs(text, codes, swing_count):
    """{code: [outp - outn at each swing]} and the swings in volts, from the model bench's printed lines."""
    names = [f"swing{index}" for index in range(swing_count)]
    names += [f"output_code{code}_swing{index}" for code in codes for index in range(swing_count)]
    values = figures(text, names)
    swings = [values[f"swing{index}"] for index in range(swing_count)]
    outputs = {code: [values[f"output_code{code}_swing{index}"] for index in range(swing_count)] for code in codes}
    return outputs, swings


def model_gains(text, codes):
    """Column gain of the model at each code from its two trim swings."""
    outputs, swings = model_outputs(text, codes, len(SWINGS))
    if [round(swing, 6) for swing in swings] != list(SWINGS):
        raise ModelError(f"the model ran swings {swings}, not the trim bench's {list(SWINGS)}")
    return {code: column_gain(out[0], out[1], swings[0], swings[1]) for code, out in outputs.items()}


def agreement_pct(model_gain, transistor_gain):
    if transistor_gain <= 0:
        raise ModelError(f"the transistor column gives a gain of {transistor_gain}")
    return abs(model_gain / transistor_gain - 1.0) * 100.0


def at_trim_point(temp, vdd, vddpix):
    return (temp, vdd, vddpix) == (TRIM_TEMP, TRIM_VDD, TRIM_VDDPIX)


def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        corner = os.environ["SIGNOFF_CORNER"]
        temp, vdd, vddpix = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("TEMP", "VDD", "VDDPIX"))
    except KeyError as error:
        print(f"Error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"Error: a corner setting is not a number: {error}", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        # Extract the parameters at the corner and at the trim point
        print(f"model: block runs at {corner}", flush=True)
        corner_parameters = block_parameters(header, netlist, folder, "corner")
        corner_file = folder / "model_corner.txt"
        trim_file = folder / "model_trim_point.txt"
        write_parameters(corner_parameters, corner_file, f"the block runs at {corner}")
        if at_trim_point(temp, vdd, vddpix):
            trim_parameters = corner_parameters
        else:
            print(f"model: block runs at the trim point, {TRIM_TEMP:g} C, {TRIM_VDD:g} V", flush=True)
            trim_parameters = block_parameters(header, netlist, folder, "trim_point", TRIM_TEMP, TRIM_VDD, TRIM_VDDPIX)
        write_parameters(trim_parameters, trim_file, f"the block runs at {corner}'s trim point, "
                         f"{TRIM_TEMP:g} C, {TRIM_VDD:g} V, vddpix {TRIM_VDDPIX:g} V")

        # Search the code on the model, then run that code at the corner
        program = compile_model(folder)
        search = model_gains(run_model(program, trim_file, log=folder / "model_search.log"), CODES)
        code = nearest_code(search)
        model_gain = model_gains(run_model(program, corner_file, code, log=folder / "model_corner.log"), [code])[code]

        # Run the transistor column at the corner at that code
        print(f"model: transistor column at code {code}", flush=True)
        transistor_gain = gains_of(simulate(transient_deck(header, netlist, [code]), folder, "transistor"), [code])[code]
    except (ModelError, TrimError, ResultError, SearchError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name in PRINTED:
        print(f"{name} = {corner_parameters[name]:.6g}")
    for name in PRINTED:
        print(f"trim_point_{name} = {trim_parameters[name]:.6g}")
    for code_searched, gain in search.items():
        print(f"model_gain_code{code_searched} = {gain:.6f}")
    print(f"model_code = {code}")
    print(f"model_gain = {model_gain:.6f}")
    print(f"transistor_gain = {transistor_gain:.6f}")
    print(f"trim_gain_error_pct = {gain_error_pct(model_gain):.4f}")
    print(f"agreement_pct = {agreement_pct(model_gain, transistor_gain):.4f}")
    return 0


PRINTED = [
    "reset_cap_ff", "signal_cap_ff", "feedback_cap_plus_ff", "feedback_cap_minus_ff", "storage_cap_inn_ff",
    "storage_cap_inp_ff", "parasitic_cap_sumn_ff", "parasitic_cap_sump_ff", "parasitic_cap_inn_ff",
    "parasitic_cap_inp_ff", "gate_cap_inn_ff", "gate_cap_inp_ff", "ota_input_cap_inn_ff", "ota_input_cap_inp_ff",
    "summing_cap_inn_ff", "summing_cap_inp_ff",
    "bottom_cap_ff", "output_common_mode_v", "output_low_v", "output_high_v", "input_offset_mv", "settling_tau_ns",
    "slew_rate_v_per_us", *(f"open_loop_gain_code{code}_db" for code in CODES),
]


if __name__ == "__main__":
    sys.exit(main())
