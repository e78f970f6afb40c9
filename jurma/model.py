"""The real-number model of the modulator, compiled with Icarus Verilog and run once a record."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "jurma_model.sv", ROOT / "model" / "jurma_model_tb.sv")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
IMAGE = "jurma_model.vvp"
BITS = "bits.txt"
PARAMETERS = "parameters.txt"

PARAMETER_NAMES = (
    "a1", "leak1", "alternating1", "offset1",
    "kv", "ky", "kd", "leak2", "offset2",
    "cmp1_offset", "cmp2_offset", "swing1", "swing2",
    "ugb1", "beta1", "slew1", "settle_time", "chop",
    "temperature_k", "cs1", "cs2v", "cs2y", "cs2d", "ci1", "partition_c",
    "ota1_thermal_uv", "ota1_flicker_uv", "seed",
)
INTEGER_PARAMETERS = ("chop", "seed")
SUMMARY_NAMES = ("v1_peak", "v2_peak", "clipped1", "clipped2", "slewed1", "cut1", "clocks")
PEAKS = ("v1_peak", "v2_peak")
SUMMARY_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class ModelError(ValueError):
    pass


@dataclass
class ModelRun:
    y1: np.ndarray              # +1 and -1, one a clock
    y2: np.ndarray
    summary: dict
    v1: np.ndarray = None       # FS, the state each bit was decided on, when traced
    v2: np.ndarray = None


def ideal_parameters():
    """Parameters that give exactly jurma.ideal.modulate with a2 = 0.25 and c = 1, noise off."""
    return {
        "a1": 0.5, "leak1": 0.0, "alternating1": 0.0, "offset1": 0.0,
        "kv": 0.5, "ky": 0.25, "kd": 0.25, "leak2": 0.0, "offset2": 0.0,
        "cmp1_offset": 0.0, "cmp2_offset": 0.0, "swing1": 2.0, "swing2": 2.0,
        "ugb1": 1e9, "beta1": 0.64, "slew1": 1e9, "settle_time": 150e-9, "chop": 1,
        "temperature_k": 0.0, "cs1": 800e-15, "cs2v": 400e-15, "cs2y": 200e-15, "cs2d": 200e-15,
        "ci1": 1.6e-12, "partition_c": 0.3e-12, "ota1_thermal_uv": 0.0, "ota1_flicker_uv": 0.0, "seed": 1,
    }


# PARAMETERS
def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer, not {value!r}")
    return int(value)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}, which is no finite number")
    return float(value)


def parameter_texts(parameters):
    """Each parameter as the text passed to the model, in PARAMETER_NAMES order."""
    unknown = sorted(set(parameters) - set(PARAMETER_NAMES))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    texts = {}
    for name in PARAMETER_NAMES:
        if name in INTEGER_PARAMETERS:
            texts[name] = str(_integer(name, parameters[name]))
        else:
            texts[name] = repr(_number(name, parameters[name]))
    return texts


# COMPILING
def compile_model(workdir):
    """The compiled model in workdir, built again when a source is newer than it."""
    image = Path(workdir) / IMAGE
    for source in SOURCES:
        if not source.exists():
            raise ModelError(f"{source}: no such model source")
    if image.exists() and image.stat().st_mtime >= max(source.stat().st_mtime for source in SOURCES):
        return image
    image.unlink(missing_ok=True)
    command = [IVERILOG, "-g2012", "-o", str(image)] + [str(source) for source in SOURCES]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{IVERILOG} is not installed, so the model cannot be compiled") from None
    if done.returncode != 0 or not image.exists():
        raise ModelError(f"{IVERILOG} failed (exit {done.returncode}): {(done.stderr + done.stdout).strip()}")
    return image


# READING
def read_summary(text, clocks):
    """The summary lines that the testbench printed, with the count of clocks checked."""
    summary = {}
    for line in text.splitlines():
        match = SUMMARY_LINE.match(line.strip())
        if not match or match.group(1) not in SUMMARY_NAMES:
            continue
        name, value = match.groups()
        if name in summary:
            raise ModelError(f"the model printed {name} twice")
        try:
            summary[name] = float(value) if name in PEAKS else int(value)
        except ValueError:
            raise ModelError(f"the model printed {name} = {value}, which is not a number") from None
    missing = [name for name in SUMMARY_NAMES if name not in summary]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    if summary["clocks"] != clocks:
        raise ModelError(f"the model ran {summary['clocks']} clocks, not {clocks}")
    return summary


def read_bits(path, clocks, trace=False):
    """y1 and y2 as +1 and -1, and with trace v1 and v2, from the testbench's output file."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: the model wrote no output")
    lines = path.read_text().splitlines()
    if len(lines) != clocks:
        raise ModelError(f"{path}: {len(lines)} lines for {clocks} clocks")
    width = 4 if trace else 2
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != width or fields[0] not in ("0", "1") or fields[1] not in ("0", "1"):
            raise ModelError(f"{path}:{number}: unparsed line {line!r}")
        try:
            rows.append([2.0 * int(fields[0]) - 1, 2.0 * int(fields[1]) - 1]
                        + [float(field) for field in fields[2:]])
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}") from None
    data = np.array(rows).reshape(clocks, width)
    if trace and not np.all(np.isfinite(data[:, 2:])):
        raise ModelError(f"{path}: v1 or v2 holds values that are not numbers")
    return tuple(data[:, column] for column in range(width))


# RUNNING
def run(parameters, clocks, level=0.0, amplitude=0.0, cycles=0, period=None, *, workdir, trace=False):
    """Run the model on x[n] = level + amplitude sin(2 pi cycles n / period) for n below clocks.

    The sine's period is the record's length unless given, for a record one clock longer than
    the spectrum's.
    """
    texts = parameter_texts(parameters)
    clocks = _integer("clocks", clocks)
    cycles = _integer("cycles", cycles)
    period = clocks if period is None else _integer("period", period)
    if clocks < 1:
        raise ModelError(f"clocks is {clocks}, the model needs at least one")
    if period < 1:
        raise ModelError(f"period is {period}, the sine needs at least one clock")
    level = _number("level", level)
    amplitude = _number("amplitude", amplitude)

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / PARAMETERS).write_text("".join(f"{name} = {text}\n" for name, text in texts.items()))
    image = compile_model(workdir)
    out = workdir / BITS
    out.unlink(missing_ok=True)

    command = [VVP, "-n", str(image)] + [f"+{name}={text}" for name, text in texts.items()]
    command += [f"+clocks={clocks}", f"+level={level!r}", f"+amplitude={amplitude!r}", f"+cycles={cycles}",
                f"+period={period}", f"+out={out}", f"+trace={int(bool(trace))}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    except FileNotFoundError:
        raise ModelError(f"{VVP} is not installed, so the model cannot run") from None
    if done.returncode != 0:
        raise ModelError(f"{VVP} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()}")

    summary = read_summary(done.stdout, clocks)
    columns = read_bits(out, clocks, trace)
    if trace:
        return ModelRun(y1=columns[0], y2=columns[1], summary=summary, v1=columns[2], v2=columns[3])
    return ModelRun(y1=columns[0], y2=columns[1], summary=summary)
