"""Trim gain steps from S21 at the codes a reach run solved.

    python3 trim_steps.py CODES_FILE TARGET_DB WINDOW_DB

CODES_FILE holds a header line and then "code s21_db" for each code solved, in any order, codes
0, 16 and 31 among them. A part of the run's process and supply lands on a code whose S21 lies
within WINDOW_DB of TARGET_DB, so the largest step is taken over every step from code n to n + 1
whose span meets that window. Every such step must have both its codes solved.
"""

import math
import sys

CODES = 32
REQUIRED = (0, 16, 31)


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
    missing = [code for code in REQUIRED if code not in gains]
    if missing:
        raise StepError(f"{path} lacks codes {missing}")
    return gains


def meets(first, second, low, high):
    return max(first, second) >= low and min(first, second) <= high


def figures(gains, target, window):
    """gains maps each solved code to its S21 in dB."""
    low, high = target - window, target + window
    codes = sorted(gains)

    # every unsolved code must lie between solved codes wholly outside the window
    for first, second in zip(codes, codes[1:]):
        if second == first + 1:
            continue
        if gains[second] < gains[first] or meets(gains[first], gains[second], low, high):
            raise StepError(f"codes {first + 1} to {second - 1} are not solved and may meet {target} dB +/- {window} dB")

    steps = {code: gains[code + 1] - gains[code] for code in codes if code + 1 in gains}
    landing = [code for code in steps if meets(gains[code], gains[code + 1], low, high)]
    if not landing:
        raise StepError(f"no step meets {target} dB +/- {window} dB")
    worst = max(landing, key=lambda code: steps[code])
    least = min(steps, key=lambda code: steps[code])
    land = min(codes, key=lambda code: abs(gains[code] - target))
    land_step = land if land in steps else land - 1
    if land_step not in steps:
        raise StepError(f"the step at landing code {land} is not solved")
    return {
        "step_max_db": steps[worst],
        "step_max_code": worst,
        "land_code": land,
        "land_step_db": steps[land_step],
        "step_min_db": steps[least],
        "step_min_code": least,
        "window_codes": len(landing),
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
