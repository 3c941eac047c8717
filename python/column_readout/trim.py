"""Production trim of the column gain"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .results import ResultError, figures
from .search import CODES, SearchError, column_gain, gain_error_pct, nearest_code

ROOT = Path(__file__).resolve().parents[2]
TRIM_TEMP = 27.0
TRIM_VDD = 1.20
TRIM_VDDPIX = 3.3
HOT_TEMP = 85.0
HOT_VDD = 1.14
RESET_LEVEL = 1.45
SWINGS = (0.025, 0.225)
CYCLE_US = 5.0
VICM = 0.70
RESET_CM = 0.60
RESET_CM_TOLERANCE_MV = 5.0


SUPPLIES = [
    "vdda vdda_source 0 {vdd}",
    "rdda vdda_source vdda 1",
    "vpix vddpix_source 0 {vddpix}",
    "rpix vddpix_source vddpix 10",
    f".include {ROOT}/benches/bias_line.sp",
    "iline ibias_reference 0 dc 5u",
    "xline ibias ibias_reference vdda bias_line",
    f"vicm vicm 0 {VICM}",
    "vrefp vrefp 0 0.85",
    "vrefn vrefn 0 0.35",
]


class TrimError(RuntimeError):
    pass


def cycle_sources(swings):
    """PWL text of the column source and the four phases for one sampling cycle a swing."""
    column, sr, ss, orst, amp = [(0, RESET_LEVEL)], [(0, 0)], [(0, 0)], [(0, 1.2)], [(0, 0)]
    edge = 2e-3

    def pulse(wave, start, stop, high=1.2, low=0.0):
        wave += [(start, low), (start + edge, high), (stop, high), (stop + edge, low)]

    for k, swing in enumerate(swings):
        t0 = k * CYCLE_US
        column += [(t0 + 1.1, RESET_LEVEL), (t0 + 1.15, RESET_LEVEL - swing), (t0 + 4.9, RESET_LEVEL - swing), (t0 + 4.95, RESET_LEVEL)]
        pulse(sr, t0 + 0.2, t0 + 1.0)
        pulse(ss, t0 + 1.3, t0 + 2.1)
        pulse(orst, t0 + 2.14, t0 + 4.80, high=0.0, low=1.2)
        pulse(amp, t0 + 2.18, t0 + 4.84)

    def text(wave):
        return " ".join(f"{time:.4f}u {value:.4f}" for time, value in wave)

    return {"col": text(column), "sr": text(sr), "ss": text(ss), "orst": text(orst), "amp": text(amp)}


def transient_deck(header, netlist, codes, temp=None, vdd=None, vddpix=None):
    """Deck that runs one two-swing transient for each code and prints each swing's output."""
    waves = cycle_sources(SWINGS)
    stop = CYCLE_US * len(SWINGS)
    lines = [
        "* column gain at two pixel swings",
        f".include {header}",
        *([f".temp {temp}"] if temp is not None else []),
        *([f".param vdd={vdd}"] if vdd is not None else []),
        *([f".param vddpix={vddpix}"] if vddpix is not None else []),
        ".param code=0",
        f".include {netlist}",
        f".include {ROOT}/spice/column.sp",
        *SUPPLIES,
        f"vcol col_source 0 pwl({waves['col']})",
        "rcol col_source col 20k",
        "ccolumn col 0 1p",
        *(f"v{name} {name}_source 0 pwl({waves[name]})\nr{name} {name}_source {name} 1k" for name in ("sr", "ss", "orst", "amp")),
        *(f"vtrim{bit} trim{bit} 0 {{1.2*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}" for bit in range(3)),
        "xdut col outp outn sr ss amp orst trim0 trim1 trim2 vicm vrefp vrefn ibias vdda vddpix 0 column",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(col)",
    ]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", f"tran 5n {stop}u"]
        for k in range(len(SWINGS)):
            t0 = k * CYCLE_US
            lines += [
                f"meas tran c{code}_reset_{k} find v(col) at={t0 + 0.99}u",
                f"meas tran c{code}_signal_{k} find v(col) at={t0 + 2.09}u",
                f"meas tran c{code}_outp_{k} find v(outp) at={t0 + 4.7}u",
                f"meas tran c{code}_outn_{k} find v(outn) at={t0 + 4.7}u",
            ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_bits(code):
    return [f"vtrim{bit} trim{bit} 0 {1.2 * ((code >> bit) & 1)}" for bit in range(3)]


def deck_head(title, header, netlist, temp, vdd, vddpix):
    return [
        f"* {title}",
        f".include {header}",
        *([f".temp {temp}"] if temp is not None else []),
        *([f".param vdd={vdd}"] if vdd is not None else []),
        *([f".param vddpix={vddpix}"] if vddpix is not None else []),
        f".include {netlist}",
        *SUPPLIES,
    ]


def amplifier_blocks():
    """The OTA with its CMFB, bias and column sink."""
    return [
        "xota inp inn outp outn trim0 trim1 trim2 ibias vbnc vbpc vcmfb vdda 0 ota",
        "xcmfb outp outn vrefp vrefn vcmfb ibias vdda 0 cmfb",
        "xbias ibias vbnc vbpc iref_sink vdda 0 bias",
        "xsink col iref_sink 0 vdda vdda 0 colsink",
    ]


def amplify_network():
    """The CDS block in its amplify state with the amplifier blocks, switch pins held."""
    return [
        f"vcol col 0 {RESET_LEVEL}",
        "vsa sa 0 {vddpix}",
        "vsab sab 0 0",
        "vsr sr 0 0",
        "vsrb srb 0 {vddpix}",
        "vss ss 0 0",
        "vssb ssb 0 {vddpix}",
        "vorst orst 0 0",
        "xcds col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix 0 cds",
        # The summing nodes touch only capacitors and off switches here; vicm through 1 GOhm is their DC point.
        # With 1 TOhm beside the off reset gates the operating point did not converge.
        "rsump xcds.sump vicm 1e9",
        "rsumn xcds.sumn vicm 1e9",
        *amplifier_blocks(),
    ]


def summing_servo(target):
    """Bench-only servo that sets outp - outn to v(target) and the OTA's input common mode to the reset's.

    The reset leaves the OTA inputs at the output common mode that the CMFB sets, RESET_CM. The servo drives each
    input through 1 TOhm, far above every impedance that matters.
    """
    return [
        f"vtarget target 0 {target:g}",
        f"bservop servop 0 v = {RESET_CM:g} + 5e4*(v(target) - v(outp) + v(outn)) + 1e5*({2 * RESET_CM:g} - v(inp) - v(inn))/2",
        f"bservon servon 0 v = {RESET_CM:g} - 5e4*(v(target) - v(outp) + v(outn)) + 1e5*({2 * RESET_CM:g} - v(inp) - v(inn))/2",
        "rservop servop inp 1e12",
        "rservon servon inn 1e12",
    ]


def open_loop_deck(header, netlist, code, steps=20, low=-0.5, high=0.5, temp=None, vdd=None):
    """Deck for the open-loop DC gain in the amplify configuration, outputs at both amplify extremes.

    The gain is the output step over the input step. Sweep the target from the low extreme to the high one, because
    each point of a DC sweep starts from the one before: a lone operating point at the high extreme, reached in one
    step, failed on the schematic at fs, 1.26 V and -20 C.
    """
    lines = deck_head("open-loop DC gain with the summing-node servo", header, netlist, temp, vdd, None) + [
        *amplify_network(),
        *trim_bits(code),
        *summing_servo(low),
        ".control",
        "set num_threads=1",
        f"dc vtarget {low:g} {high:g} {(high - low) / steps:g}",
        "let last = length(v(inp)) - 1",
    ]
    for side, index in (("low", "0"), ("high", "last")):
        lines += [
            f"let {side}_in = v(inp)[{index}] - v(inn)[{index}]",
            f"let {side}_out = v(outp)[{index}] - v(outn)[{index}]",
            f"let {side}_cm = (v(inp)[{index}] + v(inn)[{index}])/2",
            *(f"echo open_{side}_{part} = $&{side}_{part}" for part in ("in", "out", "cm")),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise TrimError(f"ngspice failed in {name}: " + (bad[0] if bad else f"exit code {done.returncode}"))
    return text


def gains_of(text, codes):
    names = [f"c{code}_{part}_{k}" for code in codes for part in ("reset", "signal", "outp", "outn") for k in range(len(SWINGS))]
    values = figures(text, names)
    gains = {}
    for code in codes:
        swing = [values[f"c{code}_reset_{k}"] - values[f"c{code}_signal_{k}"] for k in range(len(SWINGS))]
        out = [values[f"c{code}_outp_{k}"] - values[f"c{code}_outn_{k}"] for k in range(len(SWINGS))]
        gains[code] = column_gain(out[0], out[1], swing[0], swing[1])
    return gains


def open_loop_gain_db(text):
    values = figures(text, ["open_low_out", "open_high_out", "open_low_in", "open_high_in", "open_low_cm", "open_high_cm"])
    for side in ("low", "high"):
        miss = abs(values[f"open_{side}_cm"] - RESET_CM) * 1e3
        if miss > RESET_CM_TOLERANCE_MV:
            raise TrimError(f"the OTA inputs sit {miss:.1f} mV from the reset common mode at the {side} extreme, "
                            "so the amplifier is not in its amplify state")
    step_in = values["open_high_in"] - values["open_low_in"]
    step_out = values["open_high_out"] - values["open_low_out"]
    if step_in == 0 or step_out / step_in <= 0:
        raise TrimError(f"the open-loop gain is not positive: {step_out} V out for {step_in} V in")
    return 20 * math.log10(step_out / step_in)


def measure_code(header, netlist, folder, code, names, temp=None, vdd=None):
    """Column gain and open-loop DC gain in dB at one code, at the corner or at the given temperature and vdda."""
    transient, open_loop = names
    gain = gains_of(simulate(transient_deck(header, netlist, [code], temp, vdd), folder, transient), [code])[code]
    dcgain = open_loop_gain_db(simulate(open_loop_deck(header, netlist, code, temp=temp, vdd=vdd), folder, open_loop))
    return gain, dcgain


def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as error:
        print(f"Error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        # Search at the trim point
        print(f"trim: searching codes at {TRIM_TEMP:g} C, {TRIM_VDD:g} V", flush=True)
        text = simulate(transient_deck(header, netlist, CODES, TRIM_TEMP, TRIM_VDD, TRIM_VDDPIX), folder, "search")
        gains = gains_of(text, CODES)
        for code, gain in gains.items():
            print(f"trim_gain_code{code} = {gain:.6f}")
        code = nearest_code(gains)

        # Measure the chosen code at the corner
        print(f"trim: code {code} at the corner", flush=True)
        corner_gain, dcgain = measure_code(header, netlist, folder, code, ("corner", "open_loop"))

        # Measure the chosen code again where the output headroom is least
        print(f"trim: code {code} at {HOT_TEMP:g} C, {HOT_VDD:g} V", flush=True)
        hot_gain, hot_dcgain = measure_code(header, netlist, folder, code,
                                            ("hot_low_supply", "hot_low_supply_open_loop"), HOT_TEMP, HOT_VDD)
    except (TrimError, ResultError, SearchError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"trim_point_gain = {gains[code]:.6f}")
    print(f"corner_gain = {corner_gain:.6f}")
    print(f"gain_error_pct = {gain_error_pct(corner_gain):.4f}")
    print(f"dcgain_db = {dcgain:.3f}")
    print(f"hot_low_supply_gain = {hot_gain:.6f}")
    print(f"hot_low_supply_gain_error_pct = {gain_error_pct(hot_gain):.4f}")
    print(f"hot_low_supply_dcgain_db = {hot_dcgain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
