"""Production trim of the combiner coefficient, from two captures of both bitstreams."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jurma.combiner import TRIM_BITS, TRIM_UNTRIMMED, cancel, trim_gain, window_start
from jurma.spectrum import noise_bins, spectrum

CAPTURE = 2 ** 15       # clocks in each capture
CODES = np.arange(2 ** TRIM_BITS)

# The shorted stage idles at fs/2 or fs/4 and leaves nothing of its quantization error in band, so
# the second capture drives the stage at 1/256 FS, which puts its idle tone near fs/512 (5.9 kHz).
STAGE_LEVEL = 1 / 256   # FS
MIN_SWING = 2           # largest over smallest in-band power across the codes

# OFFSET WINDOW
# Two boxcars of 16320 clocks in cascade, from the combiner's first windowed clock, fill a
# 2^15-clock capture. 16320 is a multiple of 4, so the idle tones at fs/2 and fs/4 fall on nulls.
OFFSET_BOXCAR = 16320

# OVERLOAD
# A first-order stage at a DC input x holds one bit for at most 2 / (1 - |x|) clocks, which is 4 at
# the edge of the DC input range (+-0.5 FS). A run of more than 16 needs an input beyond 0.875 FS,
# while the trim captures sit within 0.01 FS of zero. Stage 2 sees the first stage's quantization
# error, which averages out within a few clocks. In the ideal equations it holds one bit for at most
# 5 clocks over the DC input range and c from 0.9 to 1.1, so a run of 64 means that its integrator
# or comparator is stuck.
DC_RANGE = 0.5          # FS, largest mean of y1
Y1_LONGEST_RUN = 16
Y2_LONGEST_RUN = 64


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    offset: float           # FS, windowed DC code of the shorted capture
    level: float            # FS, DC source setting of the second capture
    code: int
    gain: float             # g at the fitted minimum
    powers: np.ndarray      # FS^2 in band at codes 0 to 31, both captures summed
    coefficients: tuple     # p2, p1, p0 of p2 g^2 + p1 g + p0

    @property
    def swing(self):
        return float(self.powers.max() / self.powers.min())


# CAPTURE CHECKS

def bits(values, name):
    """A bitstream as +1 and -1. Levels 0/1 (0 read as -1) and -1/+1 are accepted."""
    if values is None:
        raise TrimError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is garbled: it does not read as numbers") from None
    if values.ndim != 1:
        raise TrimError(f"{name} is garbled: shape {values.shape}, not one value a clock")
    for low in (0.0, -1.0):
        if np.all((values == low) | (values == 1.0)):
            return np.where(values == 1.0, 1.0, -1.0)
    levels = ", ".join(f"{value:g}" for value in np.unique(values)[:4])
    raise TrimError(f"{name} is garbled: it holds {levels}, not the bit levels 0/1 or -1/+1")


def longest_run(values):
    """Length of the longest run of one value, and the clock where it starts."""
    edges = np.concatenate(([0], np.nonzero(np.diff(values))[0] + 1, [len(values)]))
    runs = np.diff(edges)
    index = int(np.argmax(runs))
    return int(runs[index]), int(edges[index])


def checked_capture(capture, name):
    """(y1, y2) of one capture as +1 and -1, or a TrimError that names the fault."""
    if capture is None:
        raise TrimError(f"the {name} capture is missing")
    try:
        y1, y2 = capture
    except (TypeError, ValueError):
        raise TrimError(f"the {name} capture is garbled: it is not a pair (y1, y2)") from None
    y1 = bits(y1, f"y1 of the {name} capture")
    y2 = bits(y2, f"y2 of the {name} capture")
    if len(y1) != len(y2):
        raise TrimError(f"the {name} capture has unequal lengths: y1 holds {len(y1)} clocks, "
                        f"y2 {len(y2)}")
    if len(y1) < CAPTURE:
        raise TrimError(f"the {name} capture is short: {len(y1)} clocks, the trim needs {CAPTURE}")

    mean = float(y1.mean())
    if abs(mean) > DC_RANGE:
        raise TrimError(f"stage 1 is overloaded in the {name} capture: y1 averages {mean:+.4f} FS, "
                        f"outside the DC input range of +-{DC_RANGE} FS")
    run, start = longest_run(y1)
    if run > Y1_LONGEST_RUN:
        raise TrimError(f"stage 1 is overloaded in the {name} capture: y1 holds {y1[start]:+.0f} for "
                        f"{run} clocks from clock {start}, more than {Y1_LONGEST_RUN}")
    run, start = longest_run(y2)
    if run > Y2_LONGEST_RUN:
        raise TrimError(f"stage 2 is stuck in the {name} capture: y2 holds {y2[start]:+.0f} for "
                        f"{run} clocks from clock {start}, more than {Y2_LONGEST_RUN}")
    return y1, y2


# OFFSET

def offset_window():
    """Two OFFSET_BOXCAR-clock boxcars in cascade, which sum to OFFSET_BOXCAR squared."""
    ramp = np.arange(1.0, OFFSET_BOXCAR + 1)
    return np.concatenate((ramp, ramp[-2::-1]))


def offset_code(y1, y2):
    """Windowed DC code in FS of a capture at the untrimmed code, over the whole capture."""
    window = offset_window()
    first = window_start()
    # y[k] is clock k + 1, because the first clock has no history
    segment = cancel(y1, y2, trim_gain(TRIM_UNTRIMMED))[first - 1:first - 1 + len(window)]
    if len(segment) < len(window):
        raise TrimError(f"capture holds {len(y1)} clocks, the offset window needs {first + len(window)}")
    return float(np.sum(window * segment) / window.sum())


# FIT

def band_terms(y1, y2):
    """In-band spectra of the two terms of the cancelled output, y1[n-1] and y2[n] - y2[n-1].

    The window is applied to each bitstream ahead of the combiner's delay and difference, which are
    taken in the frequency domain. Both records then keep 2^15 clocks, so the idle tones at fs/2
    and fs/4 fall on exact bins and leave nothing in band.
    """
    held = spectrum(y1[:CAPTURE])
    steps = spectrum(y2[:CAPTURE])
    delay = np.exp(-2j * np.pi * np.arange(len(held)) / CAPTURE)
    band = noise_bins(CAPTURE)
    return (delay * held)[band], ((1 - delay) * steps)[band]


def fit(shorted, biased):
    """Trim code from the shorted capture and the capture at STAGE_LEVEL less the offset.

    The cancelled output y1[n-1] + g (y2[n] - y2[n-1]) is linear in g, so its in-band power summed
    over both captures is the parabola p2 g^2 + p1 g + p0. The code whose gain is nearest to the
    parabola's minimum is taken. A capture longer than 2^15 clocks is cut to its first 2^15.
    """
    shorted = checked_capture(shorted, "shorted")
    biased = checked_capture(biased, "biased")
    if len(shorted[0]) != len(biased[0]):
        raise TrimError(f"the captures have unequal lengths: the shorted one holds {len(shorted[0])} "
                        f"clocks, the biased one {len(biased[0])}")
    offset = offset_code(*shorted)

    terms = [band_terms(*shorted), band_terms(*biased)]
    gains = np.array([trim_gain(code) for code in CODES])
    powers = np.array([sum(np.sum(np.abs(held + gain * steps) ** 2) for held, steps in terms)
                       for gain in gains])
    smallest, largest = powers.min(), powers.max()
    swing = largest / smallest if smallest > 0 else (np.inf if largest > 0 else np.nan)
    if not swing >= MIN_SWING:
        raise TrimError(f"the in-band power changes by a factor of {swing:.3g} across codes 0 to "
                        f"{CODES[-1]}, less than {MIN_SWING}, so the captures do not show the "
                        f"coefficient")

    coefficients = (sum(np.sum(np.abs(steps) ** 2) for _, steps in terms),
                    sum(2 * np.sum((held * np.conj(steps)).real) for held, steps in terms),
                    sum(np.sum(np.abs(held) ** 2) for held, _ in terms))
    if coefficients[0] <= 0:
        raise TrimError("the in-band power over the codes has no minimum")
    gain = -coefficients[1] / (2 * coefficients[0])
    half_step = (gains[1] - gains[0]) / 2
    if not gains[0] - half_step <= gain <= gains[-1] + half_step:
        raise TrimError(f"the in-band power is lowest at g = {gain:.4f}, outside the trim range "
                        f"{gains[0]:.4f} to {gains[-1]:.4f}")
    code = int(np.argmin(np.abs(gains - gain)))
    return TrimResult(offset=offset, level=STAGE_LEVEL - offset, code=code, gain=float(gain),
                      powers=powers, coefficients=tuple(float(value) for value in coefficients))


def trim(capture):
    """Run both captures through capture(level_fs, clocks) -> (y1, y2) and fit the trim code."""
    shorted = capture(0.0, CAPTURE)
    offset = offset_code(*checked_capture(shorted, "shorted"))
    biased = capture(STAGE_LEVEL - offset, CAPTURE)
    return fit(shorted, biased)


# CODE FILE

def write_code(result, path):
    """Code file for the tester, two lines such as `TRIM[4:0] = 11011` and `trim_code = 27`."""
    Path(path).write_text(f"TRIM[{TRIM_BITS - 1}:0] = {result.code:0{TRIM_BITS}b}\n"
                          f"trim_code = {result.code}\n")


def read_code(path):
    path = Path(path)
    if not path.exists():
        raise TrimError(f"{path}: no such code file")
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        if not equals:
            raise TrimError(f"{path}:{number}: unparsed line {line!r}")
        fields[name.strip()] = value.strip()
    bus = f"TRIM[{TRIM_BITS - 1}:0]"
    try:
        code = int(fields["trim_code"])
        pins = int(fields[bus], 2)
    except (KeyError, ValueError):
        raise TrimError(f"{path}: needs the lines {bus} = <5 bits> and trim_code = <code>") from None
    if code != pins or not 0 <= code < 2 ** TRIM_BITS or len(fields[bus]) != TRIM_BITS:
        raise TrimError(f"{path}: {bus} = {fields[bus]} does not match trim_code = {code}")
    return code


# CAPTURE FILES

def read_capture(path):
    """(y1, y2) from a text capture of one clock a line, y1 then y2. Blank lines are skipped."""
    path = Path(path)
    if not path.exists():
        raise TrimError(f"{path}: no such capture file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise TrimError(f"{path}:{number}: unparsed line {line.strip()!r}, expected y1 y2") from None
    rows = np.array(rows).reshape(-1, 2)
    return rows[:, 0], rows[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--capture-files", nargs=2, required=True, metavar=("SHORTED", "BIASED"),
                        help="text captures of y1 y2 lines, shorted input and at 1/256 FS less the offset")
    parser.add_argument("--out", required=True, help="code file to write")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # Remove the last part's code first, so that a refused part leaves no code for the tester.
    out.unlink(missing_ok=True)
    try:
        result = fit(*(read_capture(path) for path in args.capture_files))
    except TrimError as refusal:
        sys.exit(f"trim: refused, no code written: {refusal}")
    write_code(result, out)
    print(f"offset = {result.offset:+.6f} FS")
    print(f"gain_at_minimum = {result.gain:.6f}")
    print(f"swing = {result.swing:.4g}")
    print(f"trim_code = {result.code}")


if __name__ == "__main__":
    main()
