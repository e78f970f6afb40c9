"""Numerical error of mod_dc's DC code and stage fits, and the time-step options judged against it."""

import argparse
import sys
from pathlib import Path

from jurma.runs import Run, RunError, execute_or_reread, figure, read_toml, toml_text

PROJECT = "signoff/jurma.toml"
CORNER_FILES = ("signoff/jurma.limits.toml", "signoff/crossed.toml")
BENCH = "mod_dc"
CORNERS = ("tt", "ff_cold")
LEVEL = 0.5
INPUT_CM = 0.9
REFERENCE = "reltol=1e-4 trtol=3.5"
CHOICES = ("", "trtol=14", "bypass=1", "trtol=14 bypass=1", "trtol=10", "chgtol=1e-13")
MINUTES = 240           # signoff's time-out; the reference at ff_cold runs about three times as long as the deck

# ACCEPTANCE
# distance to the reference at every corner
CODE_BOUND_PCT = 0.02
LEAK_BOUND = 1e-4
COEFFICIENT_BOUND = 1e-3


def slug(options):
    return options.replace("=", "_").replace(" ", "_") if options else "deck"


def label(options):
    if options == REFERENCE:
        return f"reference ({options})"
    return options or "the deck's own"


def find_corner(name):
    for path in CORNER_FILES:
        for corner in read_toml(path).get("corner", []):
            if corner["name"] == name:
                return corner
    raise RunError(f"corner {name} is in none of {', '.join(CORNER_FILES)}")


def configuration(options):
    """A configuration that runs mod_dc as the project does, at this task's corners, with these options."""
    limits = read_toml(CORNER_FILES[0])
    project = read_toml(PROJECT)
    (bench,) = [entry for entry in project["bench"] if entry["name"] == BENCH]
    document = {
        "kind": limits["kind"],
        "kit": limits["kit"],
        "models": limits["models"],
        "corner": [find_corner(name) for name in CORNERS],
        "library": project["library"],
        "cell": project["cell"],
        "bench": [dict(bench, minutes=MINUTES)],
    }
    if options:
        document["spice"] = {"options": options}
    return toml_text(document)


def plan(root):
    """Every run, the references first and ff_cold first within each group, since they take longest."""
    runs = []
    for options in (REFERENCE,) + CHOICES:
        for corner in CORNERS:
            runs.append(Run(name=f"{slug(options)}_{corner}", config=str(root / f"{slug(options)}.toml"),
                            bench=BENCH, corner=corner, at={"level": LEVEL, "incm": INPUT_CM}, options=options))
    return sorted(runs, key=lambda run: (run.options != REFERENCE, run.corner != "ff_cold"))


# DISTANCE AND ACCEPTANCE
def distance(run, reference):
    """Each figure of a run less the reference's at the same corner, the code in %FS."""
    return {
        "code_pct": 100 * (figure(run, "dc_code") - figure(reference, "dc_code")),
        "a1": figure(run, "a1") - figure(reference, "a1"),
        "leak1": figure(run, "leak1") - figure(reference, "leak1"),
        "coefficient": figure(run, "coefficient") - figure(reference, "coefficient"),
    }


def outside(gap):
    """Names of the figures whose distance exceeds its bound; none for an acceptable run."""
    bounds = {"code_pct": CODE_BOUND_PCT, "leak1": LEAK_BOUND, "coefficient": COEFFICIENT_BOUND}
    return [name for name, bound in bounds.items() if abs(gap[name]) > bound]


def verdict(runs, references):
    """'yes', 'no', or why an option cannot be judged, from its runs at every corner."""
    failing = []
    for run in runs:
        try:
            failing += outside(distance(run, references[run.corner]))
        except RunError as error:
            return f"not judged: {error}"
    return "no" if failing else "yes"


# RECORD
BOUND_NAMES = {"code_pct": "code", "leak1": "leak1", "coefficient": "c"}


def cells(run, reference):
    """Table cells of one run: its figures, CPU time, distances and whether it is within the bounds."""
    cpu = f"{run.cpu_seconds / 60:.1f}" if run.cpu_seconds else "none"
    try:
        own = [f"{figure(run, 'error_pct'):+.4f}", f"{figure(run, 'a1'):.5f}",
               f"{figure(run, 'leak1'):+.3e}", f"{figure(run, 'coefficient'):.5f}",
               f"{figure(run, 'code_inverse'):.0f}"]
    except RunError as error:
        return ["none"] * 5 + [cpu] + ["none"] * 4 + [f"failed: {error}"]
    if run is reference:
        return own + [cpu] + ["0"] * 4 + ["reference"]
    try:
        gap = distance(run, reference)
    except RunError as error:
        return own + [cpu] + ["none"] * 4 + [f"no reference: {error}"]
    far = outside(gap)
    judged = "no, " + " and ".join(BOUND_NAMES[name] for name in far) if far else "yes"
    return own + [cpu, f"{gap['code_pct']:+.4f}", f"{gap['a1']:+.1e}", f"{gap['leak1']:+.1e}",
                  f"{gap['coefficient']:+.1e}", judged]


