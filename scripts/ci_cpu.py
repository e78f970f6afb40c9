"""CPU time of every ngspice process of a CI run, summed by configuration and bench.

    python3 scripts/ci_cpu.py watch build/ci_cpu.json      # beside .ci/run; stop it when CI ends
    python3 scripts/ci_cpu.py table build/ci_cpu.json      # Markdown table for doc/runs/ci_cpu.md

watch reads /proc every 3 s and keeps, for each ngspice process, the largest user plus system
time seen, so a run shorter than 3 s may show as 0. table groups the processes by the run folder
that signoff gave them (build/signoff/CONFIG/spec/BENCH/... or .../faults/NAME/...). A command
bench runs its own decks from its run folder, so a deck named without a folder is recorded with the
process's working folder, and each of its decks is listed under the bench.
"""

import collections
import json
import os
import re
import sys
import time

PERIOD_S = 3


def watch(path):
    tick = os.sysconf("SC_CLK_TCK")
    seen = {}
    while True:
        for pid in os.listdir("/proc"):
            if not pid.isdigit():
                continue
            try:
                command = open(f"/proc/{pid}/cmdline", "rb").read().split(b"\0")
                if not command or not command[0].endswith(b"ngspice"):
                    continue
                fields = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()
            except OSError:
                continue            # the process ended between listing and reading
            cpu = (int(fields[11]) + int(fields[12])) / tick
            arguments = [part.decode(errors="replace") for part in command[1:] if part]
            if arguments and arguments[-1].endswith(".sp") and "/" not in arguments[-1]:
                try:
                    arguments[-1] = os.path.join(os.readlink(f"/proc/{pid}/cwd"), arguments[-1])
                except OSError:
                    continue
            key = pid + "|" + " ".join(arguments)
            seen[key] = max(seen.get(key, 0.0), cpu)
        with open(path + ".part", "w") as out:
            json.dump(seen, out)
        os.replace(path + ".part", path)
        time.sleep(PERIOD_S)


def group(seen):
    """{(configuration, bench): [runs, CPU seconds, longest run's CPU seconds]}"""
    by = collections.defaultdict(lambda: [0, 0.0, 0.0])
    for key, cpu in seen.items():
        command = key.split("|", 1)[1]
        found = re.search(r"build/signoff/([^/]+)/(spec|faults?)/(.*?)/([^/\s]+)\.sp", command)
        if found:
            configuration, kind, rest, deck = found.groups()
            bench = rest.split("/")[-2] if kind == "spec" else "fault " + rest.split("/")[0]
            if deck != "run":
                bench += f" ({deck})"
        else:
            configuration, bench = "other", re.sub(r"\s+", " ", command)[:60]
        entry = by[(configuration, bench)]
        entry[0] += 1
        entry[1] += cpu
        entry[2] = max(entry[2], cpu)
    return by


def table(seen):
    by = group(seen)
    lines = ["| Configuration | Bench | Runs | CPU min | Longest run, min |", "|---|---|---|---|---|"]
    for (configuration, bench), (runs, cpu, longest) in sorted(by.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {configuration} | {bench} | {runs} | {cpu / 60:.1f} | {longest / 60:.1f} |")
    total = sum(entry[1] for entry in by.values())
    lines.append(f"| all | | {sum(entry[0] for entry in by.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2 or argv[0] not in ("watch", "table"):
        sys.exit(__doc__)
    if argv[0] == "watch":
        watch(argv[1])
    try:
        seen = json.load(open(argv[1]))
    except (OSError, ValueError) as problem:
        sys.exit(f"ci_cpu: cannot read {argv[1]}: {problem}")
    if not seen:
        sys.exit(f"ci_cpu: {argv[1]} holds no ngspice process")
    print(table(seen))


if __name__ == "__main__":
    main(sys.argv[1:])
