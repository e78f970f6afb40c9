import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "chopclk.sp"
VDD = 1.8
PERIOD = 333.333e-9
START = 1e-6
CLOCKS = 11
EDGE = 0.2e-9       # 10 to 90 percent of every drawn edge
NETS = ["p1", "p1d", "p2", "chi", "chbi", "ch", "chn", "chb", "chbn"]

# delays from P1's fall, in the order the chopper clock makes its edges
NOMINAL = {"in_open": 0.40e-9, "out_open_inverse": 0.60e-9, "out_open": 0.80e-9,
           "in_close": 1.00e-9, "out_close_inverse": 1.15e-9, "out_close": 1.30e-9}


# WAVEFORMS

class Net:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, time, level):
        if level == self.points[-1][1]:
            return
        self.points.append((time - EDGE / 1.6, self.points[-1][1]))
        self.points.append((time + EDGE / 1.6, level))

    def pwl(self):
        return " ".join(f"{t:.6e} {v:g}" for t, v in self.points)


def phases(delays_to_chb, delays_to_ch=None, on_rise=False, stop_after=None, drop=()):
    """PWL waveforms of the probed nets, the chopper swapping once a clock after P1's fall
    (or its rise) with the delays given for each direction."""
    delays_to_ch = delays_to_ch or delays_to_chb
    nets = {name: Net(0.0) for name in NETS}
    for name in ("ch", "chi", "chbn"):
        nets[name] = Net(VDD)
    state = 1
    for clock in range(CLOCKS + 1):
        t0 = START + clock * PERIOD
        p1_rise = t0 + 1.2e-9
        p1_fall = t0 + 161.0e-9
        nets["p1"].move(p1_rise, VDD)
        nets["p1d"].move(p1_rise + 0.3e-9, VDD)
        nets["p1"].move(p1_fall, 0.0)
        nets["p1d"].move(p1_fall + 3.0e-9, 0.0)
        nets["p2"].move(p1_fall + 5.0e-9, VDD)
        nets["p2"].move(t0 + 328.0e-9, 0.0)
        if stop_after is not None and clock > stop_after:
            continue
        swap = p1_rise if on_rise else p1_fall
        if state == 1:
            delays = delays_to_chb(clock) if callable(delays_to_chb) else delays_to_chb
            opening, closing = ("chi", "ch", "chn"), ("chbi", "chb", "chbn")
        else:
            delays = delays_to_ch(clock) if callable(delays_to_ch) else delays_to_ch
            opening, closing = ("chbi", "chb", "chbn"), ("chi", "ch", "chn")
        nets[opening[0]].move(swap + delays["in_open"], 0.0)
        nets[opening[2]].move(swap + delays["out_open_inverse"], VDD)
        nets[opening[1]].move(swap + delays["out_open"], 0.0)
        nets[closing[0]].move(swap + delays["in_close"], VDD)
        nets[closing[2]].move(swap + delays["out_close_inverse"], 0.0)
        nets[closing[1]].move(swap + delays["out_close"], VDD)
        state = -state
    return {name: net for name, net in nets.items() if name not in drop}


def bench_control():
    text = BENCH.read_text()
    params = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    control = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)
    if control is None or not params:
        raise AssertionError(f"{BENCH} has no .control block or no timing parameters")
    return "\n".join(params), control.group(0)


