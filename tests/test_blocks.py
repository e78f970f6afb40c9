import pytest

from jurma import blocks
from jurma.blocks import BlockError, figures, parameters, plate_noise, prepare

OTA = {"gain1_db": 68.7, "ugb1_mhz": 42.8, "beta1": 0.515, "pm1_deg": 84.1, "inband_noise_uv": 15.9,
       "flicker_uv": 15.3, "floor_nv": 29.0, "iref_ua": 10.0, "out_high": 1.3, "out_low": 0.45,
       "pair_cgg_ff": 260.0, "swing_diff": 0.8}
COMPARATORS = {"cmp1_offset_mv": -8.0, "cmp2_offset_mv": 4.0}
FIT = {"a1": 0.499, "leak1": 2e-4, "alternating1": 3e-5, "offset1": 0.26447, "stage2_kv": 0.5,
       "stage2_ky": 0.25, "stage2_kd": 0.2475, "leak2": 6e-4, "offset2": -3e-5}


def test_figures_reads_named_lines_and_needs_every_one():
    text = "noise\ngain1_db = 68.5\nother = 3\nq_trial             =  1.0e-06\ngain1_db = 68.7\n"
    assert figures(text, ("gain1_db",), "deck") == {"gain1_db": 68.7}
    with pytest.raises(BlockError, match="no ugb1_mhz"):
        figures(text, ("gain1_db", "ugb1_mhz"), "deck")
    with pytest.raises(BlockError, match="unparsed"):
        figures("gain1_db = high\n", ("gain1_db",), "deck")
    with pytest.raises(BlockError, match="nan"):
        figures("gain1_db = nan\n", ("gain1_db",), "deck")


def test_plate_noise_sums_ota_and_chopper_devices_only():
    text = "\n".join([
        "onoise_total.m.xota1.xm7.msky130_fd_pr__pfet_01v8_lvt = 3.0e-05",
        "onoise_total.m.xch1.xm4.msky130_fd_pr__nfet_01v8_lvt = 4.0e-05",
        "onoise_total.m.xsc1.xm1.msky130_fd_pr__nfet_01v8 = 9.0e-03",
        "onoise_total.m.xota1.xm7.msky130_fd_pr__pfet_01v8_lvt.id = 9.0e-03",
        "onoise_total = 1.0",
    ])
    # 5e-5 V rms on the plates, one sixty-fourth of its variance in band
    assert plate_noise(text) == pytest.approx(1e6 * 5e-5 / 8)
    with pytest.raises(BlockError, match="no per-device"):
        plate_noise("onoise_total = 1.0\n")


def test_parameters_map_the_block_figures():
    result = parameters(FIT, OTA, COMPARATORS, 19.3, 85.0, 3)
    assert result["offset1"] == pytest.approx(0.26447 - 0.499 * 0.53)
    assert result["cmp1_offset"] == pytest.approx(-0.01)
    assert result["cmp2_offset"] == pytest.approx(0.005)
    assert result["swing1"] == pytest.approx(1.0)
    assert result["temperature_k"] == pytest.approx(358.15)
    gate = 260e-15
    load = blocks.CI1 * (blocks.CS1 + gate) / (blocks.CI1 + blocks.CS1 + gate) + blocks.OUTPUT_LOAD
    assert result["slew1"] == pytest.approx(25e-6 / load)
    assert result["partition_c"] == pytest.approx(gate * 2.4e-12 / (gate + 2.4e-12))
    assert result["ugb1"] == pytest.approx(42.8e6)
    assert result["ota1_thermal_uv"] == 19.3 and result["seed"] == 3


def test_swing_is_the_sweep_s_differential_limit():
    assert parameters(FIT, dict(OTA, swing_diff=0.6), COMPARATORS, 19.3, 27.0, 1)["swing1"] == pytest.approx(0.75)
    with pytest.raises(BlockError, match="swing is -0.100 V"):
        parameters(FIT, dict(OTA, swing_diff=-0.1), COMPARATORS, 19.3, 27.0, 1)


def test_prepare_sets_parameters_and_includes(tmp_path):
    path = prepare("mod_dc", "/corner/header.spice", "/corner/cells.spice", tmp_path, {"level": 0.5})
    lines = path.read_text().splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert ".param level = 0.5" in lines and ".param level = 0" not in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert all(name.startswith("/") for name in includes)
    with pytest.raises(BlockError, match="no .param line for gain"):
        prepare("mod_dc", "/h", "/n", tmp_path, {"gain": 2})
    with pytest.raises(BlockError, match="no such deck"):
        prepare("no_deck", "/h", "/n", tmp_path)


def test_simulate_refuses_an_ngspice_error(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: jurma_otb'\necho 'cmp1_offset_mv = 1'\n")
    fake.chmod(0o755)
    with pytest.raises(BlockError, match="unknown subckt"):
        blocks.simulate("model_comparators", "/h", "/n", tmp_path, ngspice=str(fake))
    fake.write_text("#!/bin/sh\nexit 3\n")
    with pytest.raises(BlockError, match="exited with 3"):
        blocks.simulate("model_comparators", "/h", "/n", tmp_path, ngspice=str(fake))
