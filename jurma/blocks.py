"""Block runs that give the behavioural model its parameters, at one corner or mismatch sample."""

import math
import os
import re
import subprocess
from pathlib import Path

from jurma.bitstream import BitstreamError, read_table
from jurma.dc_code import stage_fit
from jurma.stage_fit import FULL_SCALE, FitError

ROOT = Path(__file__).resolve().parent.parent

# STAGE FITS
# the stage1 bench's window: 12 bias clocks, 2 more, then 32 fitted clocks at 0.53 FS
STAGE_FIRST = 14
STAGE_COUNT = 32
STAGE_LEVEL = 0.53

# DESIGN VALUES
# Capacitors are the netlists' unit counts of the 200 fF cap_mim_m3_1 unit, so kT/C moves with the
# kit's capacitance corner only through the fitted weights.
UNIT = 200e-15
CS1 = 4 * UNIT
CI1 = 8 * UNIT
CS2V = 2 * UNIT
CS2Y = 1 * UNIT
CS2D = 1 * UNIT
TAIL_RATIO = 5          # jurma_ota: XMPT is 50 units against XMPD's 10
# OTA1's output in PHI2 also carries its CMFB capacitor, CMP1, stage 2's idle plates and the
# chopper's output switches, about 0.1 pF a side (estimate from the netlists).
OUTPUT_LOAD = 0.1e-12
# PHI2 is 162 ns long, less the non-overlap and the late phase
SETTLE_TIME = 150e-9

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PLATE_LINE = re.compile(r"^\s*onoise_total\.m\.(xota1|xch1)\.[a-z0-9_]+\.[a-z0-9_]+\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)

OTA_FIGURES = ("gain1_db", "ugb1_mhz", "beta1", "pm1_deg", "inband_noise_uv", "flicker_uv", "floor_nv",
               "iref_ua", "out_high", "out_low", "pair_cgg_ff", "swing_diff")
COMPARATOR_FIGURES = ("cmp1_offset_mv", "cmp2_offset_mv")


class BlockError(RuntimeError):
    pass


def prepare(deck, header, netlist, folder, parameters=None):
    """The bench deck with the corner's models and cells, its own includes made absolute and the
    given .param lines set."""
    source = ROOT / "benches" / f"{deck}.sp"
    if not source.exists():
        raise BlockError(f"{source}: no such deck")
    lines = source.read_text().splitlines()
    parameters = dict(parameters or {})
    body = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {ROOT / include.group(1)}"
        setting = re.match(r"^\.param\s+([a-z_][a-z0-9_]*)\s*=", line, re.IGNORECASE)
        if setting and setting.group(1) in parameters:
            line = f".param {setting.group(1)} = {parameters.pop(setting.group(1))}"
        body.append(line)
    if parameters:
        raise BlockError(f"{source}: no .param line for {', '.join(parameters)}")
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    path = Path(folder) / f"{deck}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(deck, header, netlist, folder, parameters=None, ngspice="ngspice"):
    """Runs one deck in folder; its log's text, or BlockError on any failure or ngspice error."""
    path = prepare(deck, header, netlist, folder, parameters)
    log = Path(folder) / f"{deck}.log"
    with open(log, "w") as output:
        status = subprocess.run([ngspice, "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BlockError(f"{deck}: ngspice exited with {status} (see {log})")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise BlockError(f"{deck}: ngspice reported an error: {errors[0]}")
    return text


def figures(text, names, deck):
    """The named 'name = number' lines of a log, every one required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{deck}: unparsed figure line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{deck}: no {', '.join(missing)} in its log")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BlockError(f"{deck}: {name} is {value}")
    return found


def plate_noise(text):
    """In-band rms (uV) of OTA1's and the chopper's noise as sampled on the Cs1 top plates."""
    variance = 0.0
    count = 0
    for line in text.splitlines():
        match = PLATE_LINE.match(line)
        if match:
            try:
                variance += float(match.group(2)) ** 2
            except ValueError:
                raise BlockError(f"model_ota: unparsed noise line {line.strip()!r}") from None
            count += 1
    if count == 0:
        raise BlockError("model_ota: no per-device noise totals of OTA1 or the chopper in its log")
    # white at 3 MHz, so 1/64 of the variance lies in the band
    return 1e6 * math.sqrt(variance / 64)


def series(first, second):
    return first * second / (first + second)


def parameters(fit, ota, comparators, sampled_uv, temperature_c, seed):
    """Model parameters from the block figures."""
    gate = 1e-15 * ota["pair_cgg_ff"]
    load = series(CI1, CS1 + gate) + OUTPUT_LOAD
    # OTA1 clips where its incremental gain has fallen 20 dB (model_ota's swing sweep)
    swing = ota["swing_diff"] / FULL_SCALE
    if swing <= 0:
        raise BlockError(f"OTA1's differential swing is {ota['swing_diff']:.3f} V")
    return {
        "a1": fit["a1"],
        "leak1": fit["leak1"],
        "alternating1": fit["alternating1"],
        "offset1": fit["offset1"] - fit["a1"] * STAGE_LEVEL,
        "kv": fit["stage2_kv"],
        "ky": fit["stage2_ky"],
        "kd": fit["stage2_kd"],
        "leak2": fit["leak2"],
        "offset2": fit["offset2"],
        "cmp1_offset": 1e-3 * comparators["cmp1_offset_mv"] / FULL_SCALE,
        "cmp2_offset": 1e-3 * comparators["cmp2_offset_mv"] / FULL_SCALE,
        "swing1": swing,
        # OTA2 is the same cell at 0.7 of the current, whose saturation voltages are smaller
        "swing2": swing,
        "ugb1": 1e6 * ota["ugb1_mhz"],
        "beta1": ota["beta1"],
        "slew1": TAIL_RATIO * 1e-6 * ota["iref_ua"] / 2 / load,
        "settle_time": SETTLE_TIME,
        "chop": 1,
        "temperature_k": temperature_c + 273.15,
        "cs1": CS1,
        "cs2v": CS2V,
        "cs2y": CS2Y,
        "cs2d": CS2D,
        "ci1": CI1,
        "partition_c": series(gate, CS1 + CI1),
        "ota1_thermal_uv": sampled_uv,
        "ota1_flicker_uv": ota["flicker_uv"],
        "seed": seed,
    }


def run_blocks(header, netlist, folder, temperature_c, seed):
    """Simulates the three block decks; the model's parameters and every block figure by name."""
    folder = Path(folder)
    simulate("model_stages", header, netlist, folder)
    try:
        fit = stage_fit(read_table(folder / "model_stages.dat"), STAGE_FIRST, STAGE_COUNT, STAGE_LEVEL)
    except (BitstreamError, FitError) as problem:
        raise BlockError(f"model_stages: {problem}") from None
    if fit["y2_stuck"]:
        raise BlockError("model_stages: y2 never changes, so stage 2 has no weights to give the model")

    ota_text = simulate("model_ota", header, netlist, folder)
    ota = figures(ota_text, OTA_FIGURES, "model_ota")
    sampled_uv = plate_noise(ota_text)

    comparator_text = simulate("model_comparators", header, netlist, folder)
    comparators = figures(comparator_text, COMPARATOR_FIGURES, "model_comparators")

    blocks = {f"fit_{name}": value for name, value in fit.items()
              if isinstance(value, float) and name in ("a1", "leak1", "alternating1", "offset1", "stage2_kv",
                                                       "stage2_ky", "stage2_kd", "leak2", "offset2",
                                                       "coefficient", "residual1", "residual2")}
    blocks.update(ota)
    blocks.update(comparators)
    blocks["sampled_noise_uv"] = sampled_uv
    return parameters(fit, ota, comparators, sampled_uv, temperature_c, seed), blocks
