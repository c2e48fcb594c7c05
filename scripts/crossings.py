"""Runs each block's shortest bench once at the crossings of the corners and writes doc/crossings.md."""

import csv
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = ["gcr", "ac", "reach", "wake", "stress", "supply", "startup", "sensor", "stab"]

# CROSSINGS
# Process, supply and temperature outside the three CI corners, and passives against transistors.
CROSSINGS = [
    dict(name="slow_hot", process="ss", vdd=2.375, temp=85, res="wcs", cap="wcs", hbt="wcs", vlogic=1.08),
    dict(name="fast_cold", process="ff", vdd=2.625, temp=-40, res="bcs", cap="bcs", hbt="bcs", vlogic=1.32),
    dict(name="fast_hot_low", process="ff", vdd=2.375, temp=85, res="bcs", cap="bcs", hbt="bcs", vlogic=1.32),
    dict(name="slow_mos_fast_passives", process="ss", vdd=2.5, temp=27, res="bcs", cap="bcs", hbt="wcs", vlogic=1.2),
    dict(name="fast_mos_slow_passives", process="ff", vdd=2.5, temp=27, res="wcs", cap="wcs", hbt="bcs", vlogic=1.2),
]


class CrossingError(Exception):
    pass


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{ " + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + " }"
    return repr(item)


def table(name, entries):
    lines = []
    for entry in entries:
        lines.append(f"[[{name}]]")
        lines += [f"{key} = {value(item)}" for key, item in entry.items()]
        lines.append("")
    return lines


def rows(limits, project):
    """Every row whose figure comes from a crossing bench, held at the crossing itself."""
    found = []
    for row in limits.get("spec", []) + project.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES or row.get("stretch"):
            continue
        kept = {key: row[key] for key in ("name", "figure", "min", "max", "unit", "about") if key in row}
        found.append(kept)
    if not found:
        raise CrossingError("no row of the configuration comes from a crossing bench")
    return found


def typical_only(limits, project):
    """Names of crossing rows that the specification holds at the typical corner alone."""
    return {row["name"] for row in limits.get("spec", []) + project.get("spec", [])
            if row.get("corners") == ["tt"]}


def held_temperature(limits, project):
    """Row name -> the one temperature at which the specification holds it, where its 'at' sets one."""
    held = {}
    for row in limits.get("spec", []) + project.get("spec", []):
        temp = row.get("at", {}).get("temp")
        if isinstance(temp, (int, float)):
            held[row["name"]] = temp
    return held


def merge_rerun(values, later, where):
    """Fill the figures at one crossing that have no value from a later run; return the rows filled."""
    filled = []
    for (row, place), text in sorted(later.items()):
        if place == where and text not in ("", None) and values.get((row, place), "") in ("", None):
            values[(row, place)] = text
            filled.append(row)
    return filled


def configuration(limits, project):
    """A configuration of kind models with the crossings as its corners and the project's cells and benches."""
    corners = []
    for crossing in CROSSINGS:
        corner = {key: crossing[key] for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt")}
        corner["params"] = {"vlogic": crossing["vlogic"]}
        corners.append(corner)
    lines = ['kind = "models"', f'kit = {value(limits["kit"])}', "", "[models]",
             f'no_liberty = {value(limits["models"]["no_liberty"])}', "", "[library]"]
    lines += [f"{key} = {value(item)}" for key, item in project["library"].items()]
    lines.append("")
    lines += table("corner", corners)
    lines += table("cell", project["cell"])
    lines += table("bench", [bench for bench in project["bench"] if bench["name"] in BENCHES])
    lines += table("spec", rows(limits, project))
    return "\n".join(lines)


def read_values(path):
    """(row, where) -> value from signoff's values.csv; a missing or empty file fails."""
    if not os.path.exists(path):
        raise CrossingError(f"{path} was not written")
    found = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record.get("row") is None or record.get("where") is None:
                raise CrossingError(f"{path}: unreadable record {record}")
            found[(record["row"], record["where"])] = record.get("value", "")
    if not found:
        raise CrossingError(f"{path} holds no figure")
    return found


def verdict(row, text):
    if text in ("", None):
        return "not measured"
    number = float(text)
    if "min" in row and number < row["min"]:
        return "missed"
    if "max" in row and number > row["max"]:
        return "missed"
    return "met"


def report(rows_kept, values, command, typical=frozenset(), commit="unknown", held=None, errors=()):
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (scripts/crossings.py), which runs each block's shortest bench once at",
        "each crossing, with main_amp and canceller extracted from their layouts and the other blocks on",
        "the schematic, without mismatch, and holds every figure to its row. Do not edit by hand. Failures",
        "are listed as they came. A row that the specification holds at the typical corner alone is shown",
        "with its figure and marked 'typical only', without a verdict, and a row that it holds at one",
        "temperature is judged only at crossings at that temperature.",
        "",
        f"Cells of commit {commit}.",
        "",
        "| Crossing | Process | vcc (V) | Temperature (C) | Resistors | Capacitors | HBT |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} | {crossing['temp']} | "
                     f"{crossing['res']} | {crossing['cap']} | {crossing['hbt']} |")
    lines += ["", "| Row | Limit | " + " | ".join(crossing["name"] for crossing in CROSSINGS) + " |",
              "|---|---|" + "---|" * len(CROSSINGS)]
    for row in rows_kept:
        limit = " and ".join(part for part in (f"at least {row['min']}" if "min" in row else "",
                                               f"at most {row['max']}" if "max" in row else "") if part)
        cells = []
        for crossing in CROSSINGS:
            text = values.get((row["name"], crossing["name"]), "")
            state = verdict(row, text)
            if text and row["name"] in typical:
                state = "typical only"
            elif text and row["name"] in (held or {}) and held[row["name"]] != crossing["temp"]:
                state = f"held at {held[row['name']]} C only"
            cells.append(f"{float(text):.4g} {row.get('unit', '')} ({state})".replace("  ", " ") if text else state)
        lines.append(f"| {row['name']} | {limit} {row.get('unit', '')} | " + " | ".join(cells) + " |")
    if errors:
        lines += ["", "Runs that gave no figures, and figures taken from later runs:", ""] + [f"- {error}" for error in errors]
    lines += ["", f"Command: `{command}`", ""]
    return "\n".join(lines)


