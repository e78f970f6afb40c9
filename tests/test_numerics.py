import json
import tomllib

import pytest

from jurma import numerics
from jurma.runs import Run, RunError, check_options, collect, figure, parse_printed, toml_text

REFERENCE_FIGURES = {"dc_code": "0.50049", "error_pct": "0.049", "a1": "0.49871", "leak1": "-0.00189",
                     "coefficient": "0.99912", "code_inverse": "16"}


def run(corner="tt", options="", failure=None, **changed):
    figures = dict(REFERENCE_FIGURES, **{name: str(value) for name, value in changed.items()})
    return Run(name=f"{numerics.slug(options)}_{corner}", config="x.toml", bench="mod_dc", corner=corner,
               options=options, figures=figures, failure=failure, cpu_seconds=300.0)


def references():
    return {corner: run(corner, numerics.REFERENCE) for corner in numerics.CORNERS}


def test_distance_in_percent_of_full_scale_and_signed():
    gap = numerics.distance(run(dc_code=0.50080, leak1=-0.00223, coefficient=0.99812), run())
    assert gap["code_pct"] == pytest.approx(0.031)
    assert gap["leak1"] == pytest.approx(-3.4e-4)
    assert gap["coefficient"] == pytest.approx(-1e-3)
    assert gap["a1"] == pytest.approx(0)


def test_bounds_of_each_figure():
    assert numerics.outside(numerics.distance(run(dc_code=0.50064, leak1=-0.00181), run())) == []
    assert numerics.outside(numerics.distance(run(dc_code=0.50074), run())) == ["code_pct"]
    assert numerics.outside(numerics.distance(run(dc_code=0.50024), run())) == ["code_pct"]
    assert numerics.outside(numerics.distance(run(leak1=-0.00201), run())) == ["leak1"]
    assert numerics.outside(numerics.distance(run(coefficient=0.99800), run())) == ["coefficient"]


def test_an_option_must_hold_at_every_corner():
    good = [run(corner, "trtol=14") for corner in numerics.CORNERS]
    assert numerics.verdict(good, references()) == "yes"
    bad = [run("tt", "trtol=14"), run("ff_cold", "trtol=14", leak1=-0.0023)]
    assert numerics.verdict(bad, references()) == "no"


def test_record_lists_the_acceptable_options():
    runs = [run(corner, options) for options in (numerics.REFERENCE,) + numerics.CHOICES for corner in numerics.CORNERS]
    runs[-1].figures["leak1"] = "-0.0021"
    text = numerics.record(runs, "abc1234", 3)
    assert "Acceptable: the deck's own, trtol=14, bypass=1, trtol=14 bypass=1, trtol=10." in text


def test_a_failed_run_is_not_judged():
    runs = [run("tt", "bypass=1"), run("ff_cold", "bypass=1", failure="ngspice: timestep too small")]
    assert numerics.verdict(runs, references()).startswith("not judged: bypass_1_ff_cold: the run failed")


def test_garbled_figure_fails_clearly():
    with pytest.raises(RunError, match="figure leak1 reads 'none', which is not a number"):
        numerics.distance(run(leak1="none"), run())
    with pytest.raises(RunError, match=r"figure dc_code reads '0.49\.\.0.51'"):
        figure(run(dc_code="0.49..0.51"), "dc_code")


def test_missing_figure_fails_clearly():
    missing = run()
    del missing.figures["coefficient"]
    with pytest.raises(RunError, match="figure coefficient was not printed"):
        numerics.distance(missing, run())


def test_printed_line_and_failure_line():
    text = ("mod_dc tt incm=0.9 level=0.5: dc_code=0.50049, error_pct=0.049, leak1=-0.00189 and 5 more\n"
            "mod_dc ff_cold_incm_0.9_level_0.5: the post of bench mod_dc exited with 1: dc_code: y1 stuck; see x\n"
            "Not a sign-off. Configured netlists; runs in build/numerics/spec\n")
    printed = parse_printed(text, "mod_dc")
    assert printed["tt incm=0.9 level=0.5"]["leak1"] == "-0.00189"
    assert printed["ff_cold_incm_0.9_level_0.5"].startswith("the post of bench mod_dc exited")