def exponent(value):
    return f"{value:.0e}".replace("e-0", "e-")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def record(runs, commit, jobs):
    references = {run.corner: run for run in runs if run.options == REFERENCE}
    by_options = {}
    for run in runs:
        by_options.setdefault(run.options, []).append(run)
    run_rows = []
    option_rows = []
    for options in (REFERENCE,) + CHOICES:
        for run in sorted(by_options[options], key=lambda run: CORNERS.index(run.corner)):
            run_rows.append([label(options), run.corner] + cells(run, references[run.corner]))
        if options == REFERENCE:
            continue
        ratios = []
        for corner in CORNERS:
            (run,) = [run for run in by_options[options] if run.corner == corner]
            (deck,) = [deck for deck in by_options[""] if deck.corner == corner]
            usable = run.cpu_seconds and deck.cpu_seconds and not run.failure and not deck.failure
            ratios.append(f"{run.cpu_seconds / deck.cpu_seconds:.2f}" if usable else "none")
        option_rows.append([label(options)] + ratios + [verdict(by_options[options], references)])
    failed = [run for run in runs if run.failure]
    acceptable = [row[0] for row in option_rows if row[-1] == "yes"]
    summary = (f"Acceptable: {', '.join(acceptable)}." if acceptable else "No option is acceptable.")
    lines = [
        "# Numerical error of the DC code",
        "",
        f"We measure how far the time step moves the whole-modulator bench's results. Every run is `{BENCH}` "
        f"(308 clocks, extracted first integrator) at {LEVEL:+g} FS with a {INPUT_CM} V input common mode, at "
        f"{' and '.join(CORNERS)}, and the runs differ only in their `[spice] options`. The reference runs with "
        f"`{REFERENCE}`. A distance is the run's figure less the "
        "reference's at the same corner.",
        "",
        f"An option is acceptable when at every corner it stays within {CODE_BOUND_PCT} %FS of the reference on "
        f"the windowed DC code, {exponent(LEAK_BOUND)} on leak1 and {exponent(COEFFICIENT_BOUND)} on c. "
        "The distance in a1 is recorded and not judged.",
        "",
        f"The runs were made by `make numerics` at commit {commit}, at most {jobs} at once. The CPU time is that "
        "of `signoff sim` and every process it started, the post script among them. It depends on what else "
        "runs on the machine, so it compares best within one record. Each run's deck was checked for its options.",
        "",
        "## Runs",
        "",
        table(["Options", "Corner", "Code error (%FS)", "a1", "leak1", "c", "Code of 1/c", "CPU (min)",
               "Code distance (%FS)",
               "a1 distance", "leak1 distance", "c distance", "Within bounds"], run_rows),
        "",
        "## Options",
        "",
        table(["Options"] + [f"CPU time over the deck's, {corner}" for corner in CORNERS] + ["Acceptable"],
              option_rows),
        "",
        summary,
        "",
    ]
    if failed:
        lines += ["## Failed runs", ""] + [f"- {run.name}: {run.failure}" for run in failed] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once (default 3)")
    parser.add_argument("--out", default="build/numerics", help="folder of the configurations and runs")
    parser.add_argument("--record", default="doc/runs/numerics.md", help="where the table is written")
    parser.add_argument("--rewrite", action="store_true", help="write the record from the runs already in --out")
    args = parser.parse_args(argv)
    root = Path(args.out)
    runs = plan(root)

    def configurations():
        for options in (REFERENCE,) + CHOICES:
            (root / f"{slug(options)}.toml").write_text(configuration(options))

    try:
        commit = execute_or_reread(runs, root, args.jobs, args.rewrite, configurations)
    except (RunError, OSError) as error:
        sys.exit(f"numerics: {error}")

    text = record(runs, commit, args.jobs)
    Path(args.record).write_text(text)
    print(text)
    failed = [run.name for run in runs if run.failure]
    if failed:
        sys.exit(f"numerics: {len(failed)} runs failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
