"""Plot of the show bench: one 1616 e- photon at every stage. Writes doc/chain_tt.png."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from waves import read_table  # noqa: E402

STAGES = [
    ("v(in)", "CSA input"),
    ("v(xdut.out)", "CSA output"),
    ("v(xdut.xshaper.out1)", "stage 1 (CR)"),
    ("v(xdut.sh)", "shaped (sh)"),
    ("v(xdut.hold)", "hold"),
    ("v(bus)", "bus"),
]
LOGIC = [("v(hit)", "hit"), ("v(peak)", "peak"), ("v(rst)", "rst")]


def main(source, target):
    table = read_table(source)
    time = table["time"] * 1e6
    figure, axes = plt.subplots(len(STAGES) + 1, 1, sharex=True, figsize=(6, 9))
    before = int(np.searchsorted(table["time"], 1.9e-6))
    for axis, (name, label) in zip(axes, STAGES):
        values = table[name]
        axis.plot(time, (values - values[before]) * 1e3, lw=1)
        axis.set_ylabel(f"{label}\nmV", fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    for offset, (name, label) in enumerate(LOGIC):
        axes[-1].plot(time, table[name] + 2.2 * offset, lw=1, label=label)
    axes[-1].set_yticks([])
    axes[-1].legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time (us)", fontsize=8)
    axes[0].set_title("1616 e- at 2 us, tt, extracted CSA core, schematic elsewhere (change from 1.9 us)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
