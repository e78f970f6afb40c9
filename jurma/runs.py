"""Bench runs through signoff sim, with the figures they printed and the CPU time they took."""

import json
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

SIGNOFF = os.environ.get("SIGNOFF", "signoff")
MISSED = re.compile(r"^row (\w+), missed", re.M)
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)")
ELIDED = re.compile(r" and \d+ more$")
LOGS = ("run.log", "post.log")

# Options that set the time step or the convergence test. A run must carry exactly the ones asked of it.
STEP_OPTIONS = ("reltol", "abstol", "vntol", "chgtol", "trtol", "bypass", "method", "maxord", "itl4")


class RunError(ValueError):
    pass


@dataclass
class Run:
    name: str                   # folder and log name
    config: str
    bench: str
    corner: str
    at: dict = field(default_factory=dict)
    options: str = None         # options the run's deck must carry, when checked
    schematic: bool = False
    figures: dict = field(default_factory=dict)
    failure: str = None
    missed: list = field(default_factory=list)    # rows of the configuration that the run missed
    cpu_seconds: float = None
    wall_seconds: float = None


# PRINTED FIGURES
def parse_printed(text, bench):
    """What signoff sim printed for each run of bench: a dict of figure texts, or the failure text."""
    runs = {}
    prefix = bench + " "
    for line in text.splitlines():
        if not line.startswith(prefix) or ": " not in line:
            continue
        name, rest = line[len(prefix):].split(": ", 1)
        rest = ELIDED.sub("", rest)
        matches = [FIGURE.match(item) for item in rest.split(", ")]
        if all(matches):
            runs[name] = {match.group(1): match.group(2) for match in matches}
        else:
            runs[name] = rest
    return runs


def logged_figures(folder):
    """Figures that a run's deck and post script printed as 'name = value', in full precision.

    signoff sim shortens its own line after some thirty figures, so the run folder's logs are read
    as well. A name printed twice with different values is kept as a range, which is no number.
    """
    values = {}
    for log in LOGS:
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            match = LOG_FIGURE.match(line)
            if match:
                values.setdefault(match.group(1), []).append(match.group(2))
    return {name: texts[0] if len(set(texts)) == 1 else f"{texts[0]}..{texts[-1]}"
            for name, texts in values.items()}


def figure(run, name):
    """One printed figure as a number, or a RunError that says what is wrong with it."""
    if run.failure:
        raise RunError(f"{run.name}: the run failed ({run.failure})")
    if name not in run.figures:
        raise RunError(f"{run.name}: figure {name} was not printed")
    text = run.figures[name]
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{run.name}: figure {name} reads {text!r}, which is not a number") from None
    if value != value:
        raise RunError(f"{run.name}: figure {name} is not a number")
    return value


# DECK OPTIONS
def deck_options(deck_text):
    """Options of every .option line of a deck, by name, lower case."""
    options = {}
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".option", ".options"):
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            options[name.lower()] = value
    return options


def check_options(deck_text, wanted):
    """Raise unless the deck sets exactly the wanted time-step options, with their values."""
    found = deck_options(deck_text)
    asked = deck_options(".option " + wanted)
    for name, value in asked.items():
        if name not in found:
            raise RunError(f"the run's deck has no option {name}")
        if found[name] != value:
            raise RunError(f"the run's deck sets {name}={found[name]}, not {value}")
    extra = sorted(name for name in found if name in STEP_OPTIONS and name not in asked)
    if extra:
        raise RunError(f"the run's deck also sets {', '.join(extra)}")


# RUNNING
def command(run, out):
    words = [SIGNOFF, "sim", run.config, run.bench, "--corner", run.corner, "--samples", "0", "--out", str(out)]
    for name, value in run.at.items():
        words += ["--at", f"{name}={value}"]
    if run.schematic:
        words.append("--schematic")
    return words


