"""Windowed DC code of the modulator bench, from the bitstreams it saved."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jurma.bitstream import BitstreamError, read_table, sample, sample_levels
from jurma.combiner import (BIAS_CLOCKS, TRIM_UNTRIMMED, trim_gain, triangular_window,
                            window_start, windowed_dc)
from jurma.stage_fit import CollinearError, FitError, fit, printed, read_chop, read_clocks

PERIOD = 1 / 3e6
START = 1e-6            # clocks start when the supply ramp ends
PHI2_PHASE = 0.5        # PHI2 rises half a period into each clock
SETTLE_BAND = 0.02
COLUMNS = {"v1p": "v(xmod.v1p)", "v1n": "v(xmod.v1n)", "v2p": "v(xmod.v2p)", "v2n": "v(xmod.v2n)",
           "y1": "v(y1)", "y2": "v(y2)"}
CHOP_COLUMN = "v(xmod.ch)"

# MOD_SHORT
# 20 bias clocks and 4 more, then 60 fitted clocks
SHORT_FIRST = 24
SHORT_COUNT = 60


def clock_times(clocks):
    return START + (np.arange(clocks) + PHI2_PHASE) * PERIOD


def settle_clock(samples, final):
    """First clock from which a once-a-clock sample stays within 2% of final."""
    outside = np.nonzero(np.abs(samples - final) > SETTLE_BAND * abs(final))[0]
    if len(outside) == 0:
        return 0
    if outside[-1] + 1 >= len(samples):
        raise BitstreamError("VCMI never settles within 2%")
    return int(outside[-1] + 1)


def first_active_clock(bits, longest_run=8):
    """First clock after which y1 never holds one value for more than longest_run clocks."""
    changes = np.nonzero(np.diff(bits))[0] + 1
    edges = np.concatenate(([0], changes, [len(bits)]))
    runs = np.diff(edges)
    stuck = np.nonzero(runs > longest_run)[0]
    if len(stuck) == 0:
        return 0
    if edges[stuck[-1] + 1] == len(bits):
        raise BitstreamError(f"y1 holds one value for the last {runs[stuck[-1]]} clocks")
    return int(edges[stuck[-1] + 1])


def stage_fit(table, first, count, level):
    """Both stage fits over count + 1 clocks from first, with the DC error the stage-1 fit predicts."""
    v1, v2, y1, y2 = read_clocks(table, first, count + 1, COLUMNS, START, PERIOD)
    chop = read_chop(table, CHOP_COLUMN, first, count + 1, START, PERIOD)
    result = fit(v1, v2, y1, y2, chop=chop)
    result["fit_error_pct"] = 100 * (result["mean_y1"] - level)
    return result


def stage_figures(table, level, first=None, count=None):
    """Figure lines of both stage fits over the windowed clocks, or one line saying why there are none."""
    first = window_start() if first is None else first
    count = len(triangular_window()) if count is None else count
    try:
        result = stage_fit(table, first, count, level)
    except CollinearError as refusal:
        return [f"stage fit refused, no stage figures: {refusal}"]
    return printed(result) + [f"fit_error_pct = {result['fit_error_pct']:.6g}"]


def measure(path, level):
    """DC-code figures by name, and the printed lines of the stage fits."""
    table = read_table(path)
    clocks = window_start() + len(triangular_window())
    times = clock_times(clocks)
    y1 = sample(table, "v(y1)", times, check_from=BIAS_CLOCKS)
    y2 = sample(table, "v(y2)", times, check_from=BIAS_CLOCKS)
    code = windowed_dc(y1, y2, trim_gain(TRIM_UNTRIMMED))
    vcmi = sample_levels(table, "v(xmod.vcmi)", times)
    vcmi_final = vcmi[window_start():].mean()
    figures = {
        "dc_code": code,
        "error_pct": 100 * (code - level),
        "bias_settle_us": 1e6 * PERIOD * settle_clock(vcmi, vcmi_final),
        "first_active_clock": first_active_clock(y1),
        "vcmi_v": float(vcmi_final),
    }
    return figures, stage_figures(table, level)


def measure_short(path, level):
    """The stage fits of the short whole-modulator bench, which has no DC window."""
    table = read_table(path)
    times = clock_times(SHORT_FIRST + SHORT_COUNT)
    sample(table, "v(y1)", times, check_from=BIAS_CLOCKS)
    sample(table, "v(y2)", times, check_from=BIAS_CLOCKS)
    return {}, stage_figures(table, level, SHORT_FIRST, SHORT_COUNT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--short", action="store_true", help="the mod_short bench: stage fits only")
    parser.add_argument("--data", help="bench data file (default: $SIGNOFF_DIR/mod_dc.dat, mod_short.dat)")
    parser.add_argument("--level", type=float, help="input level in full scale (default: $SIGNOFF_LEVEL)")
    args = parser.parse_args(argv)
    name = "mod_short.dat" if args.short else "mod_dc.dat"
    data = args.data or (Path(os.environ["SIGNOFF_DIR"]) / name if "SIGNOFF_DIR" in os.environ else None)
    level = args.level if args.level is not None else os.environ.get("SIGNOFF_LEVEL")
    if data is None:
        sys.exit("dc_code: no data file: give --data or set SIGNOFF_DIR")
    if level is None:
        sys.exit("dc_code: no input level: give --level or set SIGNOFF_LEVEL")
    try:
        level = float(level)
    except ValueError:
        sys.exit(f"dc_code: input level {level!r} is not a number")
    try:
        figures, stage_lines = (measure_short if args.short else measure)(data, level)
    except (BitstreamError, FitError) as error:
        sys.exit(f"dc_code: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in stage_lines:
        print(line)


if __name__ == "__main__":
    main()
