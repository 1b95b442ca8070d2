import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import overload  # noqa: E402
from chainwaves import GAIN, HIGH, STEP, VBL, crrc, write  # noqa: E402
from waves import MeasureError  # noqa: E402

END = 96e-6
RAIL = 1.88


def overload_record(errors=(0.0, 0.0), held_at_zero=None, unflagged=None, shift_schedule=0.0, charge=84000,
                    idle_offset=0.0, second_hit_held=False, reference_errors=(0.0, 0.0)):
    """errors are the relative errors of the two held photons after the overload, reference_errors those
    of the same photons before it; held_at_zero and unflagged name a photon after the overload (0 or 1)
    that keeps hold at VBL or never raises peak; idle_offset moves hold between pulses; second_hit_held
    keeps a value taken 10 us after the overload until the reset after the first photon."""
    time = np.arange(0, END + STEP / 2, STEP)
    sh = VBL + np.minimum(crrc(time, overload.OVERLOAD, charge), RAIL - VBL)
    for _, start, photon_charge, _ in (*overload.REFERENCES, *overload.PHOTONS):
        sh = sh + crrc(time, start, photon_charge)
    hit = np.where(sh > VBL + 150 * GAIN, HIGH, 0.0)
    rst = np.zeros_like(time)
    resets = [overload.START_RESET, *(reset for _, _, _, reset in overload.REFERENCES), overload.OVERLOAD_RESET,
              *(reset for _, _, _, reset in overload.PHOTONS)]
    for moment in resets:
        rst[(time >= moment + shift_schedule) & (time < moment + shift_schedule + overload.RESET_WIDTH)] = HIGH

    # the overload is held at the rail and flagged until its reset
    hold = np.full_like(time, VBL + idle_offset)
    peak = np.zeros_like(time)
    held = (time >= overload.OVERLOAD + 2e-6) & (time < overload.OVERLOAD_RESET)
    hold[held] = RAIL
    peak[held] = HIGH

    for index, (_, start, _, stop) in enumerate(overload.REFERENCES):
        held = (time >= start + 1e-6) & (time < stop)
        top = sh[(time >= start) & (time < stop)].max()
        hold[held] = top + (top - VBL) * reference_errors[index]
        peak[(time >= start + 1.3e-6) & (time < stop)] = HIGH

    for index, (_, start, _, stop) in enumerate(overload.PHOTONS):
        held = (time >= start + 1e-6) & (time < stop)
        if index != held_at_zero:
            top = sh[(time >= start) & (time < stop)].max()
            hold[held] = top + (top - VBL) * errors[index]
        else:
            hold[held] = VBL - 0.03e-3
        if index != unflagged:
            peak[(time >= start + 1.3e-6) & (time < stop)] = HIGH
    if second_hit_held:
        held = (time >= overload.OVERLOAD + 10e-6) & (time < overload.PHOTONS[0][3])
        hold[held] = RAIL - 0.6
        peak[held] = HIGH
    return {"time": time, "v(xdut.sh)": sh, "v(xdut.hold)": hold, "v(hit)": hit, "v(peak)": peak,
            "v(rst)": rst, "v(bus)": hold + 0.6, "v(vbl)": np.full_like(time, VBL)}


def test_a_good_record_recovers():
    figures = overload.measure(overload_record())
    assert figures["recovery_ok"] == 1
    assert figures["first_peak_mv"] == pytest.approx(1616 * GAIN * 1e3, rel=0.01)
    assert figures["second_peak_mv"] == pytest.approx(274 * GAIN * 1e3, rel=0.01)
    assert figures["overload_peak_mv"] == pytest.approx((RAIL - VBL) * 1e3, rel=0.01)
    for name in ("first", "second"):
        assert figures[f"{name}_hits"] == 1
        assert figures[f"{name}_flags"] == 1
        assert abs(figures[f"{name}_held_error_pct"]) < 0.05


def test_a_photon_flagged_with_nothing_held_fails():
    figures = overload.measure(overload_record(held_at_zero=0))
    assert figures["recovery_ok"] == 0
    assert figures["first_flags"] == 1
    assert figures["first_held_error_pct"] == pytest.approx(-100, abs=0.5)


def test_a_stretcher_still_holding_the_overload_fails():
    figures = overload.measure(overload_record(second_hit_held=True))
    assert figures["recovery_ok"] == 0
    assert figures["first_flags"] == 0
    assert figures["first_hits"] == 1
    assert abs(figures["first_bus_step_mv"]) < 0.01
    assert figures["second_flags"] == 1