def run_folder(out, run):
    """The one folder of the bench's run under a signoff sim output folder."""
    folders = sorted(path for path in (out / "spec" / run.bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise RunError(f"{out}: expected one run folder of {run.bench}, found {len(folders)}")
    return folders[0]


def execute(run, root):
    """Run one bench at one corner, keep its output and CPU time in root, and read its result.

    The CPU time is that of signoff sim and every process it waited for, ngspice and the post
    script among them, taken from the kernel's account when signoff sim is reaped.
    """
    root.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(root / f"{run.name}.log", "w") as handle:
        process = subprocess.Popen(command(run, root / run.name), stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    account = {"exit": process.returncode, "cpu_seconds": usage.ru_utime + usage.ru_stime,
               "wall_seconds": time.monotonic() - started}
    (root / f"{run.name}.json").write_text(json.dumps(account, indent=1) + "\n")
    return collect(run, root)


def collect(run, root):
    """Fill in a run's figures or its failure, and its CPU time, from what execute left in root."""
    account_path = root / f"{run.name}.json"
    log = root / f"{run.name}.log"
    if not account_path.exists() or not log.exists():
        raise RunError(f"{root}: no record of run {run.name}")
    account = json.loads(account_path.read_text())
    run.cpu_seconds = account["cpu_seconds"]
    run.wall_seconds = account["wall_seconds"]
    run.figures, run.failure = {}, None
    text = log.read_text()
    printed = list(parse_printed(text, run.bench).values())
    if len(printed) != 1:
        last = next((line for line in reversed(text.splitlines()) if line.strip()), "nothing")
        run.failure = (f"signoff sim printed {len(printed)} result lines and exited {account['exit']}, "
                       f"last saying {last!r}; see {log}")
    elif isinstance(printed[0], str):
        run.failure = printed[0]
    # signoff sim judges every row of the bench at the corner it is given, the rows of other corners
    # too, and exits 1 when one is missed; such a run still printed all its figures
    run.missed = MISSED.findall(text)
    if not run.failure and account["exit"] != 0 and not (account["exit"] == 1 and run.missed):
        run.failure = f"signoff sim exited {account['exit']}; see {log}"
    if run.failure:
        return run
    try:
        folder = run_folder(root / run.name, run)
        if run.options is not None:
            check_options((folder / "run.sp").read_text(), run.options)
    except (RunError, OSError) as error:
        run.failure = f"options not applied: {error}" if run.options is not None else str(error)
        return run
    run.figures = dict(printed[0], **logged_figures(folder))
    return run


def execute_all(runs, root, jobs):
    """Every run, at most jobs at once, in the order given."""
    def one(run):
        execute(run, root)
        state = f"failed: {run.failure}" if run.failure else "done"
        print(f"{run.name}: {state} ({run.cpu_seconds / 60:.1f} CPU-minutes)", flush=True)
        return run
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs))


# COMMIT
def commit_name(root="."):
    """The checked-out commit, marked when tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    name = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        name += " with uncommitted changes"
    return name


# CONFIGURATIONS
def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_text(document):
    """TOML of a document of plain keys, tables and arrays of tables, in the order given."""
    def is_array_of_tables(value):
        return isinstance(value, list) and bool(value) and isinstance(value[0], dict)

    def body(table):
        return "\n".join(f"{name} = {toml_value(item)}" for name, item in table.items())

    plain = {key: value for key, value in document.items()
             if not isinstance(value, dict) and not is_array_of_tables(value)}
    parts = [body(plain)] if plain else []
    for key, value in document.items():
        if isinstance(value, dict):
            parts.append(f"[{key}]\n" + body(value))
        elif is_array_of_tables(value):
            parts += [f"[[{key}]]\n" + body(entry) for entry in value]
    return "\n\n".join(parts) + "\n"


def execute_or_reread(runs, root, jobs, rewrite, prepare=None):
    """Make every run and note the commit in root, or with rewrite read again the runs already there.

    prepare, if given, writes what the runs need into root before they start.
    """
    if rewrite:
        for run in runs:
            try:
                collect(run, root)
            except RunError as error:
                run.failure = str(error)
        return (root / "commit").read_text().strip()
    commit = commit_name()
    root.mkdir(parents=True, exist_ok=True)
    (root / "commit").write_text(commit + "\n")
    if prepare is not None:
        prepare()
    execute_all(runs, root, jobs)
    return commit
