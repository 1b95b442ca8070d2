"""A small photon long after a reset: the hold node must still sit at VBL, then hold and flag the pulse."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, edges, main, peak, value_at  # noqa: E402

PHOTON = 2.005e-3
CHARGE = 274
FULL_SCALE = 0.42


def measure(table):
    time = column(table, "time")
    sh, hold = column(table, "v(xdut.sh)"), column(table, "v(xdut.hold)")
    hit, flag, vbl = column(table, "v(hit)"), column(table, "v(peak)"), column(table, "v(vbl)")
    level = 0.5 * max(float(hit.max()), float(flag.max()))
    if level < 0.5:
        raise MeasureError("neither hit nor peak reaches a logic high")
    before = PHOTON - 0.5e-6
    drift = abs(value_at(time, hold, before) - value_at(time, vbl, before))
    baseline = value_at(time, sh, before)
    top, _ = peak(time, sh, PHOTON, PHOTON + 4e-6)
    amplitude = top - baseline
    if amplitude <= 0:
        raise MeasureError("no shaped pulse")
    hits = edges(time, hit, level, PHOTON - 1e-6, time[-1])
    flags = edges(time, flag, level, PHOTON - 1e-6, time[-1])
    held = value_at(time, hold, time[-1]) - baseline
    error = abs(held - amplitude) / amplitude * 100
    late_ok = drift < 0.01 * FULL_SCALE and len(hits) == 1 and len(flags) == 1 and error <= 20
    return {"late_ok": int(late_ok), "hold_drift_mv": drift * 1e3, "late_peak_mv": amplitude * 1e3,
            "late_hold_error_pct": min(error, 999), "late_hits": len(hits), "late_flags": len(flags)}


if __name__ == "__main__":
    main(measure, "late.txt")
