"""Bitstreams of the modulator, read from the transient data that the bench writes."""

from pathlib import Path

import numpy as np

LOGIC_MARGIN = 0.25     # a valid bit lies this share of VDDA away from mid-rail


class BitstreamError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BitstreamError(f"{path}: no such bitstream file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BitstreamError(f"{path}: empty bitstream file")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BitstreamError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BitstreamError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def grid_index(table, times):
    """Rows of the table at the given times, which must lie on its grid."""
    time = table["time"]
    if len(times) and times[-1] > time[-1]:
        raise BitstreamError(f"bitstream file ends at {time[-1]:.4g} s, before {times[-1]:.4g} s")
    step = np.median(np.diff(time))
    index = np.clip(np.searchsorted(time, times), 1, len(time) - 1)
    index = np.where(np.abs(time[index - 1] - times) < np.abs(time[index] - times), index - 1, index)
    if np.any(np.abs(time[index] - times) > step / 4):
        raise BitstreamError("bitstream file is not on the sampling grid")
    return index


def sample_levels(table, column, times):
    """Values of one column at the given times."""
    for name in ("time", column):
        if name not in table:
            raise BitstreamError(f"bitstream file has no column {name}")
    return table[column][grid_index(table, times)]


def sample(table, column, times, check_from=0):
    """Bits of one column at the given times, +1 above mid-rail and -1 below.

    Samples from index check_from on must be valid logic levels; earlier ones may be
    anything, because the bias is still settling there.
    """
    level = sample_levels(table, column, times)
    half = sample_levels(table, "v(vdda)", times) / 2
    bits = np.where(level > half, 1, -1)
    invalid = np.abs(level - half) < LOGIC_MARGIN * 2 * half
    invalid[:check_from] = False
    if invalid.any():
        first = int(np.argmax(invalid))
        raise BitstreamError(f"{column} is not a logic level at clock {first} ({level[first]:.3f} V)")
    return bits
