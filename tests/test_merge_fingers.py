import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_01v8"
HEADER = ".subckt cell A B C VSSA\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_parallel_fingers_become_one_device_with_m():
    text = HEADER + (
        f"X0 A B C VSSA {NFET} ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.5\n"
        f"X1 C B A VSSA {NFET} ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.5\n"
        "Cw0 A C 1e-15\n.ends cell\n")
    merged = merge_fingers.merge(text)
    (device,) = devices(merged)
    values = parameters(device)
    assert device[1:5] == ["A", "B", "C", "VSSA"]
    assert values["m"] == "2" and values["mult"] == "2"
    # the drain of both fingers is A once they face the same way: 0.3 + 0.3 over two
    assert float(values["ad"]) == pytest.approx(0.3)
    assert float(values["as"]) == pytest.approx(0.15)
    assert "Cw0 A C 1e-15" in merged


def test_other_widths_and_gates_stay_apart():
    text = HEADER + (
        f"X0 A B C VSSA {NFET} w=1 l=0.5\n"
        f"X1 A B C VSSA {NFET} w=2 l=0.5\n"
        f"X2 A C B VSSA {NFET} w=1 l=0.5\n"
        ".ends cell\n")
    assert len(devices(merge_fingers.merge(text))) == 3


def test_mim_units_merge():
    text = HEADER + "".join(f"X{i} A B sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85\n" for i in range(4)) + ".ends cell\n"
    (device,) = devices(merge_fingers.merge(text))
    assert device[1:4] == ["A", "B", "sky130_fd_pr__cap_mim_m3_1"]
    assert parameters(device)["m"] == "4"


@pytest.mark.parametrize("body, message", [
    (f"X0 A B C VSSA {NFET} w=one l=0.5\n.ends cell\n", "not a number"),
    (f"X0 A B C VSSA {NFET} w=1 l=0.5 junk\n.ends cell\n", "unparsed"),
    ("X0 A B C VSSA sky130_fd_pr__res_high_po w=1 l=2\n.ends cell\n", "unknown device"),
    (f"X0 A B C VSSA {NFET} w=1 l=0.5\n", "no .ends"),
])
def test_garbled_netlists_are_refused(body, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(HEADER + body)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such netlist"):
        merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
