import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stability"


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def analytic_margin(gain, first, second):
    frequency = np.logspace(0, 9, 200001)
    values = two_pole(frequency, gain, first, second)
    index = np.flatnonzero(np.abs(values) <= 1)[0]
    return 180 + math.degrees(np.angle(values[index]))


def test_phase_margin_of_a_known_two_pole_loop():
    frequency = np.logspace(-1, 9, 2001)
    margin, where = stability.phase_margin(frequency, two_pole(frequency, 1000, 100, 1e5))
    assert margin == pytest.approx(analytic_margin(1000, 100, 1e5), abs=0.5)
    assert margin == pytest.approx(51.9, abs=0.5)
    assert where == pytest.approx(7.86e4, rel=0.05)


def test_phase_margin_moves_with_the_second_pole():
    frequency = np.logspace(-1, 9, 2001)
    wide, _ = stability.phase_margin(frequency, two_pole(frequency, 1000, 100, 1e6))
    narrow, _ = stability.phase_margin(frequency, two_pole(frequency, 1000, 100, 1e4))
    assert wide > 80 > 25 > narrow


def test_the_worst_of_two_crossings_is_taken_in_either_order():
    frequency = np.logspace(0, 6, 601)
    good = two_pole(frequency, 100, 10, 1e9)
    # magnitude 10, 0.5, 2, 0.5: two downward crossings, at 1 kHz and at 100 kHz
    magnitude = np.interp(np.log10(frequency), [0, 2.9, 3.1, 4.9, 5.1, 6], [10, 10, 0.5, 2, 0.5, 0.5])
    poor, good = -170.0, -90.0
    for first_phase, second_phase in ((poor, good), (good, poor)):
        phase = np.where(frequency < 1e4, first_phase, second_phase)
        margin, where = stability.phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
        assert margin == pytest.approx(10, abs=0.5)
        expected = 10 ** (2.9 + 0.2 * 9 / 9.5) if first_phase == poor else 10 ** (4.9 + 0.2 / 1.5)
        assert where == pytest.approx(expected, rel=0.02)


def test_loop_gain_formula():
    # an ideal cut takes none of the injected current, and T is the voltage ratio
    assert stability.loop_gain(50.0, 0.0) == pytest.approx(50.0)
    # Ti = 21 when a 22nd of the current enters the return side; with Tv = 21, T = (21 - 1) / 2
    assert stability.loop_gain(21.0, 1 / 22) == pytest.approx(10.0)
    assert stability.loop_gain(21.0, 1 / 2) == pytest.approx((21 * 1 - 1) / (21 + 1 + 2))


def test_a_loop_that_never_exceeds_unity_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        stability.phase_margin(frequency, two_pole(frequency, 0.5, 10, 1e4))


def test_a_band_pass_loop_is_judged_at_its_upper_crossing():
    frequency = np.logspace(-2, 8, 1001)
    s = 2j * math.pi * frequency
    band = two_pole(frequency, 1000, 100, 1e5) * (s / (2 * math.pi * 1)) / (1 + s / (2 * math.pi * 1))
    margin, where = stability.phase_margin(frequency, band)
    assert margin == pytest.approx(analytic_margin(1000, 100, 1e5), abs=1)
    assert where == pytest.approx(7.86e4, rel=0.05)


def test_a_loop_that_never_falls_to_unity_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        stability.phase_margin(frequency, two_pole(frequency, 1e6, 1e5, 1e6))


def test_cut_copy_moves_only_the_named_device():
    text = (CASES / "twopole.spice").read_text()
    copy = stability.cut_copy(text, "twopole", "out", ["Ro"])
    assert copy.startswith(".subckt twopole_cut inp inn out tian_d tian_r")
    assert "Ro v tian_r 1k" in copy
    assert "Vtian_tie out tian_d 0" in copy


def test_cut_copy_refuses_a_device_off_the_node():
    text = (CASES / "twopole.spice").read_text()
    with pytest.raises(MeasureError):
        stability.cut_copy(text, "twopole", "out", ["Rp1"])
    with pytest.raises(MeasureError):
        stability.cut_copy(text, "twopole", "out", ["Rnone"])
    with pytest.raises(MeasureError):
        stability.cut_copy(text, "nocell", "out", ["Ro"])


def test_a_loop_deck_without_its_cut_line_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("Vref ref 0 0\nxamp ref out out twopole_cut\n")
    with pytest.raises(MeasureError):
        stability.read_loop(deck)


@pytest.mark.parametrize("deck", ["loaded", "ideal"])
def test_double_injection_in_ngspice_matches_the_analytic_margin(tmp_path, deck):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = CASES / "twopole.spice"
    margin, where = stability.measure_loop(tmp_path, header, netlist, CASES / f"{deck}.sp")
    # load divider 2k/(1k+2k) scales the loop gain to 667
    assert margin == pytest.approx(analytic_margin(1000 * 2 / 3, 100, 1e6), abs=1.0)
    assert where == pytest.approx(6.6e4, rel=0.1)


def test_a_phase_that_starts_a_turn_away_gives_the_same_margin():
    frequency = np.logspace(-1, 9, 2001)
    gain = two_pole(frequency, 1000, 100, 1e5)
    plain, _ = stability.phase_margin(frequency, gain)
    for turns in (1, -1):
        shifted, _ = stability.phase_margin(frequency, gain * np.exp(1j * (2 * math.pi * turns + 1e-9)))
        assert shifted == pytest.approx(plain, abs=0.01)


def test_an_ac_table_that_is_not_in_pairs_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency v(a) v(a)\n1 0.5 0.1\n10 0.25 0.2\n")
    assert stability.read_ac(good)["v(a)"][1] == pytest.approx(0.25 + 0.2j)
    for text in ("frequency v(a) v(b)\n1 0.5 0.1\n10 0.25 0.2\n", "frequency v(a) v(a)\n1 0.5\n10 0.25\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            stability.read_ac(bad)
