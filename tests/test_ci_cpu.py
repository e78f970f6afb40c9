"""Tests of the CI CPU-time table."""

import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ci_cpu  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ci_cpu.py"


def test_groups_by_configuration_and_bench():
    seen = {
        "11|-b /x/build/signoff/jurma/spec/mod_dc/tt_level_0.5/run.sp": 600.0,
        "12|-b /x/build/signoff/jurma/spec/mod_dc/ss_cold_level_0.5/run.sp": 900.0,
        "13|-b /x/build/signoff/crossed/spec/stage1/ss_hot/run.sp": 300.0,
        "14|-b /x/build/signoff/jurma/faults/chopclk_swapped/spec/chopclk/tt/run.sp": 30.0,
        "15|-b /x/build/signoff/jurma/spec/model/tt_sample_3/model_ota.sp": 20.0,
        "16|-b /x/build/signoff/crossed/spec/model/ff_cold/model_ota.sp": 25.0,
        "17|-b /x/build/signoff/jurma/spec/model/tt/model_stages.sp": 80.0,
    }
    by = ci_cpu.group(seen)
    assert by[("jurma", "mod_dc")] == [2, 1500.0, 900.0]
    assert by[("crossed", "stage1")] == [1, 300.0, 300.0]
    assert by[("jurma", "fault chopclk_swapped")] == [1, 30.0, 30.0]
    assert by[("jurma", "model (model_ota)")] == [1, 20.0, 20.0]
    assert by[("crossed", "model (model_ota)")] == [1, 25.0, 25.0]
    assert by[("jurma", "model (model_stages)")] == [1, 80.0, 80.0]
    # the longest run is the larger one in either order
    swapped = {key.replace("11|", "21|").replace("12|", "22|"): value for key, value in seen.items()}
    swapped = dict(reversed(list(swapped.items())))
    assert ci_cpu.group(swapped)[("jurma", "mod_dc")][2] == 900.0
    text = ci_cpu.table(seen)
    assert "| jurma | mod_dc | 2 | 25.0 | 15.0 |" in text
    assert text.splitlines()[-1] == "| all | | 7 | 32.6 | |"


def test_refuses_empty_or_garbled_record(tmp_path):
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({}))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    for path, message in ((empty, "holds no ngspice process"), (garbled, "cannot read"),
                          (tmp_path / "missing.json", "cannot read")):
        result = subprocess.run([sys.executable, str(SCRIPT), "table", str(path)], capture_output=True, text=True)
        assert result.returncode != 0
        assert message in result.stderr
