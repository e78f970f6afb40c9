"""Stage-1 fit of the stage1 bench: a1, leak, the chopper's alternating step and the DC error."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jurma.bitstream import BitstreamError, read_table, sample, sample_levels
from jurma.stage_fit import (FULL_SCALE, PERIOD, START, V1_PHASE, BITS_PHASE, FitError,
                             fit_stage1, read_chop)

LEVEL = 0.53            # FS, the bench's input; benches/stage1.sp sets the same
FIRST = 14              # first fitted clock, after 12 bias clocks and 2 more
COUNT = 32              # fitted clocks, the fit's least
FIGURES = ("a1", "leak1", "alternating1", "residual1", "fit_error_pct")


def read_stage1(path_or_table, first=FIRST, count=COUNT, prefix="xmod."):
    """v1 in FS for clocks first to first + count, y1 and the chopper state for the same clocks."""
    table = read_table(path_or_table) if isinstance(path_or_table, (str, Path)) else path_or_table
    clocks = np.arange(first, first + count + 1)
    v1_times = START + (clocks + V1_PHASE) * PERIOD
    v1 = (sample_levels(table, f"v({prefix}v1p)", v1_times)
          - sample_levels(table, f"v({prefix}v1n)", v1_times)) / FULL_SCALE
    y1 = sample(table, "v(y1)", START + (clocks + BITS_PHASE) * PERIOD).astype(float)
    chop = read_chop(table, f"v({prefix}ch)", first, count + 1)
    return v1, y1, chop


def measure(path, level=LEVEL):
    v1, y1, chop = read_stage1(path)
    result = fit_stage1(v1, y1, chop)
    result["fit_error_pct"] = 100 * (result["mean_y1"] - level)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="bench data file (default: $SIGNOFF_DIR/stage1.dat)")
    args = parser.parse_args(argv)
    data = args.data or (Path(os.environ["SIGNOFF_DIR"]) / "stage1.dat" if "SIGNOFF_DIR" in os.environ else None)
    if data is None:
        sys.exit("stage1: no data file: give --data or set SIGNOFF_DIR")
    try:
        result = measure(data)
    except (BitstreamError, FitError) as problem:
        sys.exit(f"stage1: {problem}")
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
