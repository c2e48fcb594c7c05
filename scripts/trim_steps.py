"""Trim gain steps from S21 at every code.

    python3 trim_steps.py CODES_FILE TARGET_DB WINDOW_DB

CODES_FILE holds a header line and then "code s21_db" for every code 0 to 31. A part of the
run's process and supply lands on a code whose S21 lies within WINDOW_DB of TARGET_DB, so the
largest step is taken over every step from code n to n + 1 whose span meets that window.
"""

import math
import sys

CODES = 32


class StepError(Exception):
    pass


def read_codes(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise StepError(f"cannot read {path}: {error}") from error
    gains = {}
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise StepError(f"unparsed line in {path}: {line}")
        try:
            code, gain = int(float(words[0])), float(words[1])
        except ValueError as error:
            raise StepError(f"unparsed line in {path}: {line}") from error
        if not math.isfinite(gain) or code in gains or not 0 <= code < CODES:
            raise StepError(f"bad or repeated code in {path}: {line}")
        gains[code] = gain
    if sorted(gains) != list(range(CODES)):
        raise StepError(f"{path} lacks codes {sorted(set(range(CODES)) - set(gains))}")
    return [gains[code] for code in range(CODES)]


def figures(gains, target, window):
    steps = [gains[code + 1] - gains[code] for code in range(CODES - 1)]
    landing = [code for code in range(CODES - 1)
               if max(gains[code], gains[code + 1]) >= target - window
               and min(gains[code], gains[code + 1]) <= target + window]
    if not landing:
        raise StepError(f"no step meets {target} dB +/- {window} dB")
    worst = max(landing, key=lambda code: steps[code])
    land = min(range(CODES), key=lambda code: abs(gains[code] - target))
    least = min(range(CODES - 1), key=lambda code: steps[code])
    return {
        "step_max_db": steps[worst],
        "step_max_code": worst,
        "land_code": land,
        "land_step_db": steps[min(land, CODES - 2)],
        "step_min_db": steps[least],
        "step_min_code": least,
    }


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        result = figures(read_codes(argv[1]), float(argv[2]), float(argv[3]))
    except (StepError, ValueError) as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