def test_the_bus_step_and_the_idle_level_are_read_with_their_sign():
    figures = overload.measure(overload_record(idle_offset=-2e-3))
    assert figures["first_idle_offset_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["second_idle_offset_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["first_bus_step_mv"] == pytest.approx(1616 * GAIN * 1e3 + 2.0, rel=0.01)
    assert figures["second_bus_step_mv"] == pytest.approx(274 * GAIN * 1e3 + 2.0, rel=0.01)


def test_a_missing_flag_fails():
    figures = overload.measure(overload_record(unflagged=1))
    assert figures["recovery_ok"] == 0
    assert figures["second_flags"] == 0
    assert figures["second_hits"] == 1


@pytest.mark.parametrize("errors", [(0.03, 0.0), (0.0, -0.03), (0.03, 0.01), (0.01, 0.03)])
def test_a_photon_held_three_percent_off_fails(errors):
    figures = overload.measure(overload_record(errors=errors))
    assert figures["recovery_ok"] == 0
    assert figures["first_held_error_pct"] == pytest.approx(errors[0] * 100, abs=0.05)
    assert figures["second_held_error_pct"] == pytest.approx(errors[1] * 100, abs=0.05)


@pytest.mark.parametrize("errors", [(0.01, 0.0), (0.0, -0.01), (0.01, 0.005), (0.005, -0.01)])
def test_a_photon_held_one_percent_off_passes(errors):
    figures = overload.measure(overload_record(errors=errors))
    assert figures["recovery_ok"] == 1
    assert figures["first_held_error_pct"] == pytest.approx(errors[0] * 100, abs=0.05)
    assert figures["second_held_error_pct"] == pytest.approx(errors[1] * 100, abs=0.05)


def test_an_overload_that_stays_in_range_cannot_be_judged():
    with pytest.raises(MeasureError):
        overload.measure(overload_record(charge=8400))


def test_a_schedule_that_does_not_match_the_deck_fails():
    with pytest.raises(MeasureError):
        overload.measure(overload_record(shift_schedule=1e-6))


@pytest.mark.parametrize("name", ["v(xdut.hold)", "v(peak)", "v(rst)", "v(bus)", "v(vbl)"])
def test_a_missing_column_fails(name):
    table = overload_record()
    del table[name]
    with pytest.raises(MeasureError):
        overload.measure(table)


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    (folder / "run.log").write_text("Initial Transient Solution\n")
    with pytest.raises(SystemExit) as stop:
        overload.main(overload.measure, "overload.txt")
    return stop.value.code


def test_the_entry_point_prints_the_figures_of_a_good_table(tmp_path, monkeypatch, capsys):
    write(tmp_path / "overload.txt", overload_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    overload.main(overload.measure, "overload.txt")
    assert "recovery_ok = 1" in capsys.readouterr().out


def test_the_entry_point_fails_on_a_garbled_table(tmp_path, monkeypatch):
    write(tmp_path / "overload.txt", overload_record())
    lines = (tmp_path / "overload.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    (tmp_path / "overload.txt").write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, monkeypatch) == 1


def test_the_entry_point_fails_on_a_missing_table(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch) == 1


def test_a_pedestal_that_the_photons_had_before_the_overload_passes():
    figures = overload.measure(overload_record(errors=(0.0, -0.025), reference_errors=(0.0, -0.025)))
    assert figures["recovery_ok"] == 1
    assert figures["second_held_shift_pct"] == pytest.approx(0, abs=0.05)
    assert figures["second_held_error_pct"] == pytest.approx(-2.5, abs=0.05)
    assert figures["second_reference_held_error_pct"] == pytest.approx(-2.5, abs=0.05)


@pytest.mark.parametrize("errors, references, shifts", [
    ((-0.025, 0.0), (0.0, -0.025), (-2.5, 2.564)),
    ((0.0, -0.025), (-0.025, 0.0), (2.564, -2.5)),
])
def test_a_shift_from_the_photon_before_the_overload_fails_in_either_photon(errors, references, shifts):
    figures = overload.measure(overload_record(errors=errors, reference_errors=references))
    assert figures["recovery_ok"] == 0
    assert figures["first_held_shift_pct"] == pytest.approx(shifts[0], abs=0.05)
    assert figures["second_held_shift_pct"] == pytest.approx(shifts[1], abs=0.05)


def test_a_reference_held_at_zero_cannot_pass():
    figures = overload.measure(overload_record(reference_errors=(-1.0, 0.0)))
    assert figures["recovery_ok"] == 0
    assert figures["first_held_shift_pct"] == -999
