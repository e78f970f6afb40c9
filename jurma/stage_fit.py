"""Least-squares fits of both stage equations, from V1, V2, y1 and y2 sampled once a clock."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jurma.bitstream import BitstreamError, read_table, sample, sample_levels
from jurma.combiner import TRIM_BITS, trim_gain

FULL_SCALE = 0.8        # V differential
A1_NOMINAL = 0.5
MIN_CLOCKS = 32
COLLINEAR_RMS = 0.01    # FS left of a regressor once the others are fitted
LARGEST_STATE = 3.0     # FS, beyond any differential voltage inside the supply

# Trim range, extended linearly outside codes 0 to 31
GAIN_LOW = 0.90
GAIN_SPAN = 0.20
TOP_CODE = 2 ** TRIM_BITS - 1

# Sampling instants, in periods from the start of each clock
PERIOD = 1 / 3e6
START = 1e-6
BITS_PHASE = 8 / 16     # PHI2 rising
V1_PHASE = 7 / 16       # end of PHI1, holds v1[n]
V2_PHASE = 15 / 16      # end of PHI2, holds v2[n + 1]
CHOP_PHASE = 15 / 16    # end of PHI2, the chopper state that clock n integrates with

# STAGE2 BENCH
# The drive is an ideal stage 1 at 0.62 FS, where v1 and y1 are far from collinear. A stage 2 that
# adds y1 instead of subtracting it then receives more on average than its DAC returns, so it rails.
BENCH_CLOCKS = 64       # clocks simulated after the supply ramp
BENCH_FIRST = 24        # first fitted clock, after the bias and stage 2 have settled
BENCH_LEVEL = 0.62      # FS
BENCH_COLUMNS = {"v1p": "v(v1p)", "v1n": "v(v1n)", "v2p": "v(v2p)", "v2n": "v(v2n)",
                 "y1": "v(y1)", "y2": "v(y2)"}

FIGURES = ("a1", "leak1", "alternating1", "stage2_kv", "stage2_ky", "stage2_kd", "leak2", "coefficient",
           "code_inverse", "weight_ratio", "residual1", "residual2")


class FitError(ValueError):
    pass


class CollinearError(FitError):
    """The record cannot separate two regressors, so that fit is refused."""


def _check_record(v1, v2, y1, y2, chop=None):
    lengths = {len(v1), len(v2), len(y1), len(y2)} | ({len(chop)} if chop is not None else set())
    if len(lengths) != 1:
        raise FitError(f"V1, V2, y1 and y2 hold different numbers of clocks ({sorted(lengths)})")
    clocks = lengths.pop()
    if clocks < MIN_CLOCKS:
        raise FitError(f"the record holds {clocks} clocks, the fit needs at least {MIN_CLOCKS}")
    for name, values in (("v1", v1), ("v2", v2)):
        if not np.all(np.isfinite(values)):
            raise FitError(f"{name} holds values that are not numbers")
        if np.max(np.abs(values)) > LARGEST_STATE:
            raise FitError(f"{name} reaches {np.max(np.abs(values)):.3g} FS, which no stage can hold")
    for name, bits in (("y1", y1), ("y2", y2), ("chop", chop)):
        if bits is not None and not np.all(np.isin(bits, (-1.0, 1.0))):
            raise FitError(f"{name} holds values other than +1 and -1")


def _unexplained(column, others):
    """Rms of what is left of column once the others are fitted to it."""
    solution = np.linalg.lstsq(others, column, rcond=None)[0]
    return float(np.sqrt(np.mean((column - others @ solution) ** 2)))


def _check_separable(columns, stage):
    """Refuse when one regressor is (nearly) a combination of the others and the constant."""
    names = list(columns)
    ones = np.ones(len(columns[names[0]]))
    for name in names:
        others = np.column_stack([columns[other] for other in names if other != name] + [ones])
        left = _unexplained(columns[name], others)
        if left < COLLINEAR_RMS:
            partners = " and ".join(other for other in names if other != name)
            raise CollinearError(
                f"{stage}: {name} is collinear with {partners} ({left:.2g} FS rms left), so its weight "
                "cannot be told from theirs. An input at a simple fraction of full scale idles in a "
                "limit cycle this short.")


def _solve(target, columns):
    design = np.column_stack(list(columns.values()) + [np.ones(len(target))])
    solution = np.linalg.lstsq(design, target, rcond=None)[0]
    residual = target - design @ solution
    weights = dict(zip(columns, solution[:-1]))
    weights["constant"] = solution[-1]
    return weights, float(np.sqrt(np.mean(residual ** 2)))


def code_for_gain(gain):
    """Trim code whose gain is nearest, extended linearly beyond 0 to 31 so that it never clamps."""
    linear = (gain - GAIN_LOW) * TOP_CODE / GAIN_SPAN
    if -0.5 <= linear <= TOP_CODE + 0.5:
        codes = np.arange(TOP_CODE + 1)
        gains = np.array([trim_gain(int(code)) for code in codes])
        return int(codes[np.argmin(np.abs(gains - gain))])
    return int(np.round(linear))


def _fit_stage1(v1, y1, chop, a1):
    """Weights of v1[n+1] = p1 v1[n] - a1 y1[n] + r chop[n] + b1; a1 given or fitted."""
    if np.all(y1 == y1[0]):
        raise CollinearError("stage 1: y1 never changes, so the stage is overloaded or stopped")
    columns = {"v1": v1[:-1], "y1": y1[:-1]}
    if chop is not None:
        columns["chop"] = chop[:-1]
    _check_separable(columns, "stage 1")
    columns["y1"] = -columns["y1"]
    target = v1[1:]
    if a1 is None:
        weights, residual1 = _solve(target, columns)
        a1 = weights["y1"]
    else:
        del columns["y1"]
        weights, residual1 = _solve(target + a1 * y1[:-1], columns)
    leak1 = float(1 - weights["v1"])
    offset1 = float(weights["constant"])
    return {
        "a1": float(a1),
        "leak1": leak1,
        "alternating1": float(weights["chop"]) if chop is not None else None,
        "offset1": offset1,
        # the mean of y1 that a stage in this equation settles to, less its leak's share
        "mean_y1": (offset1 - leak1 * float(np.mean(v1[:-1]))) / float(a1),
        "residual1": residual1,
    }


def fit_stage1(v1, y1, chop=None, a1=None):
    """Stage 1 alone, v1[n+1] = p1 v1[n] - a1 y1[n] + r chop[n] + b1.

    chop[n] is the chopper's state (+1 or -1) while clock n integrates, so r is the alternating
    step that OTA1's chopped offset leaves; without it the fit has no such term.
    """
    v1, y1 = (np.asarray(values, dtype=float) for values in (v1, y1))
    chop = None if chop is None else np.asarray(chop, dtype=float)
    _check_record(v1, v1, y1, y1, chop)
    return _fit_stage1(v1, y1, chop, a1)


def fit(v1, v2, y1, y2, a1=None, chop=None):
    """Weights of both stage equations, with v1[n], v2[n], y1[n], y2[n] the state and bits of clock n.

        v1[n+1] = p1 v1[n] - a1 y1[n] + r chop[n] + b1
        v2[n+1] = p2 v2[n] + kv v1[n] - ky y1[n] - kd y2[n] + b2

    A constant input is part of b1, and r is fitted only when the chopper's state is given. With a1
    given, only p1, r and b1 are fitted for stage 1.
    """
    v1, v2, y1, y2 = (np.asarray(values, dtype=float) for values in (v1, v2, y1, y2))
    chop = None if chop is None else np.asarray(chop, dtype=float)
    _check_record(v1, v2, y1, y2, chop)

    # STAGE 1
    result = _fit_stage1(v1, y1, chop, a1)
    a1 = result["a1"]

    # STAGE 2
    # A stage 2 held at a rail never toggles y2. Its kd is set to zero, so that the code falls far
    # out of range, and the rest is fitted as well as a nearly constant V2 allows.
    columns = {"v2": v2[:-1], "v1": v1[:-1], "y1": -y1[:-1], "y2": -y2[:-1]}
    stuck = bool(np.all(y2[:-1] == y2[0]))
    if stuck:
        del columns["y2"]
    else:
        _check_separable(columns, "stage 2")
    weights, residual2 = _solve(v2[1:], columns)
    kd = 0.0 if stuck else float(weights["y2"])
    kv = float(weights["v1"])
    ky = float(weights["y1"])
    if a1 * kv == 0:
        raise FitError("stage 2 has no weight on v1, so its coefficient is undefined")
    inverse = kd / (a1 * kv)

    result.update({
        "stage2_kv": kv,
        "stage2_ky": ky,
        "stage2_kd": kd,
        "leak2": float(1 - weights["v2"]),
        "offset2": float(weights["constant"]),
        "coefficient": a1 * kv / kd if kd else None,
        "inverse": inverse,
        "code_inverse": code_for_gain(inverse),
        "weight_ratio": ky / kd if kd else None,
        "residual2": residual2,
        "y2_stuck": stuck,
    })
    return result


def read_chop(table, column, first, count, start=START, period=PERIOD):
    """The chopper's state, +1 or -1, at the end of PHI2 of clocks first to first + count - 1."""
    times = start + (np.arange(first, first + count) + CHOP_PHASE) * period
    return sample(table, column, times).astype(float)


