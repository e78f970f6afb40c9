"""The model against the transistors: windowed DC code at +0.5 FS at one corner."""

import argparse
import sys

from jurma.bitstream import BitstreamError, read_table
from jurma.blocks import BlockError, run_blocks, simulate
from jurma.combiner import TRIM_UNTRIMMED, trim_gain, triangular_window, window_start, windowed_dc
from jurma.dc_code import measure, stage_fit
from jurma.model import ModelError, run
from jurma.model_bench import BenchError, coefficient, corner_environment
from jurma.stage_fit import FitError

LEVEL = 0.5
CLOCKS = 308            # as mod_dc: 20 bias clocks, 32 settling clocks, the window and one more

# The deck's own distance from the reference runs (reltol 1e-4, trtol 3.5) on the windowed DC code
# at +0.5 FS, the larger of tt (+0.0009 %FS) and ff_cold (-0.0113 %FS), in the record of make
# numerics at b9bb789.
DECK_ERROR_PCT = 0.0113


def agreement(header, netlist, folder, temperature, seed):
    simulate("mod_dc", header, netlist, folder, parameters={"level": LEVEL})
    try:
        transistor, _ = measure(folder / "mod_dc.dat", LEVEL)
        fit = stage_fit(read_table(folder / "mod_dc.dat"), window_start(), len(triangular_window()), LEVEL)
    except (BitstreamError, FitError) as problem:
        raise BenchError(f"mod_dc: {problem}") from None

    parameters, _ = run_blocks(header, netlist, folder, temperature, seed)
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model = run(parameters, CLOCKS, level=LEVEL, workdir=model_folder)
    model_code = windowed_dc(model.y1, model.y2, trim_gain(TRIM_UNTRIMMED))

    return {
        "dc_diff_pct": 100 * (model_code - transistor["dc_code"]),
        "model_dc_code": model_code,
        "transistor_dc_code": transistor["dc_code"],
        "deck_error_pct": DECK_ERROR_PCT,
        "model_a1": parameters["a1"],
        "transistor_a1": fit["a1"],
        "model_leak1": parameters["leak1"],
        "transistor_leak1": fit["leak1"],
        "model_c": coefficient(parameters),
        "transistor_c": fit["coefficient"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        figures = agreement(*corner_environment())
    except (BenchError, BlockError, ModelError) as problem:
        sys.exit(f"agreement: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
