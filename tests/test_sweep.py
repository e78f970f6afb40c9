import json

from jurma import sweep
from jurma.runs import Run, collect

PRINTED = ("dc_code=0.49951, error_pct=-0.049, bias_settle_us=2.6, power_uw=447.2, summing_min=0.151, "
           "summing_max=0.612, a1=0.49871, leak1=6e-05, alternating1=1.2e-05, code_inverse=16, "
           "coefficient=0.99912, residual1=9.1e-05, residual2=8.8e-05, fit_error_pct=-0.031")
WITHOUT_FIT = "dc_code=0.0001, error_pct=0.01, power_uw=440.0, summing_min=0.2, summing_max=0.5"


def leave_run(root, name, printed, exit_status=0, post="", rows=""):
    """The log, account and run folder that execute leaves for one run."""
    run = next(run for run in sweep.plan() if run.name == name)
    (root / f"{name}.log").write_text(f"mod_dc {name}: {printed}\n{rows}Not a sign-off.\n")
    (root / f"{name}.json").write_text(json.dumps({"exit": exit_status, "cpu_seconds": 540.0, "wall_seconds": 600.0}))
    folder = root / name / "spec" / "mod_dc" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    return collect(run, root)


def test_plan_covers_both_parts():
    runs = {run.name: run for run in sweep.plan()}
    assert len(runs) == 14
    assert runs["ff_cold_level_0"].config == sweep.CROSSED and runs["ff_cold_level_0"].at == {"level": 0.0, "incm": 0.9}
    assert runs["ss_cold_incm_0.8_level_-0.5"].config == sweep.PROJECT
    assert runs["ff_hot_incm_1.0_level_0.5"].at == {"level": 0.5, "incm": 1.0}
    assert next(iter(runs)).startswith("ff_cold")


def test_row_of_a_run(tmp_path):
    run = leave_run(tmp_path, "ss_hot_level_0.5", PRINTED)
    cells, problems = sweep.row(run, tmp_path)
    assert cells == ["ss_hot", "+0.5", "0.9", "-0.0490", "0.151", "0.612", "+6.00e-05", "0.49871", "16",
                     "9.10e-05", "8.80e-05", "447", "9.0", ""]
    assert problems == []


def test_refused_fit_at_zero(tmp_path):
    run = leave_run(tmp_path, "ss_hot_level_0", WITHOUT_FIT,
                    post="stage fit refused, no stage figures: stage 1: v1 is collinear with y1\n")
    cells, problems = sweep.row(run, tmp_path)
    assert cells[6:11] == ["refused"] * 5 and cells[-1] == "stage fit refused" and problems == []


def test_missing_fit_figures_are_a_problem(tmp_path):
    run = leave_run(tmp_path, "ss_hot_level_0.5", WITHOUT_FIT)
    cells, problems = sweep.row(run, tmp_path)
    assert cells[6] == "unreadable" and "figure leak1 was not printed" in problems[0]


def test_garbled_figure_is_a_problem(tmp_path):
    run = leave_run(tmp_path, "ss_hot_level_0.5", PRINTED.replace("summing_min=0.151", "summing_min=none"))
    cells, problems = sweep.row(run, tmp_path)
    assert cells[4] == "unreadable" and problems == [
        "ss_hot_level_0.5: figure summing_min reads 'none', which is not a number"]


def test_failed_run_is_a_row(tmp_path):
    run = leave_run(tmp_path, "ff_cold_level_-0.5", "the post of bench mod_dc exited with 1: dc_code: y1 holds "
                    "one value for the last 40 clocks; see post.log", exit_status=1)
    cells, problems = sweep.row(run, tmp_path)
    assert cells[3:12] == ["none"] * 9
    assert cells[-1].startswith("failed: the post of bench mod_dc exited with 1")
    assert len(problems) == 1


def test_run_that_missed_a_row_of_another_corner_keeps_its_figures(tmp_path):
    rows = ("row dc_error, met on the schematic: -0.049 %FS (at least -0.5, at most 0.5) at ff_hot\n"
            "row power, missed on the schematic: 663.5 uW (at most 550) at ff_hot\n")
    run = leave_run(tmp_path, "ff_hot_incm_0.8_level_-0.5", PRINTED, exit_status=1, rows=rows)
    cells, problems = sweep.row(run, tmp_path)
    assert run.failure is None and run.missed == ["power"]
    assert cells[3] == "-0.0490" and cells[-1] == "rows missed at this corner: power" and problems == []


def test_exit_one_without_a_missed_row_is_a_failure(tmp_path):
    run = leave_run(tmp_path, "ff_hot_incm_0.8_level_-0.5", PRINTED, exit_status=1)
    assert run.failure.startswith("signoff sim exited 1")


def test_silent_run_is_a_row(tmp_path):
    run = Run(name="ff_hot_incm_0.8_level_0.5", config=sweep.PROJECT, bench="mod_dc", corner="ff_hot",
              at={"level": 0.5, "incm": 0.8})
    (tmp_path / f"{run.name}.log").write_text("SIGNOFF ERROR: there is no corner ff_hot\n")
    (tmp_path / f"{run.name}.json").write_text(json.dumps({"exit": 2, "cpu_seconds": 1.0, "wall_seconds": 1.0}))
    cells, problems = sweep.row(collect(run, tmp_path), tmp_path)
    assert "printed 0 result lines and exited 2" in cells[-1] and "no corner ff_hot" in cells[-1]


def test_record_names_the_commit(tmp_path):
    run = leave_run(tmp_path, "ss_hot_level_0.5", PRINTED)
    text, problems = sweep.record([run], tmp_path, "abc1234", 3)
    assert "commit abc1234" in text and "| ss_hot | +0.5 | 0.9 | -0.0490 |" in text and not problems
