"""Whole-modulator runs that CI leaves out: the DC window at ss_hot and ff_cold, the input common-mode ends."""

import argparse
import sys
from pathlib import Path

from jurma.runs import Run, RunError, execute_or_reread, figure, run_folder

BENCH = "mod_dc"
CROSSED = "signoff/crossed.toml"
PROJECT = "signoff/jurma.toml"
WINDOW_CORNERS = ("ff_cold", "ss_hot")
WINDOW_LEVELS = (-0.5, 0.0, 0.5)
INPUT_CM = 0.9
ENDS_CORNERS = ("ss_cold", "ff_hot")
ENDS_LEVELS = (-0.5, 0.5)
ENDS_INPUT_CM = (0.8, 1.0)
REFUSED = "stage fit refused"

# figure, heading, format; the stage figures are refused at 0 FS, where stage 1 idles at fs/2
COLUMNS = (
    ("error_pct", "DC code error (%FS)", "{:+.4f}"),
    ("summing_min", "Summing node min (V)", "{:.3f}"),
    ("summing_max", "Summing node max (V)", "{:.3f}"),
    ("leak1", "leak1", "{:+.2e}"),
    ("a1", "a1", "{:.5f}"),
    ("code_inverse", "Code of 1/c", "{:.0f}"),
    ("residual1", "Residual 1 (FS)", "{:.2e}"),
    ("residual2", "Residual 2 (FS)", "{:.2e}"),
    ("power_uw", "Power (uW)", "{:.0f}"),
)
STAGE_FIGURES = ("leak1", "a1", "code_inverse", "residual1", "residual2")


def signed(level):
    return f"{level:+g}" if level else "0"


def plan():
    """Every run, ff_cold first since it takes longest."""
    runs = []
    for corner in WINDOW_CORNERS:
        for level in WINDOW_LEVELS:
            runs.append(Run(name=f"{corner}_level_{level:g}", config=CROSSED, bench=BENCH, corner=corner,
                            at={"level": level, "incm": INPUT_CM}))
    for corner in ENDS_CORNERS:
        for incm in ENDS_INPUT_CM:
            for level in ENDS_LEVELS:
                runs.append(Run(name=f"{corner}_incm_{incm:.1f}_level_{level:g}", config=PROJECT, bench=BENCH,
                                corner=corner, at={"level": level, "incm": incm}))
    return runs


def refused(run, root):
    """Whether the run's post script refused the stage fit, which it does at 0 FS."""
    try:
        folder = run_folder(root / run.name, run)
    except RunError:
        return False
    return any(REFUSED in path.read_text() for path in folder.glob("*.log"))


def row(run, root):
    """Table cells of one run, and the problems that make the record incomplete."""
    where = [run.corner, signed(run.at["level"]), f"{run.at['incm']:.1f}"]
    cpu = f"{run.cpu_seconds / 60:.1f}" if run.cpu_seconds else "none"
    if run.failure:
        return where + ["none"] * len(COLUMNS) + [cpu, f"failed: {run.failure}"], [f"{run.name}: {run.failure}"]
    cells, notes, problems = [], [], []
    stage_refused = refused(run, root)
    for name, _, form in COLUMNS:
        if name in STAGE_FIGURES and name not in run.figures and stage_refused:
            cells.append("refused")
            continue
        try:
            cells.append(form.format(figure(run, name)))
        except RunError as error:
            cells.append("unreadable")
            notes.append(str(error))
            problems.append(str(error))
    if stage_refused:
        notes.insert(0, "stage fit refused")
    if run.missed:
        notes.append("rows missed at this corner: " + ", ".join(run.missed))
    return where + cells + [cpu, "; ".join(notes)], problems


def words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in rows])


def record(runs, root, commit, jobs):
    rows, problems = [], []
    for run in runs:
        cells, trouble = row(run, root)
        rows.append(cells)
        problems += trouble
    header = ["Corner", "Level (FS)", "Input CM (V)"] + [heading for _, heading, _ in COLUMNS] + ["CPU (min)", "Note"]
    text = "\n".join([
        "# Whole-modulator sweep",
        "",
        f"These are the `{BENCH}` runs that CI leaves out. At {' and '.join(WINDOW_CORNERS)} the whole DC window "
        f"is run at {words([signed(level) for level in WINDOW_LEVELS])} FS with a {INPUT_CM} V input common "
        f"mode, and at {' and '.join(ENDS_CORNERS)} both ends of the input common-mode range "
        f"({words([f'{incm:.1f}' for incm in ENDS_INPUT_CM])} V) at {words([signed(level) for level in ENDS_LEVELS])} "
        "FS. The stage fit cannot separate v1 from y1 "
        "at 0 FS, where stage 1 idles at fs/2, so it is refused there.",
        "",
        f"The runs were made by `make sweep` at commit {commit}, at most {jobs} at once. The CPU time is that "
        "of `signoff sim` and every process it started, the post script among them.",
        "",
        table(header, rows),
        "",
    ])
    return text, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once (default 3)")
    parser.add_argument("--out", default="build/sweep", help="folder of the runs")
    parser.add_argument("--record", default="doc/runs/sweep.md", help="where the table is written")
    parser.add_argument("--only", nargs="+", metavar="RUN", help="these runs alone, for example ss_hot_level_0.5")
    parser.add_argument("--rewrite", action="store_true", help="write the record from the runs already in --out")
    args = parser.parse_args(argv)
    root = Path(args.out)
    runs = plan()
    if args.only:
        unknown = sorted(set(args.only) - {run.name for run in runs})
        if unknown:
            sys.exit(f"sweep: no run named {', '.join(unknown)}; the runs are {', '.join(run.name for run in runs)}")
        runs = [run for run in runs if run.name in args.only]

    try:
        commit = execute_or_reread(runs, root, args.jobs, args.rewrite)
    except (RunError, OSError) as error:
        sys.exit(f"sweep: {error}")

    text, problems = record(runs, root, commit, args.jobs)
    Path(args.record).write_text(text)
    print(text)
    if problems:
        sys.exit("sweep: the record is incomplete:\n" + "\n".join(problems))


if __name__ == "__main__":
    main()
