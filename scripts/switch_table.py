#!/usr/bin/env python3
"""Sampling switch table: level shifter delay and on-resistance at tt."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
COLUMN_VOLTAGES = {0.25: "0v25", 1.0: "1v0", 2.0: "2v0"}
PROBE_VOLTS = 1e-3

# List switch kind, nmos width and pmos width in um (0 for an nmos alone)
SWITCHES = [
    ("nmos", 1.0, 0.0),
    ("nmos", 2.0, 0.0),
    ("nmos", 4.0, 0.0),
    ("nmos", 8.0, 0.0),
    ("tgate", 1.0, 2.0),
    ("tgate", 2.0, 4.0),
    ("tgate", 4.0, 8.0),
]

FIELDS = ["switch", "nmos_w_um", "pmos_w_um", "vddpix_v",
          "ls_out_rise_ns", "ls_out_fall_ns", "ls_outb_rise_ns", "ls_outb_fall_ns",
          "ron_0v25_ohm", "ron_1v0_ohm", "ron_2v0_ohm"]


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("switch_table: PDK_ROOT is not set")
    tech = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not (tech / "models" / "cornerMOShv.lib").is_file():
        sys.exit(f"switch_table: no {KIT} models under {tech}")
    return pdk_root, tech


def spiceinit_text(pdk_root, tech):
    lines = []
    for line in (tech / ".spiceinit").read_text().splitlines():
        if line.strip().startswith("osdi"):
            line = line.replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
            lines.append(line)
    if not lines:
        sys.exit("switch_table: no osdi lines in the kit's .spiceinit")
    return "\n".join(lines) + "\n"


def mos(name, kind, d, g, s, b, width):
    # Give single-finger junction areas, as every schematic device has
    length = 0.45 if kind == "nmos" else 0.4
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {d} {g} {s} {b} sg13_hv_{kind} w={width:g}u l={length:g}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")


def switch_lines(prefix, a, b, gate, gate_bar, vddpix, nmos_w, pmos_w):
    lines = [mos(f"X{prefix}n", "nmos", a, gate, b, "0", nmos_w)]
    if pmos_w > 0:
        lines.append(mos(f"X{prefix}p", "pmos", a, gate_bar, b, vddpix, pmos_w))
    return lines


def deck(tech, nmos_w, pmos_w, vdd, vddpix):
    models = tech / "models"
    lines = [
        "* sampling switch with its level shifter",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".include {ROOT / 'spice' / 'lvlshift.sp'}",
        ".temp 27",
        f"Vdda vdda 0 {vdd}",
        f"Vpix vpix 0 {vddpix}",
        f"Vin indrive 0 PULSE(0 {vdd} 100n 2n 2n 400n 1u)",
        "Rin indrive in 1k",
        "Xls in out outb vdda vpix 0 lvlshift",
        "Vmid mid 0 1.0",
    ]
    lines += switch_lines("load", "mid", "mid", "out", "outb", "vpix", nmos_w, pmos_w)

    # Hold the second terminal 1 mV below the first for the on-resistance
    lines += [
        "Vcol col 0 1.0",
        "Eprobe probe poff col 0 1",
        f"Voff poff 0 {-PROBE_VOLTS}",
    ]
    lines += switch_lines("ron", "col", "probe", "vpix", "0", "vpix", nmos_w, pmos_w)
    lines += [
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "tran 0.1n 700n 0 0.1n",
        f"meas tran tr_out trig v(in) val={vdd / 2} rise=1 targ v(out) val={vddpix / 2} rise=1",
        f"meas tran tf_out trig v(in) val={vdd / 2} fall=1 targ v(out) val={vddpix / 2} fall=1",
        f"meas tran tr_outb trig v(in) val={vdd / 2} fall=1 targ v(outb) val={vddpix / 2} rise=1",
        f"meas tran tf_outb trig v(in) val={vdd / 2} rise=1 targ v(outb) val={vddpix / 2} fall=1",
        "echo \"ls_out_rise_ns = $&tr_out\"",
        "echo \"ls_out_fall_ns = $&tf_out\"",
        "echo \"ls_outb_rise_ns = $&tr_outb\"",
        "echo \"ls_outb_fall_ns = $&tf_outb\"",
    ]
    for volts, tag in COLUMN_VOLTAGES.items():
        lines += [
            f"alter Vcol = {volts}",
            "op",
            f"let ron = {PROBE_VOLTS}/abs(i(Vcol))",
            f"echo \"ron_{tag}_ohm = $&ron\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(workdir, tech, nmos_w, pmos_w, vdd, vddpix):
    path = Path(workdir) / "switch.sp"
    path.write_text(deck(tech, nmos_w, pmos_w, vdd, vddpix))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed with code {result.returncode}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--vddpix", type=float, default=3.0)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables" / "switch_delay.csv"))
    args = parser.parse_args()

    pdk_root, tech = kit_paths()
    rows = []
    with tempfile.TemporaryDirectory(prefix="switch_table.") as workdir:
        (Path(workdir) / ".spiceinit").write_text(spiceinit_text(pdk_root, tech))
        for kind, nmos_w, pmos_w in SWITCHES:
            print(f"switch_table: {kind} nmos {nmos_w:g} um pmos {pmos_w:g} um", flush=True)
            try:
                values, log = run_case(workdir, tech, nmos_w, pmos_w, args.vdd, args.vddpix)
            except RuntimeError as error:
                sys.exit(f"switch_table: {error}")
            row = {"switch": kind, "nmos_w_um": nmos_w, "pmos_w_um": pmos_w, "vddpix_v": args.vddpix}
            for field in FIELDS[4:]:
                value = values.get(field)
                if value is None or not math.isfinite(value) or value <= 0:
                    sys.stderr.write(log[-3000:])
                    sys.exit(f"switch_table: {field} missing or invalid for {kind} {nmos_w:g} um")
                row[field] = value * 1e9 if field.endswith("_ns") else value
            rows.append(row)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"switch_table: wrote {len(rows)} rows to {out}")


if __name__ == "__main__":
    main()
