import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import pz  # noqa: E402
from chainwaves import crrc  # noqa: E402
from waves import MeasureError  # noqa: E402


def table(dip=0.0, bump=0.0, charge=8400):
    time = np.arange(0, 34e-6, 10e-9)
    sh = 0.25 + crrc(time, 2e-6, charge)
    inside = (time > 5e-6) & (time < 25e-6)
    slow = np.where(inside, np.sin(np.pi * (time - 5e-6) / 20e-6) ** 2, 0.0)
    sh = sh - dip * slow + bump * slow
    return {"time": time, "v(xdut.sh)": sh}


def test_a_one_percent_dip_reads_one_percent():
    figures = pz.undershoot(table(dip=0.0042))
    assert figures["undershoot_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["pz_peak_mv"] == pytest.approx(420, rel=0.005)


def test_the_dip_scales_with_the_peak_not_the_other_way():
    small = pz.undershoot(table(dip=0.0042, charge=4200))
    assert small["undershoot_pct"] == pytest.approx(2.0, abs=0.05)


def test_a_tail_above_the_baseline_is_no_undershoot():
    assert pz.undershoot(table(bump=0.01))["undershoot_pct"] == 0


def test_the_residue_is_signed_positive_below_the_baseline():
    assert pz.undershoot(table(dip=0.0042))["residue_pct"] == pytest.approx(1.0, abs=0.02)
    assert pz.undershoot(table(bump=0.0042))["residue_pct"] == pytest.approx(-1.0, abs=0.02)


def test_the_residue_leaves_the_tail_of_the_pulse_out():
    # 12 us after the photon a 1 us CR-RC pulse is still 0.02% of its peak, and 30% at 3 us
    assert abs(pz.undershoot(table())["residue_pct"]) < 0.03


@pytest.mark.parametrize("first, second, expected", [(-0.0021, 0.0042, 1.0), (0.0042, -0.0021, -1.0)])
def test_the_residue_takes_the_larger_side_in_either_order(first, second, expected):
    data = table()
    time = data["time"]
    early = (time > 14e-6) & (time < 20e-6)
    late = (time > 22e-6) & (time < 30e-6)
    bumps = np.where(early, np.sin(np.pi * (time - 14e-6) / 6e-6) ** 2, 0.0) * first
    bumps += np.where(late, np.sin(np.pi * (time - 22e-6) / 8e-6) ** 2, 0.0) * -second
    data["v(xdut.sh)"] = data["v(xdut.sh)"] + bumps
    assert pz.undershoot(data)["residue_pct"] == pytest.approx(expected, abs=0.02)


def test_no_pulse_fails():
    with pytest.raises(MeasureError):
        pz.undershoot(table(charge=-10))


def test_anode_error_against_the_leakage():
    assert pz.anode_error("anode_pa = 5.1\n", 5e-12) == pytest.approx(2.0)
    assert pz.anode_error("anode_pa = 4.9\n", 5e-12) == pytest.approx(2.0)
    assert pz.anode_error("anode_pa = 0.02\n", 0.0) == pytest.approx(2.0)
    assert pz.anode_error("anode_pa = 21\n", 20e-12) == pytest.approx(5.0)


@pytest.mark.parametrize("log", ["", "anode_pa = x\n", "anode_pa = 1\nanode_pa = 2\n"])
def test_anode_error_refuses_a_garbled_log(log):
    with pytest.raises(MeasureError):
        pz.anode_error(log, 5e-12)


def test_leakage_setting_reads_units(monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILEAK", "20p")
    assert pz.leakage_setting() == pytest.approx(20e-12)
    monkeypatch.setenv("SIGNOFF_ILEAK", "0")
    assert pz.leakage_setting() == 0
    monkeypatch.setenv("SIGNOFF_ILEAK", "five")
    with pytest.raises(MeasureError):
        pz.leakage_setting()


def test_leakage_setting_without_the_parameter_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_ILEAK", raising=False)
    with pytest.raises(MeasureError):
        pz.leakage_setting()
