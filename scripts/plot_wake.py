"""Plot the output envelope after en against its settled amplitude, one curve for each V_CTRL of a wake run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

FREQUENCY = 5.2e9
CONTROLS = ("0.3", "1.2", "2.1")


def main(argv):
    if len(argv) != 5:
        print("usage: plot_wake.py OUT.png RUN_FOLDER EDGE TITLE", file=sys.stderr)
        return 2
    out, folder, edge, title = argv[1], argv[2], float(argv[3]), argv[4]
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    top = 3.0
    for control in CONTROLS:
        try:
            settled = rfmeas.read_table(os.path.join(folder, f"wake_ref_{control}"), ["time", "vd"])
            run = rfmeas.read_table(os.path.join(folder, f"wake_run_{control}"), ["time", "vd"])
            stop = float(settled["time"][-1])
            final = rfmeas.fundamental(settled["time"], settled["vd"], FREQUENCY, stop - 20 / FREQUENCY, stop)
            ends, amplitudes = rfmeas.envelope(run["time"], run["vd"], FREQUENCY, edge, float(run["time"][-1]))
        except rfmeas.MeasureError as error:
            print(f"plot_wake: {error}", file=sys.stderr)
            return 1
        level = 20 * np.log10(np.maximum(amplitudes, final * 1e-3) / final)
        top = max(top, float(level.max()) + 2)
        axes.plot((ends - edge) * 1e9, level, linewidth=0.9, label=f"V_CTRL = {control} V")

    # Band and budget
    axes.axhspan(-0.5, 0.5, color="0.85", zorder=0)
    axes.axvline(80, color="0.4", linewidth=0.6, linestyle="--")
    axes.axvline(100, color="0.2", linewidth=0.6)
    axes.set_ylim(-20, top)
    axes.set_xlabel("Time after en (ns)")
    axes.set_ylabel("Envelope against final (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
