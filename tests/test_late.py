import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import late  # noqa: E402
from chainwaves import crrc  # noqa: E402
from waves import MeasureError  # noqa: E402


def table(drift=0.0, held_share=1.0, flag=True):
    time = np.arange(1.995e-3, 2.015e-3, 10e-9)
    sh = 0.25 + crrc(time, late.PHOTON, late.CHARGE)
    hit = np.where(sh > 0.2575, 1.8, 0.0)
    hold = np.full_like(time, 0.25 + drift)
    after = time >= late.PHOTON + 1e-6
    hold[after] = 0.25 + late.CHARGE * 50e-6 * held_share
    peak = np.where(after & flag, 1.8, 0.0)
    return {"time": time, "v(xdut.sh)": sh, "v(xdut.hold)": hold, "v(hit)": hit, "v(peak)": peak,
            "v(vbl)": np.full_like(time, 0.25)}


def test_a_clamped_hold_passes():
    figures = late.measure(table())
    assert figures["late_ok"] == 1
    assert figures["late_peak_mv"] == pytest.approx(13.7, rel=0.01)
    assert figures["hold_drift_mv"] == pytest.approx(0, abs=1e-9)


def test_a_drifted_hold_fails():
    figures = late.measure(table(drift=0.1))
    assert figures["late_ok"] == 0
    assert figures["hold_drift_mv"] == pytest.approx(100, rel=1e-6)


def test_half_the_held_value_fails():
    figures = late.measure(table(held_share=0.5))
    assert figures["late_ok"] == 0
    assert figures["late_hold_error_pct"] == pytest.approx(50, abs=1)


def test_a_missing_flag_fails():
    assert late.measure(table(flag=False))["late_ok"] == 0


def test_missing_columns_fail():
    data = table()
    del data["v(hit)"]
    with pytest.raises(MeasureError):
        late.measure(data)