def read_clocks(path_or_table, first, count, columns, start=START, period=PERIOD):
    """V1 and V2 in FS and the bits y1, y2 of clocks first to first + count - 1.

    v2[n] is V2 at the end of PHI2 of clock n - 1, which the comparator decides on at PHI1 rising.
    """
    table = read_table(path_or_table) if isinstance(path_or_table, (str, Path)) else path_or_table
    clocks = np.arange(first, first + count)
    if first < 1:
        raise FitError("the first fitted clock needs the clock before it for v2")
    v1_times = start + (clocks + V1_PHASE) * period
    v2_times = start + (clocks - 1 + V2_PHASE) * period
    bit_times = start + (clocks + BITS_PHASE) * period
    v1 = (sample_levels(table, columns["v1p"], v1_times) - sample_levels(table, columns["v1n"], v1_times)) / FULL_SCALE
    v2 = (sample_levels(table, columns["v2p"], v2_times) - sample_levels(table, columns["v2n"], v2_times)) / FULL_SCALE
    y1 = sample(table, columns["y1"], bit_times).astype(float)
    y2 = sample(table, columns["y2"], bit_times).astype(float)
    return v1, v2, y1, y2


def printed(result):
    """Figure lines and notes in print order."""
    lines = []
    for name in FIGURES:
        value = result[name]
        if name == "alternating1" and value is None:
            continue
        if value is None:
            lines.append(f"stage fit: y2 never changes, so stage2_kd is 0 and {name} is unbounded")
        elif name == "code_inverse":
            lines.append(f"{name} = {value:d}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def measure_bench(path):
    v1, v2, y1, y2 = read_clocks(path, BENCH_FIRST, BENCH_CLOCKS - BENCH_FIRST, BENCH_COLUMNS)
    return fit(v1, v2, y1, y2, a1=A1_NOMINAL)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage-2 fit of the stage2 bench")
    parser.add_argument("--data", help="bench data file (default: $SIGNOFF_DIR/stage2.dat)")
    args = parser.parse_args(argv)
    data = args.data or (Path(os.environ["SIGNOFF_DIR"]) / "stage2.dat" if "SIGNOFF_DIR" in os.environ else None)
    if data is None:
        sys.exit("stage_fit: no data file: give --data or set SIGNOFF_DIR")
    try:
        result = measure_bench(data)
    except (BitstreamError, FitError) as problem:
        sys.exit(f"stage_fit: {problem}")
    print(f"stage fit: a1 is the nominal {A1_NOMINAL}, because stage 1 is the bench's ideal sequence")
    for line in printed(result):
        print(line)


if __name__ == "__main__":
    main()
