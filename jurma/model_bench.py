"""The model bench: block runs at the corner, the real-number model, the trim procedure and spectra."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from jurma import spectrum, trim
from jurma.blocks import BlockError, run_blocks
from jurma.combiner import TRIM_UNTRIMMED, cancel, trim_gain
from jurma.model import ModelError, run
from jurma.stage_fit import FULL_SCALE, code_for_gain

# SCALED COEFFICIENTS
# stage 2's weight on V1 is scaled so that c reads these, and the procedure must follow
SCALED = {"low": 0.96, "high": 1.04}

# FINE SWEEP
# g from 0.5 to 2 in steps of 1e-4, a sixty-fifth of a trim step, for the least in-band noise, wide
# enough to hold the least of a stage 2 whose c lies far outside the trim range
SWEEP = np.arange(0.5, 2.0 + 5e-5, 1e-4)


class BenchError(RuntimeError):
    pass


def corner_environment(environment=os.environ):
    """Header, netlist, folder, temperature and seed of the run that signoff set up."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, so there is no corner to simulate")
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']!r} is not a temperature") from None
    # a plain corner has no sample; its noise takes seed 1
    sample = environment.get("SIGNOFF_SEED") or "0"
    try:
        seed = 1 + int(sample)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED = {sample!r} is not a seed") from None
    return (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], Path(environment["SIGNOFF_DIR"]),
            temperature, seed)


def band_terms(y1, y2):
    """Windowed spectra of y1[n-1] and of y2[n] - y2[n-1], whose sum weighted by g is the output."""
    held = cancel(y1, y2, 0.0)
    return (spectrum.spectrum(spectrum.checked(held)),
            spectrum.spectrum(spectrum.checked(cancel(y1, y2, 1.0) - held)))


def noise_over(first, second, gains, signal_bin):
    """In-band noise and distortion (FS^2) of the cancelled output for each g."""
    mask = spectrum.noise_bins(spectrum.RECORD, signal_bin)
    gains = np.atleast_1d(gains)[:, None]
    return np.sum(np.abs(first[mask][None, :] + gains * second[mask][None, :]) ** 2, axis=1)


def spectra_figures(y1, y2, code):
    """SNDR at the procedure's code and at code 16, and the noise over the fine sweep's least."""
    bin_ = spectrum.SIGNAL_BIN
    trimmed = cancel(y1, y2, trim_gain(code))
    untrimmed = cancel(y1, y2, trim_gain(TRIM_UNTRIMMED))
    first, second = band_terms(y1, y2)
    swept = noise_over(first, second, SWEEP, bin_)
    at_code = float(noise_over(first, second, [trim_gain(code)], bin_)[0])
    best = int(np.argmin(swept))
    if best in (0, len(SWEEP) - 1):
        raise BenchError(f"the least in-band noise lies at the sweep's end (g = {SWEEP[best]:.4f})")
    return {
        "sndr_db": spectrum.sndr_db(trimmed, bin_),
        "sndr_untrimmed_db": spectrum.sndr_db(untrimmed, bin_),
        "noise_excess_db": 10 * math.log10(at_code / swept[best]),
        "inband_noise_uv": 1e6 * FULL_SCALE * math.sqrt(at_code),
        "least_noise_uv": 1e6 * FULL_SCALE * math.sqrt(swept[best]),
        "least_noise_gain": float(SWEEP[best]),
    }


def coefficient(parameters):
    return parameters["a1"] * parameters["kv"] / parameters["kd"]


def procedure(parameters, folder):
    """The trim procedure on the model's captures; its result, or None and the refusal."""
    def capture(level, clocks):
        result = run(parameters, clocks, level=level, workdir=folder)
        return result.y1, result.y2

    try:
        return trim.trim(capture), None
    except trim.TrimError as refusal:
        return None, str(refusal)


def model_bench(header, netlist, folder, temperature, seed):
    """Figures by name, the model's parameters, the block figures, and notes to print."""
    parameters, blocks = run_blocks(header, netlist, folder, temperature, seed)
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    notes = []
    figures = {}

    # TRIM
    # A part that the procedure refuses gets no code and keeps its reset code.
    result, refusal = procedure(parameters, model_folder)
    if result is None:
        code = TRIM_UNTRIMMED
        notes.append(f"model: the trim procedure refused ({refusal}), so the part keeps its reset code "
                     f"{TRIM_UNTRIMMED} and trim_code is not printed")
    else:
        code = result.code
        trim.write_code(result, folder / "trim_code.txt")
        figures.update({"trim_code": code, "fitted_gain": result.gain, "offset_code": result.offset})

    # SPECTRA
    # one clock more than the record, because the combiner's first output has no history
    sine = run(parameters, spectrum.RECORD + 1, amplitude=spectrum.SIGNAL_AMPLITUDE,
               cycles=spectrum.SIGNAL_BIN, period=spectrum.RECORD, workdir=model_folder)
    figures.update(spectra_figures(sine.y1, sine.y2, code))
    figures.update({
        "code_used": code,
        "trim_gain": trim_gain(code),
        "untrimmed_gain": trim_gain(TRIM_UNTRIMMED),
        "coefficient": coefficient(parameters),
        "coefficient_code": code_for_gain(1 / coefficient(parameters)),
        "v1_peak": sine.summary["v1_peak"],
        "v2_peak": sine.summary["v2_peak"],
        "clipped1": sine.summary["clipped1"],
        "clipped2": sine.summary["clipped2"],
        "slewed1": sine.summary["slewed1"],
    })

    # SCALED COEFFICIENTS
    for name, target in SCALED.items():
        scaled = dict(parameters, kv=parameters["kv"] * target / coefficient(parameters))
        nearest = code_for_gain(1 / target)
        result, refusal = procedure(scaled, model_folder)
        figures[f"nearest_code_{name}"] = nearest
        if result is None:
            notes.append(f"model: with c = {target} the trim procedure refused ({refusal}), so "
                         f"trim_miss_{name} is not printed")
        else:
            figures[f"trim_miss_{name}"] = result.code - nearest
    return figures, parameters, blocks, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        figures, parameters, blocks, notes = model_bench(*corner_environment())
    except (BenchError, BlockError, ModelError, spectrum.SpectrumError) as problem:
        sys.exit(f"model: {problem}")
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in blocks.items():
        print(f"block_{name} = {value:.6g}")


if __name__ == "__main__":
    main()
