import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "switch_resistance.py"
spec = importlib.util.spec_from_file_location("switch_resistance", SCRIPT)
switch_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switch_resistance)


def test_transmission_gate_parses_into_both_devices():
    name, parts = switch_resistance.parse_switch(
        "gate=nfet_01v8_lvt:4/0.15x2+pfet_01v8_lvt:4/0.35x4")
    assert name == "gate"
    assert parts == [("nfet_01v8_lvt", 4.0, 0.15, 2), ("pfet_01v8_lvt", 4.0, 0.35, 4)]


@pytest.mark.parametrize("text", ["gate", "gate=", "gate=nfet_01v8:2", "gate=nokit_nfet:2/0.15",
                                  "gate=nfet_01v8:0/0.15", "gate=res:0", "1gate=res:100"])
def test_garbled_switch_is_refused(text):
    with pytest.raises(switch_resistance.SwitchError):
        switch_resistance.parse_switch(text)


def test_resistors_read_back_through_ngspice():
    # 1.5 kOhm alone, and two 1 kOhm in parallel, which a sum instead of a parallel would read as 2 kOhm
    switches = [switch_resistance.parse_switch("single=res:1500"),
                switch_resistance.parse_switch("parallel=res:1000+res:1000")]
    rows = switch_resistance.measure(switches, "tt", -0.2, 1.0, 0.4)
    assert [round(level, 3) for level, _ in rows] == [-0.2, 0.2, 0.6, 1.0]
    for _, (single, parallel) in rows:
        assert single == pytest.approx(1500, rel=1e-3)
        assert parallel == pytest.approx(500, rel=1e-3)


def test_current_of_both_sources_is_averaged():
    # 1 mA through the switch, plus 0.1 mA of leakage that enters a and leaves b
    text = "0.5 -1.1e-3 -0.9e-3\n"
    ((level, (ohms,)),) = switch_resistance.resistances(text, 1)
    assert level == 0.5
    assert ohms == pytest.approx(switch_resistance.DELTA / 1e-3)


def test_reversed_current_is_refused():
    with pytest.raises(switch_resistance.SwitchError, match="carries"):
        switch_resistance.resistances("0.5 1e-3 1e-3\n", 1)


@pytest.mark.parametrize("text", ["", "0.5 -1e-3\n", "0.5 -1e-3 x\n"])
def test_missing_or_garbled_data_is_refused(text):
    with pytest.raises(switch_resistance.SwitchError):
        switch_resistance.resistances(text, 1)


def test_unknown_corner_is_refused():
    with pytest.raises(switch_resistance.SwitchError, match="corner"):
        switch_resistance.measure([switch_resistance.parse_switch("one=res:100")], "nokit", 0, 1, 0.5)
