"""Plot the output envelope after the V_CTRL steps of benches/vctrl_step.sp, the generator of doc/vctrl_step.png."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

FREQUENCY = 5.2e9
FINAL_CYCLES = 20
BAND_DB = 0.5
MIDPOINT_V = 1.2


def edges(time, control):
    """Times at which V_CTRL first falls through and then rises back through the midpoint."""
    above = control > MIDPOINT_V
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) == 0 or len(rises) == 0 or rises[0] < falls[0]:
        raise rfmeas.MeasureError("the run needs a falling and then a rising V_CTRL step")
    return float(time[falls[0] + 1]), float(time[rises[0] + 1])


def step_response(path):
    """Envelope and settling of one run: the envelope, both edges, both final amplitudes and both settling times."""
    table = rfmeas.read_table(path, ["time", "vd", "v(v_ctrl)"])
    time, vd = table["time"], table["vd"]
    down, up = edges(time, table["v(v_ctrl)"])
    stop = float(time[-1])
    period = 1.0 / FREQUENCY
    final_low = rfmeas.fundamental(time, vd, FREQUENCY, down + (np.floor((up - down) * FREQUENCY) - FINAL_CYCLES) * period, up)
    final_high = rfmeas.fundamental(time, vd, FREQUENCY, stop - FINAL_CYCLES * period, stop)
    low_ends, low_amplitudes = rfmeas.envelope(time, vd, FREQUENCY, down, up)
    high_ends, high_amplitudes = rfmeas.envelope(time, vd, FREQUENCY, up, stop)
    low_last = rfmeas.last_outside(low_ends, low_amplitudes, final_low, BAND_DB)
    high_last = rfmeas.last_outside(high_ends, high_amplitudes, final_high, BAND_DB)
    return {
        "down": down, "up": up,
        "low": (low_ends, low_amplitudes, final_low), "high": (high_ends, high_amplitudes, final_high),
        "settle_down_ns": 0.0 if low_last is None else (low_last - down) * 1e9,
        "settle_up_ns": 0.0 if high_last is None else (high_last - up) * 1e9,
    }


def main(argv):
    if len(argv) < 4:
        print("usage: plot_step.py OUT.png TITLE LABEL=RUN.txt [LABEL=RUN.txt ...]", file=sys.stderr)
        return 2
    out, title, runs = argv[1], argv[2], argv[3:]
    # Only the plot needs matplotlib, so the measurement and its tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=110, sharey=True)
    for run in runs:
        label, _, path = run.partition("=")
        try:
            result = step_response(path)
        except rfmeas.MeasureError as error:
            print(f"plot_step: {error}", file=sys.stderr)
            return 1
        print(f"{label}: settle_down_ns = {result['settle_down_ns']:.2f}")
        print(f"{label}: settle_up_ns = {result['settle_up_ns']:.2f}")

        # Each step against its own final amplitude
        for axes, key, edge, name in ((left, "low", result["down"], "settle_down_ns"), (right, "high", result["up"], "settle_up_ns")):
            ends, amplitudes, final = result[key]
            level = 20 * np.log10(np.maximum(amplitudes, final * 1e-3) / final)
            axes.plot((ends - edge) * 1e9, level, linewidth=0.9, label=f"{label}, {result[name]:.1f} ns")

    # Bands and labels
    for axes, heading in ((left, "2.1 V to 0.3 V"), (right, "0.3 V to 2.1 V")):
        axes.axhspan(-BAND_DB, BAND_DB, color="0.85", zorder=0)
        axes.set_xlabel("Time after the V_CTRL edge (ns)")
        axes.set_title(heading, fontsize=9)
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=7)
    left.set_ylim(-10, 30)
    left.set_ylabel("Envelope against final (dB)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
