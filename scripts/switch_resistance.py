#!/usr/bin/env python3
"""On-resistance of closed switches over a range of node voltages, from a DC sweep in ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -40, 1.7),
    "ff_hot": ("ff", 85, 1.9),
}

MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")

DELTA = 2e-3  # volts across the switch, small enough to read the slope at the node voltage

DEVICE = re.compile(r"^(?P<model>[a-z0-9_]+):(?P<w>[0-9.]+)/(?P<l>[0-9.]+)(?:x(?P<m>[0-9]+))?$")
RESISTOR = re.compile(r"^res:(?P<ohms>[0-9.]+(?:e[-+]?[0-9]+)?)$")


class SwitchError(ValueError):
    pass


def parse_switch(text):
    """NAME=PART+PART..., each part MODEL:W/L with an optional xM, or res:OHMS for a plain resistor."""
    name, equals, body = text.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise SwitchError(f"switch {text!r}: expected NAME=PART+PART")
    parts = []
    for part in body.split("+"):
        resistor = RESISTOR.match(part)
        device = DEVICE.match(part)
        if resistor:
            ohms = float(resistor["ohms"])
            if ohms <= 0:
                raise SwitchError(f"switch {name}: resistor {part!r} must be positive")
            parts.append(("res", ohms))
        elif device:
            if device["model"] not in MODELS:
                raise SwitchError(f"switch {name}: unknown model {device['model']!r}")
            width, length = float(device["w"]), float(device["l"])
            count = int(device["m"] or 1)
            if width <= 0 or length <= 0 or count < 1:
                raise SwitchError(f"switch {name}: {part!r} needs positive W, L and count")
            parts.append((device["model"], width, length, count))
        else:
            raise SwitchError(f"switch {name}: unparsed part {part!r}")
    return name, parts


def deck(switches, corner, low, high, step, data_file):
    """Each switch sits between a = v + DELTA/2 and b = v - DELTA/2, with its gates fully driven."""
    process, temp, vdd = CORNERS[corner]
    uses_kit = any(part[0] != "res" for _, parts in switches for part in parts)
    lines = [f"Switch on-resistance at {corner}"]
    if uses_kit:
        lines.append(f".lib {KIT_LIB} {process}")
    lines += [f".temp {temp}",
              f"Vdd vdd 0 {vdd}",
              "Vlevel level 0 0"]
    currents = []
    for index, (_, parts) in enumerate(switches):
        a, b = f"a{index}", f"b{index}"
        lines += [f"Va{index} {a} level {DELTA / 2}",
                  f"Vb{index} level {b} {DELTA / 2}"]
        for number, part in enumerate(parts):
            if part[0] == "res":
                lines.append(f"R{index}_{number} {a} {b} {part[1]}")
                continue
            model, width, length, count = part
            gate, body = ("vdd", "0") if model.startswith("nfet") else ("0", "vdd")
            area = width * 0.29
            perimeter = 2 * (width + 0.29)
            lines.append(f"XM{index}_{number} {a} {gate} {b} {body} sky130_fd_pr__{model} "
                         f"w={width} l={length} m={count} mult={count} "
                         f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        # Va and Vb both carry the switch current into their minus terminal, while the junction
        # currents at a and b enter them with opposite signs and drop out of the mean.
        currents.append(f"i(Va{index}) i(Vb{index})")
    lines += [".control",
              "set num_threads=1",
              f"dc Vlevel {low} {high} {step}",
              "set wr_singlescale",
              f"wrdata {data_file} " + " ".join(currents),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def resistances(text, count):
    """Rows of (level, [ohms for each switch]) from the wrdata file of a deck with count switches."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + 2 * count:
            raise SwitchError(f"data line {number}: {len(fields)} columns, expected {1 + 2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SwitchError(f"data line {number}: not a number in {line!r}") from None
        level, ohms = values[0], []
        for index in range(count):
            current = -(values[1 + 2 * index] + values[2 + 2 * index]) / 2
            if not math.isfinite(current) or current <= 0:
                raise SwitchError(f"data line {number}: switch {index} carries {current:g} A")
            ohms.append(DELTA / current)
        rows.append((level, ohms))
    if not rows:
        raise SwitchError("the data file holds no rows")
    return rows


def measure(switches, corner, low, high, step):
    if corner not in CORNERS:
        raise SwitchError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    if not switches:
        raise SwitchError("no switch given")
    if not low < high or step <= 0:
        raise SwitchError(f"bad range {low} to {high} in steps of {step}")
    with tempfile.TemporaryDirectory() as folder:
        data_file = Path(folder) / "switches.dat"
        spice = Path(folder) / "switches.sp"
        spice.write_text(deck(switches, corner, low, high, step, data_file))
        result = subprocess.run(["ngspice", "-b", spice.name], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or not data_file.exists():
            raise SwitchError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return resistances(data_file.read_text(), len(switches))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--from", dest="low", type=float, required=True, help="lowest node voltage")
    parser.add_argument("--to", dest="high", type=float, required=True, help="highest node voltage")
    parser.add_argument("--step", type=float, default=0.05)
    parser.add_argument("switch", nargs="+", help="NAME=MODEL:W/L[xM][+MODEL:W/L[xM]]")
    args = parser.parse_args()
    try:
        switches = [parse_switch(text) for text in args.switch]
        rows = measure(switches, args.corner, args.low, args.high, args.step)
    except SwitchError as error:
        sys.exit(f"switch_resistance: {error}")

    process, temp, vdd = CORNERS[args.corner]
    print(f"On-resistance in kOhm at {args.corner} ({process}, {temp} C, {vdd} V), gates fully driven")
    for name, parts in switches:
        print(f"  {name}: " + " + ".join(describe(part) for part in parts))
    names = [name for name, _ in switches]
    width = max(10, *(len(name) + 2 for name in names))
    print("level_v".rjust(8) + "".join(name.rjust(width) for name in names))
    for level, ohms in rows:
        print(f"{level:8.3f}" + "".join(f"{value / 1e3:{width}.3f}" for value in ohms))


def describe(part):
    if part[0] == "res":
        return f"resistor {part[1]:g} Ohm"
    model, width, length, count = part
    return f"{model} {width:g}/{length:g}" + (f" x {count}" if count > 1 else "")


if __name__ == "__main__":
    main()