def main(argv):
    """crossings.py CORES runs the crossings and writes the table; crossings.py report rewrites the
    table from the last run's values.csv."""
    cores = argv[1] if len(argv) > 1 else "2"
    rerun = cores != "report"
    with open(os.path.join(ROOT, "signoff", "semper_drive.toml"), "rb") as handle:
        project = tomllib.load(handle)
    with open(os.path.join(ROOT, project["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    folder = os.path.join(ROOT, "build", "crossings")
    os.makedirs(folder, exist_ok=True)
    config = os.path.join(folder, "crossings.toml")
    if not rerun and not os.path.exists(config):
        print("crossings: no earlier run to report", file=sys.stderr)
        return 1
    try:
        text = configuration(limits, project)
    except (KeyError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    with open(config, "w") as handle:
        handle.write(text)
    out = os.path.join(folder, "run")
    stamp = os.path.join(folder, "commit.txt")
    returncode = 0
    if rerun:
        head = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
        with open(stamp, "w") as handle:
            handle.write(head.stdout.strip() or "unknown")
        # One signoff run a crossing, all at once and sharing the cores, so that a run that fails at
        # one crossing keeps the others' figures.
        share = str(max(1, int(cores) // len(CROSSINGS)))
        started = []
        for crossing in CROSSINGS:
            command = ["signoff", "sim", os.path.relpath(config, ROOT), *BENCHES, "-j", share,
                       "--out", os.path.relpath(os.path.join(out, crossing["name"]), ROOT), "--corner", crossing["name"]]
            log = open(os.path.join(folder, f"{crossing['name']}.log"), "w")
            started.append((subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log))
        for process, log in started:
            returncode = process.wait() or returncode
            log.close()
    commit = open(stamp).read().strip() if os.path.exists(stamp) else "unknown"
    values, errors = {}, []
    reruns = []
    for crossing in CROSSINGS:
        try:
            found = read_values(os.path.join(out, crossing["name"], "spec", "values.csv"))
        except CrossingError as error:
            errors.append(f"{crossing['name']}: {error}")
            continue
        values.update({key: text for key, text in found.items() if key[1] == crossing["name"]})
        # A later run of some benches at one crossing, in run/CROSSING.rerun, fills the figures
        # that the full run left without a value (a time-out on a loaded machine, say).
        later = os.path.join(out, crossing["name"] + ".rerun", "spec", "values.csv")
        if os.path.exists(later):
            filled = merge_rerun(values, read_values(later), crossing["name"])
            reruns.append(f"{crossing['name']}: {', '.join(filled) if filled else 'nothing'} from a later run of some benches")
    failed = bool(errors)
    errors += reruns
    shown = "signoff sim build/crossings/crossings.toml " + " ".join(BENCHES) + " --corner CROSSING, once a crossing"
    with open(os.path.join(ROOT, "doc", "crossings.md"), "w") as handle:
        handle.write(report(rows(limits, project), values, shown, typical_only(limits, project), commit,
                            held_temperature(limits, project), errors))
    return returncode or (1 if failed else 0)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
