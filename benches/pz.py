"""Pole-zero undershoot: the largest dip of sh below its baseline from 3 to 30 us after 8400 e-.

The signed residue is the largest distance from the baseline from 12 to 30 us, positive below it."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, main, mean, peak, run_folder, window  # noqa: E402

INJECTION = 2e-6
# The shaped pulse itself is still 0.05% of its peak 12 us after the photon at the slowest corner
RESIDUE_START = 12e-6
LEAKAGE_FLOOR = 1e-12       # error of the anode current at 0 pA is taken against 1 pA


def undershoot(table):
    time, sh = column(table, "time"), column(table, "v(xdut.sh)")
    baseline = mean(time, sh, INJECTION - 1e-6, INJECTION - 0.05e-6)
    top, _ = peak(time, sh, INJECTION, INJECTION + 4e-6)
    amplitude = top - baseline
    if amplitude <= 0:
        raise MeasureError("no shaped pulse above the baseline")
    _, tail = window(time, sh, INJECTION + 3e-6, INJECTION + 30e-6)
    dip = max(baseline - float(tail.min()), 0.0)
    _, late = window(time, sh, INJECTION + RESIDUE_START, INJECTION + 30e-6)
    deviation = baseline - late
    residue = float(deviation[np.argmax(np.abs(deviation))])
    return {
        "undershoot_pct": dip / amplitude * 100,
        "residue_pct": residue / amplitude * 100,
        "pz_peak_mv": amplitude * 1e3,
        "baseline_v": baseline,
    }


def anode_error(log_text, leakage):
    """Distance of the printed DC anode current from the detector's leakage, in percent."""
    found = re.findall(r"(?m)^anode_pa\s*=\s*(\S+)", log_text)
    if len(found) != 1:
        raise MeasureError(f"expected one anode_pa line in the log, found {len(found)}")
    try:
        current = float(found[0]) * 1e-12
    except ValueError:
        raise MeasureError(f"anode_pa is not a number: {found[0]}") from None
    return abs(current - leakage) / max(leakage, LEAKAGE_FLOOR) * 100


def leakage_setting():
    text = os.environ.get("SIGNOFF_ILEAK")
    if text is None:
        raise MeasureError("SIGNOFF_ILEAK is not set, so the anode current has nothing to be held to")
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([pnuf]?)\s*", text)
    if not match:
        raise MeasureError(f"unreadable leakage {text!r}")
    return float(match[1]) * {"": 1, "p": 1e-12, "n": 1e-9, "u": 1e-6, "f": 1e-15}[match[2]]


def measure(table):
    figures = undershoot(table)
    log = run_folder() / "run.log"
    if not log.is_file():
        raise MeasureError("no run.log beside the table")
    figures["anode_error_pct"] = anode_error(log.read_text(errors="replace"), leakage_setting())
    return figures


if __name__ == "__main__":
    main(measure, "pz.txt")
