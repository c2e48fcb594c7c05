"""Figures of the SEMPER-DRIVE benches, computed from what the ngspice decks write."""

import math
import os
import re
import subprocess
import sys

import numpy as np


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, columns=None):
    """A wrdata file written with wr_vecnames and wr_singlescale: a header of names, then rows of numbers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} has a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no column {name}")
    return table


# NGSPICE

def run_deck(folder, name, text, minutes=None):
    """Write NAME.sp in folder, run ngspice on it there, keep NAME.log, and return what it printed.
    Without minutes the run has no time-out."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder,
                              timeout=None if minutes is None else 60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran out of time on {name}") from None
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    # ngspice goes on after a dropped card or a missing vector with only a warning.
    trouble = r"(?m)^Error|[Tt]imestep too small|not a valid .* line, ignored|Warning from checkvalid|no such vector"
    if done.returncode != 0 or re.search(trouble, output):
        raise MeasureError(f"ngspice failed on {name}; see {name}.log")
    return output


# SINUSOIDS

def fundamental(time, value, frequency, start, stop):
    """Amplitude of the tone at frequency, by a DFT over the whole cycles that fit between start and stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 4 or np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform needs rising time points, one value each")
    cycles = int(math.floor((stop - start) * frequency + 1e-9))
    if cycles < 1:
        raise MeasureError("the window holds no whole cycle")
    if start < time[0] - 1e-15 or start + cycles / frequency > time[-1] + 1e-15:
        raise MeasureError("the window lies outside the waveform")
    points = 64 * cycles
    grid = start + np.arange(points) / (64 * frequency)
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * abs(np.mean(samples * phasor))


def envelope(time, value, frequency, start, stop):
    """The amplitude of each whole cycle from start to stop, with the time at the end of each cycle."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) * frequency + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole cycle")
    ends = [start + (index + 1) * period for index in range(count)]
    return np.array(ends), np.array([fundamental(time, value, frequency, end - period, end) for end in ends])


def last_outside(times, values, final, tolerance_db):
    """The last time at which values lie outside final +- tolerance_db; None if they never do."""
    if final <= 0:
        raise MeasureError("the final amplitude must be positive")
    upper, lower = final * 10 ** (tolerance_db / 20), final * 10 ** (-tolerance_db / 20)
    outside = [time for time, value in zip(times, values) if value > upper or value < lower]
    if outside and outside[-1] >= times[-1]:
        raise MeasureError("the envelope is still outside its band at the end of the run")
    return outside[-1] if outside else None


def settle_time(time, value, final, tolerance):
    """The last time at which a waveform lies outside final +- tolerance (relative); None if it never does."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if final == 0 or len(time) != len(value) or len(time) < 2:
        raise MeasureError("settling needs a waveform and a non-zero final value")
    outside = np.nonzero(np.abs(value - final) > abs(final) * tolerance)[0]
    if len(outside) == 0:
        return None
    if outside[-1] == len(time) - 1:
        raise MeasureError("the waveform is still outside its band at the end of the run")
    return float(time[outside[-1] + 1])


# GAIN CONTROL LAW

def control_fit(control, gain_db, half_window_db=9.0):
    """Slope in mV/dB and the largest distance in dB from a straight line, over the points within
    +-half_window_db of the midpoint between the largest and least gain."""
    control, gain_db = np.asarray(control, float), np.asarray(gain_db, float)
    if len(control) != len(gain_db) or len(control) < 3:
        raise MeasureError("the control sweep needs three points or more")
    middle = (gain_db.max() + gain_db.min()) / 2
    inside = np.abs(gain_db - middle) <= half_window_db
    if inside.sum() < 3:
        raise MeasureError("fewer than three points lie in the window")
    slope, offset = np.polyfit(control[inside], gain_db[inside], 1)
    if slope == 0:
        raise MeasureError("the gain does not move with the control voltage")
    error = np.max(np.abs(gain_db[inside] - (slope * control[inside] + offset)))
    return 1000.0 / slope, float(error)


# COMPRESSION

def p1db(input_dbm, output_dbm):
    """Output power at 1 dB compression, interpolated, with the small-signal gain from the lowest input."""
    input_dbm, output_dbm = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    order = np.argsort(input_dbm)
    input_dbm, output_dbm = input_dbm[order], output_dbm[order]
    if len(input_dbm) < 3 or np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("the input sweep needs three distinct powers or more")
    gain = output_dbm - input_dbm
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        raise MeasureError("the sweep never reaches 1 dB of compression")
    index = beyond[0]
    if index == 0:
        raise MeasureError("the first point of the sweep is already compressed")
    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(output_dbm[index - 1] + share * (output_dbm[index] - output_dbm[index - 1]))


# STABILITY

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu of a two-port at each frequency; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(part, complex) for part in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a loop gain T that is positive at low frequency."""
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if len(frequency) != len(loop_gain) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs rising frequencies, one value each")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below one")
    index = below[0]
    high, low = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = high / (high - low)
    return float(180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1]))


