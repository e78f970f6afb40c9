from pathlib import Path

import numpy as np
import pytest

from jurma import agreement, model_bench
from jurma.ideal import modulate
from jurma.model import ModelRun
from jurma.model_bench import BenchError, corner_environment, spectra_figures
from jurma.spectrum import RECORD, SIGNAL_BIN, sine_input

ENVIRONMENT = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
               "SIGNOFF_DIR": "/run", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": ""}


def noisy_sine(c, sigma=3e-5, seed=5):
    """Ideal stage equations on the -3 dBFS test sine with seeded white input noise."""
    x = sine_input(RECORD + 1) + np.random.default_rng(seed).normal(0.0, sigma, RECORD + 1)
    return modulate(x, c=c)


@pytest.fixture(scope="module")
def nominal():
    return noisy_sine(1.0)


@pytest.fixture(scope="module")
def high():
    return noisy_sine(1.07)


def test_corner_environment_reads_the_run():
    header, netlist, folder, temperature, seed = corner_environment(ENVIRONMENT)
    assert (header, netlist, folder, temperature, seed) == ("/run/header.spice", "/run/cells.spice",
                                                            Path("/run"), -40.0, 1)
    assert corner_environment(dict(ENVIRONMENT, SIGNOFF_SEED="7"))[4] == 8


@pytest.mark.parametrize("changes, message", [
    (dict(SIGNOFF_NETLIST=""), "SIGNOFF_NETLIST not set"),
    (dict(SIGNOFF_TEMP="cold"), "not a temperature"),
    (dict(SIGNOFF_SEED="one"), "not a seed"),
])
def test_corner_environment_refuses_a_bad_run(changes, message):
    with pytest.raises(BenchError, match=message):
        corner_environment(dict(ENVIRONMENT, **changes))


def test_trimmed_code_near_one_over_c_costs_little(nominal):
    figures = spectra_figures(*nominal, code=16)
    assert figures["least_noise_gain"] == pytest.approx(1.0, abs=0.01)
    assert 0 <= figures["noise_excess_db"] < 0.2
    assert 74 < figures["sndr_db"] < 78
    assert figures["sndr_untrimmed_db"] == figures["sndr_db"]


def test_wrong_code_shows_as_excess_and_lower_sndr(high):
    # 1/1.07 = 0.935 is code 5; code 31 is 0.165 too high
    right = spectra_figures(*high, code=5)
    wrong = spectra_figures(*high, code=31)
    assert right["least_noise_gain"] == pytest.approx(1 / 1.07, abs=0.01)
    assert right["noise_excess_db"] < 0.2
    assert wrong["noise_excess_db"] > 3
    assert wrong["sndr_db"] < right["sndr_db"] - 3
    # the untrimmed figure is code 16's whichever code was chosen
    assert right["sndr_untrimmed_db"] == wrong["sndr_untrimmed_db"]
    assert right["sndr_untrimmed_db"] < right["sndr_db"]


def test_least_noise_beyond_the_sweep_is_refused():
    y1, y2 = noisy_sine(0.4)
    with pytest.raises(BenchError, match="sweep's end"):
        spectra_figures(y1, y2, code=31)


def test_agreement_is_model_minus_transistor(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(agreement, "simulate", lambda deck, *args, **keywords: calls.append((deck, keywords)))
    monkeypatch.setattr(agreement, "read_table", lambda path: None)
    monkeypatch.setattr(agreement, "measure", lambda path, level: ({"dc_code": 0.5012}, []))
    monkeypatch.setattr(agreement, "stage_fit", lambda *args: {"a1": 0.4995, "leak1": 1e-4, "coefficient": 0.999})
    parameters = {"a1": 0.4997, "leak1": 2e-4, "kv": 0.5, "kd": 0.25}
    monkeypatch.setattr(agreement, "run_blocks", lambda *args: (parameters, {}))
    y1, y2 = modulate(np.full(agreement.CLOCKS, 0.5 - 0.004))
    monkeypatch.setattr(agreement, "run", lambda *args, **keywords: ModelRun(y1=y1, y2=y2, summary={}))
    figures = agreement.agreement("/h", "/n", tmp_path, 27.0, 1)
    assert calls == [("mod_dc", {"parameters": {"level": 0.5}})]
    # the ideal stage reads its input to within a window's residue, so 0.496 - 0.5012 is -0.52 %FS
    assert figures["dc_diff_pct"] == pytest.approx(-0.52, abs=0.02)
    assert figures["model_c"] == pytest.approx(0.9994)
    assert figures["transistor_c"] == 0.999


def test_model_bench_refusal_keeps_the_reset_code(monkeypatch, tmp_path, nominal):
    parameters = {"a1": 0.5, "kv": 0.5, "kd": 0.25}
    monkeypatch.setattr(model_bench, "run_blocks", lambda *args: (dict(parameters), {}))
    monkeypatch.setattr(model_bench, "procedure", lambda parameters, folder: (None, "no swing"))
    summary = {name: 0 for name in ("v1_peak", "v2_peak", "clipped1", "clipped2", "slewed1")}
    monkeypatch.setattr(model_bench, "run", lambda *args, **keywords: ModelRun(*nominal, summary=summary))
    figures, _, _, notes = model_bench.model_bench("/h", "/n", tmp_path, 27.0, 1)
    assert "trim_code" not in figures and figures["code_used"] == 16
    assert "trim_miss_low" not in figures and "trim_miss_high" not in figures
    assert any("refused (no swing)" in note for note in notes)
    assert not (tmp_path / "trim_code.txt").exists()
