#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rf


def main(source, target):
    freq, s = rf.read_sparams(source)
    ghz = freq / 1e9
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (row, column), label in (((1, 0), "|S21|"), ((0, 0), "|S11|"), ((1, 1), "|S22|"), ((0, 1), "|S12|")):
        axis.plot(ghz, rf.db(s[:, row, column]), label=label)
    axis.axvspan(26.5, 40, color="0.9", zorder=0)
    axis.set_xlim(1, 100)
    axis.set_ylim(-60, 40)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("sparam bench, tt, code 333, extracted core")
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sparam.py SPARAM_FILE PNG")
    main(sys.argv[1], sys.argv[2])
