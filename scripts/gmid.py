#!/usr/bin/env python3
"""gm/ID tables of the four core devices, swept in ngspice."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}

CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -40, 1.7),
}

WIDTH = 5.0   # um, wide enough that edge effects are small
VDS = 0.5     # volts across the device, a typical analog operating point

COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat"]


def deck(process, temp, vdd, out_dir):
    """One sweep of every device and length: NMOS gates on g, PMOS gates on g mirrored below VDD."""
    lines = [f"gm/ID sweep at {process}, {temp} C",
             f".lib {KIT_LIB} {process}",
             f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             "Vg g 0 0",
             "Egp gp vdd g 0 -1",
             f"Vdn dn 0 {VDS}",
             f"Vdp dp vdd {-VDS}"]
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    saves, lets, writes = ["v(g)"], [], []
    for index, (device, polarity, length) in enumerate(sweeps()):
        name = f"sky130_fd_pr__{device}"
        gate, drain, rail = ("g", "dn", "0") if polarity == "n" else ("gp", "dp", "vdd")
        lines.append(f"XM{index} {drain} {gate} {rail} {rail} {name} w={WIDTH} l={length} "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
        probe = f"@m.xm{index}.m{name}"
        saves += [f"{probe}[{q}]" for q in ("id", "gm", "gds", "cgg", "vth", "vdsat")]
        lets += [f"let idw{index} = abs({probe}[id]) / {WIDTH}",
                 f"let gmid{index} = {probe}[gm] / abs({probe}[id])",
                 f"let gmgds{index} = {probe}[gm] / {probe}[gds]",
                 f"let ft{index} = {probe}[gm] / (2 * 3.14159265 * abs({probe}[cgg]))",
                 f"let vth{index} = abs({probe}[vth])",
                 f"let vdsat{index} = abs({probe}[vdsat])"]
        writes.append(f"wrdata {out_dir / table_name(device, length, 'dat')} idw{index} "
                      f"gmid{index} gmgds{index} ft{index} vth{index} vdsat{index}")
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc Vg 0 {vdd} 0.005", "set wr_singlescale", "set wr_vecnames"]
    lines += lets + writes + [".endc", ".end", ""]
    return "\n".join(lines)


def sweeps():
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            yield device, polarity, length


def table_name(device, length, suffix):
    return f"{device}_l{length:g}.{suffix}"


def run(corner_name, out_dir):
    process, temp, vdd = CORNERS[corner_name]
    spice = out_dir / "sweep.sp"
    spice.write_text(deck(process, temp, vdd, out_dir))
    result = subprocess.run(["ngspice", "-b", str(spice)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"gmid: ngspice failed on {spice}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    tables = []
    for device, _, length in sweeps():
        raw = out_dir / table_name(device, length, "dat")
        if not raw.exists():
            sys.exit(f"gmid: ngspice wrote no {raw}")
        table = out_dir / table_name(device, length, "csv")
        with table.open("w") as handle:
            handle.write(",".join(COLUMNS) + "\n")
            for line in raw.read_text().splitlines()[1:]:
                fields = line.split()
                if len(fields) != len(COLUMNS):
                    sys.exit(f"gmid: unparsed line in {raw}: {line!r}")
                row = [float(x) for x in fields]
                if row[1] > 0:
                    handle.write(",".join(f"{x:.6g}" for x in row) + "\n")
        raw.unlink()
        tables.append((device, length, table))
    return tables


def lookup(table, gm_id):
    """Row nearest a target gm/ID on the moderate to strong inversion side of the peak."""
    lines = Path(table).read_text().splitlines()
    if len(lines) < 3:
        sys.exit(f"gmid: table {table} is empty")
    header = lines[0].split(",")
    rows = [dict(zip(header, map(float, line.split(",")))) for line in lines[1:]]
    peak = max(range(len(rows)), key=lambda i: rows[i]["gm_id"])
    return min(rows[peak:], key=lambda r: abs(r["gm_id"] - gm_id))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    for corner_name in args.corner or sorted(CORNERS):
        out_dir = Path(args.out) / corner_name
        out_dir.mkdir(parents=True, exist_ok=True)
        for device, length, table in run(corner_name, out_dir):
            point = lookup(table, 15)
            print(f"{corner_name} {device} L={length:g}: gm/ID 15 at "
                  f"{point['id_per_um'] * 1e6:.3g} uA/um, gm/gds {point['gm_gds']:.0f}, "
                  f"fT {point['ft_hz'] / 1e9:.2f} GHz, Vgs {point['vgs']:.3f} V")


if __name__ == "__main__":
    main()