def test_collect_reads_figures_and_checks_the_deck(tmp_path):
    (tmp_path / "trtol_14_tt.log").write_text("mod_dc tt_incm_0.9_level_0.5: dc_code=0.5008, leak1=-0.0022\n")
    (tmp_path / "trtol_14_tt.json").write_text(json.dumps({"exit": 0, "cpu_seconds": 240.0, "wall_seconds": 250.0}))
    folder = tmp_path / "trtol_14_tt" / "spec" / "mod_dc" / "tt_incm_0.9_level_0.5"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("title\n.option seed=1 trtol=14\n.option klu\n.end\n")
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                    "v1p_max             =  1.251286e+00 at=  5.216238e-05\nbitstream_file = 1\n")
    (folder / "post.log").write_text("dc_code = 0.500812\nresidual1 = 6.70383e-05\nrepeated = 1\nrepeated = 2\n")
    result = collect(Run(name="trtol_14_tt", config="x", bench="mod_dc", corner="tt", options="trtol=14"), tmp_path)
    assert result.failure is None and result.cpu_seconds == 240.0
    assert figure(result, "dc_code") == 0.500812 and figure(result, "leak1") == -0.0022
    assert figure(result, "v1p_max") == 1.251286 and figure(result, "residual1") == 6.70383e-05
    assert "Doing" not in result.figures
    with pytest.raises(RunError, match="figure repeated reads '1..2'"):
        figure(result, "repeated")
    (folder / "run.sp").write_text("title\n.option seed=1\n.option klu\n.end\n")
    result = collect(Run(name="trtol_14_tt", config="x", bench="mod_dc", corner="tt", options="trtol=14"), tmp_path)
    assert result.failure == "options not applied: the run's deck has no option trtol"


def test_deck_must_carry_exactly_the_options_asked():
    check_options(".option seed=1 reltol=1e-4 trtol=3.5\n.option klu\n", "reltol=1e-4 trtol=3.5")
    with pytest.raises(RunError, match="sets trtol=7, not 3.5"):
        check_options(".option seed=1 reltol=1e-4 trtol=7\n", "reltol=1e-4 trtol=3.5")
    with pytest.raises(RunError, match="also sets bypass"):
        check_options(".option seed=1 bypass=1\n", "")


def test_configuration_carries_the_options_and_corners():
    text = numerics.configuration("trtol=14 bypass=1")
    document = tomllib.loads(text)
    assert document["spice"]["options"] == "trtol=14 bypass=1"
    assert [corner["name"] for corner in document["corner"]] == ["tt", "ff_cold"]
    assert document["corner"][1]["temp"] == -40 and document["corner"][1]["process"] == "ff"
    assert [bench["name"] for bench in document["bench"]] == ["mod_dc"]
    assert "spice" not in tomllib.loads(numerics.configuration(""))


def test_toml_text_round_trip():
    document = {"kind": "models", "models": {"no_liberty": 'a "quoted" reason'},
                "corner": [{"name": "tt", "vdd": 1.8, "temp": 27}], "library": {"cells": ["a", "b"]}}
    assert tomllib.loads(toml_text(document)) == document


def test_record_names_the_commit_and_every_run():
    runs = []
    for options in (numerics.REFERENCE,) + numerics.CHOICES:
        for corner in numerics.CORNERS:
            runs.append(run(corner, options))
    runs[3].failure = "ngspice: timestep too small"
    runs[4].figures["dc_code"] = "0.50100"
    text = numerics.record(runs, "abc1234", 3)
    assert "commit abc1234" in text
    assert "| the deck's own | ff_cold | none | none | none | none | none | 5.0 |" in text
    assert "| trtol=14 | tt | +0.0490 | 0.49871 | -1.890e-03 | 0.99912 | 16 | 5.0 | +0.0510 |" in text
    assert "| trtol=14 | 1.00 | none | no |" in text
    assert "Acceptable: bypass=1, trtol=14 bypass=1, trtol=10, chgtol=1e-13." in text
    assert "- deck_ff_cold: ngspice: timestep too small" in text