# COMMANDS

def _dbm(amplitude, ohms):
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def command_tone(arguments):
    """tone FILE FREQ SOURCE_AMPLITUDE START STOP NAME: S21 in dB of a tone in the columns vd (load) of FILE."""
    path, frequency, source, start, stop, name = arguments
    table = read_table(path, ["time", "vd"])
    amplitude = fundamental(table["time"], table["vd"], float(frequency), float(start), float(stop))
    print(f"{name} = {20 * math.log10(math.sqrt(2) * amplitude / float(source)):.4f}")


def overshoot_db(values, final):
    """The largest excess in dB of values over final; 0 if they never pass it."""
    values = np.asarray(values, float)
    if final <= 0 or len(values) == 0 or np.any(values < 0):
        raise MeasureError("an overshoot needs amplitudes and a positive final amplitude")
    peak = float(values.max())
    return max(0.0, 20 * math.log10(peak / final)) if peak > 0 else 0.0


def command_wake(arguments):
    """wake FREQ EDGE REF RUN [REF RUN ...]: REF is a settled run with en high throughout, RUN starts in
    power-down with en rising at EDGE; both hold time and vd. Prints each wake time and overshoot, then
    the worst of each."""
    frequency, edge, *paths = arguments
    frequency, edge = float(frequency), float(edge)
    if not paths or len(paths) % 2:
        raise MeasureError("wake needs pairs of a settled run and a wake run")
    worst_wake, worst_overshoot = None, None
    for reference, run in zip(paths[0::2], paths[1::2]):
        settled = read_table(reference, ["time", "vd"])
        stop = float(settled["time"][-1])
        final = fundamental(settled["time"], settled["vd"], frequency, stop - 20 / frequency, stop)
        table = read_table(run, ["time", "vd"])
        ends, amplitudes = envelope(table["time"], table["vd"], frequency, edge, float(table["time"][-1]))
        last = last_outside(ends, amplitudes, final, 0.5)
        wake = 0.0 if last is None else last - edge
        excess = overshoot_db(amplitudes, final)
        name = run.rsplit("/", 1)[-1].replace(".", "p")
        print(f"{name}_ns = {wake * 1e9:.3f}")
        print(f"{name}_overshoot_db = {excess:.3f}")
        worst_wake = wake if worst_wake is None else max(worst_wake, wake)
        worst_overshoot = excess if worst_overshoot is None else max(worst_overshoot, excess)
    print(f"wake_ns = {worst_wake * 1e9:.3f}")
    print(f"overshoot_db = {worst_overshoot:.3f}")


def command_fit(arguments):
    """fit FILE: control sweep with columns vctrl and s21; prints slope_mv_db and dle_db."""
    (path,) = arguments
    table = read_table(path, ["vctrl", "s21"])
    slope, error = control_fit(table["vctrl"], table["s21"])
    print(f"slope_mv_db = {slope:.3f}")
    print(f"dle_db = {error:.4f}")


def command_p1db(arguments):
    """p1db FREQ SOURCE_OHMS LOAD_OHMS START STOP FILE...: each FILE holds time, vd and the source amplitude va."""
    frequency, source_ohms, load_ohms, start, stop, *paths = arguments
    inputs, outputs = [], []
    for path in paths:
        table = read_table(path, ["time", "vd", "va"])
        amplitude = fundamental(table["time"], table["vd"], float(frequency), float(start), float(stop))
        available = float(table["va"][-1]) ** 2 / (8 * float(source_ohms))
        inputs.append(10 * math.log10(available / 1e-3))
        outputs.append(_dbm(amplitude, float(load_ohms)))
    print(f"op1db_dbm = {p1db(inputs, outputs):.3f}")


def command_settle(arguments):
    """settle FILE COLUMN FROM TOLERANCE NAME: time in ns from FROM until COLUMN stays within TOLERANCE
    (relative) of its last value."""
    path, column, start, tolerance, name = arguments
    table = read_table(path, ["time", column])
    last = settle_time(table["time"], table[column.lower()], float(table[column.lower()][-1]), float(tolerance))
    settled = float(start) if last is None else max(last, float(start))
    print(f"{name} = {(settled - float(start)) * 1e9:.3f}")


COMMANDS = {"settle": command_settle, "tone": command_tone, "wake": command_wake, "fit": command_fit, "p1db": command_p1db}


def main(argv):
    if len(argv) < 2 or argv[1] not in COMMANDS:
        print(f"usage: rfmeas.py {{{'|'.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]](argv[2:])
    except (MeasureError, ValueError) as error:
        print(f"rfmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
