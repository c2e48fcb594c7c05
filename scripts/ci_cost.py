"""Cost of every bench of a signoff run, from the logs that its simulations leave.

    python3 ci_cost.py BUILD_DIR [TOTAL_CPU_MINUTES]

A run is a folder holding run.log (a deck) or command.log (a command bench). Its simulator logs
give the analyses, the operating points that needed gmin stepping (cold), the Newton iterations
and the time points, each taken as the last count that ngspice printed for a circuit before the
next one was loaded. An analysis whose operating point needed no gmin stepping was seeded by a
nodeset or continued from the point before. Its CPU time is the cpu_s figure that the deck or
the command printed. With the total of the whole CI run, the table
gains a line for what no bench log holds (layout, drc, lvs and pex, the unit tests, signoff).
"""

import os
import re
import sys
from collections import OrderedDict

COUNTS = ("analyses", "cold", "iterations", "points")
RUN_LOGS = ("run.log", "command.log")


class CostError(Exception):
    pass


def circuit_counts(text):
    """Analyses, cold operating points, Newton iterations and time points of one simulator log."""
    analyses = len(re.findall(r"(?m)^Doing analysis at TEMP", text))
    cold = len(re.findall(r"(?m)^Note: Starting dynamic gmin stepping", text))
    iterations = points = 0
    for segment in re.split(r"(?m)^Circuit: ", text)[1:]:
        found = re.findall(r"(?m)^Total iterations = (\d+)", segment)
        iterations += int(found[-1]) if found else 0
        found = re.findall(r"(?m)^Transient timepoints = (\d+)", segment)
        points += int(found[-1]) if found else 0
    return {"analyses": analyses, "cold": cold, "iterations": iterations, "points": points}


def run_cost(folder):
    """Counts over every simulator log of one run, and its CPU seconds (None if it printed none)."""
    totals = dict.fromkeys(COUNTS, 0)
    seconds = None
    for root, _, files in os.walk(folder):
        for name in sorted(files):
            if not name.endswith(".log") or name == "post.log":
                continue
            try:
                text = open(os.path.join(root, name), errors="replace").read()
            except OSError as error:
                raise CostError(f"cannot read {os.path.join(root, name)}: {error}") from error
            for key, value in circuit_counts(text).items():
                totals[key] += value
            if root == folder and name in RUN_LOGS:
                found = re.findall(r"(?m)^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", text)
                if found:
                    seconds = float(found[-1])
    return totals, seconds


def bench_of(folder, build):
    """(configuration, bench) of a run folder: the first part of its path and the part after spec."""
    parts = os.path.relpath(folder, build).split(os.sep)
    if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
        return None
    where = parts.index("spec")
    config = "/".join(parts[:where])
    return config, parts[where + 1]


def collect(build):
    if not os.path.isdir(build):
        raise CostError(f"no folder {build}")
    table = OrderedDict()
    for root, _, files in sorted(os.walk(build)):
        if not any(name in files for name in RUN_LOGS):
            continue
        key = bench_of(root, build)
        if key is None:
            continue
        counts, seconds = run_cost(root)
        entry = table.setdefault(key, dict(runs=0, missing=0, seconds=0.0, **dict.fromkeys(COUNTS, 0)))
        entry["runs"] += 1
        for name in COUNTS:
            entry[name] += counts[name]
        if seconds is None:
            entry["missing"] += 1
        else:
            entry["seconds"] += seconds
    if not table:
        raise CostError(f"no run under {build}")
    return table


def render(table, total_minutes=None):
    lines = ["| Configuration | Bench | Runs | Analyses | Cold operating points | Seeded or continued | Newton iterations | Time points | CPU-minutes |",
             "|---|---|---|---|---|---|---|---|---|"]
    benches = 0.0
    for (config, bench), entry in sorted(table.items()):
        minutes = entry["seconds"] / 60
        benches += minutes
        note = f" ({entry['missing']} runs printed no CPU time)" if entry["missing"] else ""
        seeded = max(entry["analyses"] - entry["cold"], 0)
        lines.append(f"| {config} | {bench} | {entry['runs']} | {entry['analyses']} | {entry['cold']} | {seeded} | "
                     f"{entry['iterations']} | {entry['points']} | {minutes:.1f}{note} |")
    lines.append(f"| | every bench | | | | | | | {benches:.1f} |")
    if total_minutes is not None:
        lines.append(f"| | layout, drawn-block checks, unit tests and signoff | | | | | | | {total_minutes - benches:.1f} |")
        lines.append(f"| | whole run | | | | | | | {total_minutes:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: ci_cost.py BUILD_DIR [TOTAL_CPU_MINUTES]", file=sys.stderr)
        return 2
    try:
        total = float(argv[2]) if len(argv) == 3 else None
        print(render(collect(argv[1]), total))
    except (CostError, ValueError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