def run(tmp_path, nets):
    params, control = bench_control()
    sources = "\n".join(f"V{name} {name} vssa pwl({net.pwl()})" for name, net in nets.items())
    deck = (f"chopclk measurement on drawn waveforms\n.param vdd={VDD}\n{params}\n"
            f".subckt drawn_mod vssa\n{sources}\n.ends drawn_mod\n"
            f"XMOD 0 drawn_mod\n{control}\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        figures[name] = float(value)
    return figures, log


def ns(figures, name):
    return figures[name] * 1e-9


# KNOWN ANSWERS

def test_nominal_swap(tmp_path):
    figures, log = run(tmp_path, phases(NOMINAL))
    assert figures["toggles"] == 8
    assert ns(figures, "swap_start_ns") == pytest.approx(0.40e-9, abs=5e-12)
    assert ns(figures, "swap_delay_ns") == pytest.approx(1.30e-9, abs=5e-12)
    assert ns(figures, "top_plate_margin_ns") == pytest.approx(0.60e-9, abs=5e-12)
    assert ns(figures, "input_first_open_ns") == pytest.approx(0.20e-9, abs=5e-12)
    assert ns(figures, "input_first_close_ns") == pytest.approx(0.15e-9, abs=5e-12)
    assert ns(figures, "reset_margin_ns") == pytest.approx(1.70e-9, abs=5e-12)
    assert ns(figures, "p2_margin_ns") == pytest.approx(3.70e-9, abs=5e-12)


def test_worst_clock_and_direction(tmp_path):
    # The return swap is slower on its closing side, and one clock opens its output pfet early.
    slow = dict(NOMINAL, in_close=1.9e-9, out_close_inverse=1.95e-9, out_close=2.2e-9)

    def to_chb(clock):
        if clock == 6:
            return dict(NOMINAL, in_open=0.5e-9, out_open_inverse=0.55e-9)
        return NOMINAL

    figures, log = run(tmp_path, phases(to_chb, slow))
    assert figures["toggles"] == 8
    assert ns(figures, "swap_start_ns") == pytest.approx(0.40e-9, abs=5e-12)
    assert ns(figures, "swap_delay_ns") == pytest.approx(2.20e-9, abs=5e-12)
    assert ns(figures, "top_plate_margin_ns") == pytest.approx(0.55e-9, abs=5e-12)
    assert ns(figures, "input_first_open_ns") == pytest.approx(0.05e-9, abs=5e-12)
    assert ns(figures, "input_first_close_ns") == pytest.approx(0.05e-9, abs=5e-12)
    assert ns(figures, "reset_margin_ns") == pytest.approx(0.80e-9, abs=5e-12)
    assert ns(figures, "p2_margin_ns") == pytest.approx(2.80e-9, abs=5e-12)


def test_output_switch_first_is_negative(tmp_path):
    swapped = dict(NOMINAL, in_close=1.25e-9, out_close_inverse=1.1e-9)
    figures, log = run(tmp_path, phases(swapped))
    assert ns(figures, "input_first_close_ns") == pytest.approx(-0.15e-9, abs=5e-12)
    assert ns(figures, "input_first_open_ns") == pytest.approx(0.20e-9, abs=5e-12)


def test_swap_on_p1_rise(tmp_path):
    figures, log = run(tmp_path, phases(NOMINAL, on_rise=True))
    assert figures["toggles"] == 8
    assert ns(figures, "top_plate_margin_ns") == pytest.approx(-159.2e-9, abs=5e-12)
    assert ns(figures, "swap_start_ns") == pytest.approx(-159.4e-9, abs=5e-12)
    assert ns(figures, "swap_delay_ns") < 0


# MISSING AND GARBLED INPUT

TIMING = ["swap_start_ns", "swap_delay_ns", "top_plate_margin_ns", "input_first_open_ns",
          "input_first_close_ns", "reset_margin_ns", "p2_margin_ns"]


def test_chopper_that_stops_prints_no_timing(tmp_path):
    figures, log = run(tmp_path, phases(NOMINAL, stop_after=6))
    assert figures["toggles"] < 8
    for name in TIMING:
        assert name not in figures, name
    assert "no swap delays or top-plate margin printed" in log


def test_missing_net_prints_no_timing(tmp_path):
    figures, log = run(tmp_path, phases(NOMINAL, drop=("chbn",)))
    for name in TIMING:
        assert name not in figures, name
    assert "no such vector as 'v(xmod.chbn)'" in log
    assert "an opening edge was missed" in log
