import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402


def test_read_table_by_name(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a)\n0 1\n1e-6 2\n2e-6 3\n")
    table = waves.read_table(path)
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][2] == 3


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1e-6 x\n", "time v(a)\n0 1 2\n1e-6 1 2\n",
                                  "time v(a)\n1e-6 1\n0 2\n", "time v(a)\n0 1\n1e-6 nan\n"])
def test_read_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waves.read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "none.txt")


def test_edges_find_rising_and_falling_times():
    time = np.linspace(0, 10, 1001)
    square = np.where((time > 2) & (time < 5), 1.0, 0.0)
    assert waves.edges(time, square, 0.5, 0, 10) == pytest.approx([2.0], abs=0.011)
    assert waves.edges(time, square, 0.5, 0, 10, rising=False) == pytest.approx([5.0], abs=0.011)
    assert waves.edges(time, square, 0.5, 3, 10) == []


def test_peak_of_a_parabola_between_samples():
    time = np.linspace(0, 1, 11)
    values = 2 - (time - 0.43) ** 2
    top, when = waves.peak(time, values, 0, 1)
    assert top == pytest.approx(2, abs=1e-9)
    assert when == pytest.approx(0.43, abs=1e-9)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        waves.window(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        waves.value_at(time, time, -0.1)


def test_figures_refuse_a_value_that_is_not_finite():
    assert waves.figures({"a": 1.5}) == "a = 1.5"
    with pytest.raises(MeasureError):
        waves.figures({"a": float("nan")})


def test_a_transient_operating_point_is_refused():
    waves.converged("Note: True gmin stepping completed\n")
    with pytest.raises(MeasureError):
        waves.converged("Note: Transient op started\nNote: Transient op finished successfully\n")


def test_printed_values_are_read_once_each():
    log = "Circuit: x\nvsd_mf_mv = 1.5126978202e+02\nmf_pa = 5.0009\nvsd_mf_mv_extra = 3\n"
    values = waves.printed(log, ("vsd_mf_mv", "mf_pa"))
    assert values == {"vsd_mf_mv": pytest.approx(151.26978202), "mf_pa": pytest.approx(5.0009)}


def test_printed_values_refuse_a_missing_repeated_or_garbled_line():
    for log in ("mf_pa = 5\n", "vsd_mf_mv = 150\nvsd_mf_mv = 151\nmf_pa = 5\n", "vsd_mf_mv = abc\nmf_pa = 5\n"):
        with pytest.raises(MeasureError):
            waves.printed(log, ("vsd_mf_mv", "mf_pa"))
