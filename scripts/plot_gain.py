"""Plot S21 against V_CTRL from the ac bench's sweep files, one curve a corner."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402


def main(argv):
    if len(argv) < 4 or len(argv) % 2 == 1:
        print("usage: plot_gain.py OUT.png LABEL SWEEP [LABEL SWEEP ...]", file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for label, path in zip(argv[2::2], argv[3::2]):
        try:
            table = rfmeas.read_table(path, ["vctrl", "s21"])
        except rfmeas.MeasureError as error:
            print(f"plot_gain: {error}", file=sys.stderr)
            return 1
        axes.plot(table["vctrl"], table["s21"], label=label)
    axes.set_xlabel("V_CTRL (V)")
    axes.set_ylabel("S21 at 5.2 GHz (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend()
    axes.set_title("Gain against V_CTRL, extracted main_amp and canceller", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
