import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import testmode  # noqa: E402
from chainwaves import HIGH, SHIFT, STEP, VBL, crrc, write  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "testmode.sp"
GAIN = 50e-6
CT = 2.98e-15
CF = 20e-15
END = 132.1e-6
IDLE_OUT = 1.3


# SYNTHETIC RECORD
def record(errors=(0.0, 0.0, 0.0), ct=CT, offset_e=0.0, probe_gain=1.0, rise_hit=False, lost_flag=None,
           moved_edge=0.0, vt_scale=1.0, baseline_step=0.0):
    """errors are the relative errors of the 150, 1616 and 8400 e- test pulses, offset_e the charge of
    the Vt = 0 pulse's falling edge (its rising edge has the opposite sign), probe_gain the bus reading
    of the shaped signal, lost_flag a test charge whose falling edge raises no peak flag, and baseline_step
    a shift of sh that each rising edge leaves until after the falling edge's pulse."""
    time = np.arange(0, END + STEP / 2, STEP)
    sh = np.full_like(time, VBL)
    out = np.full_like(time, IDLE_OUT)

    def inject(start, electrons):
        nonlocal sh, out
        sh = sh + crrc(time, start, electrons, gain=GAIN)
        out = out + np.where(time >= start, electrons * testmode.ELECTRON / CF, 0.0)

    for charge, (start, _) in testmode.REFERENCES.items():
        inject(start, charge)
    inject(testmode.PROBED, 1616)
    inject(testmode.OFFSET[0], -offset_e)
    inject(testmode.OFFSET[1], offset_e)
    test_en = np.zeros_like(time)
    test_in = np.zeros_like(time)
    test_en[(time >= testmode.OFFSET[0]) & (time < testmode.OFFSET[1])] = HIGH
    for (charge, (volts, rise, fall, _)), error in zip(testmode.TESTS.items(), errors):
        electrons = ct * volts / testmode.ELECTRON
        inject(rise, -electrons)
        inject(fall, electrons * (1 + error))
        test_en[(time >= rise) & (time < fall + (moved_edge if charge == 1616 else 0.0))] = HIGH
        sh[(time >= rise + 5e-6) & (time < fall + 5e-6)] += baseline_step
        test_in[time >= rise - 2e-6] = volts * vt_scale

    threshold = VBL + 150 * GAIN
    hit = np.where(sh > threshold, HIGH, 0.0)
    if rise_hit:
        rise = testmode.TESTS[1616][1]
        hit[(time > rise + 3e-6) & (time < rise + 3.2e-6)] = HIGH
    rst = np.zeros_like(time)
    for moment in (testmode.START_RESET, *testmode.RESETS):
        rst[(time >= moment) & (time < moment + 0.5e-6)] = HIGH
    peak = np.zeros_like(time)
    lost = testmode.TESTS[lost_flag][2] if lost_flag else None
    for armed in np.flatnonzero((hit[1:] > 0) & (hit[:-1] == 0)):
        start = time[armed + 1]
        if lost is not None and lost < start < lost + 2e-6:
            continue
        stop = min(moment for moment in (*testmode.RESETS, END + 1) if moment > start)
        peak[(time >= start + 1e-6) & (time < stop)] = HIGH

    probe = np.zeros_like(time)
    shown = (time >= testmode.PROBE[0]) & (time < testmode.PROBE[1])
    probe[shown] = HIGH
    bus = np.full_like(time, VBL + SHIFT)
    bus[shown] = VBL + SHIFT + (sh[shown] - VBL) * probe_gain

    ramp = np.clip((time - 0.2e-6) / 1e-6, 0, 1)
    current = 30e-12 + np.where((time > 0.2e-6) & (time < 1.2e-6), ct * 1e6, 0.0)
    return {"time": time, "v(xdut.sh)": sh, "v(xdut.out)": out, "v(bus)": bus, "v(hit)": hit, "v(peak)": peak,
            "v(rst)": rst, "v(probe)": probe, "v(test_en)": test_en, "v(test_in)": test_in, "v(ctm)": ramp,
            "i(vcin)": current}


# CHARGE
def test_a_good_record_passes_every_row():
    figures = testmode.measure(record())
    assert figures["ct_ff"] == pytest.approx(2.98, abs=0.005)
    assert figures["gain_uv_per_e"] == pytest.approx(50, rel=0.005)
    assert figures["peaking_us"] == pytest.approx(1.0, abs=0.02)
    for charge in (150, 1616, 8400):
        assert abs(figures[f"charge_error_{charge}_pct"]) < 0.15
    assert figures["charge_error_pct"] < 0.15
    assert figures["edges_ok"] == 1
    assert figures["rise_hits"] == 0
    assert figures["offset_e"] < 0.05
    assert figures["probe_error_pct"] < 0.1


def test_test_pulses_two_percent_high_read_two_percent():
    figures = testmode.measure(record(errors=(0.02, 0.02, 0.02)))
    for charge in (150, 1616, 8400):
        assert figures[f"charge_error_{charge}_pct"] == pytest.approx(2, abs=0.1)
    assert figures["charge_error_pct"] == pytest.approx(2, abs=0.1)


def test_a_test_pulse_twice_too_large_fails():
    figures = testmode.measure(record(errors=(0.0, 1.0, 0.0)))
    assert figures["charge_error_1616_pct"] == pytest.approx(100, abs=0.5)
    assert figures["charge_error_pct"] > 3


@pytest.mark.parametrize("errors,worst", [((-0.04, 0.0, -0.01), 150), ((-0.01, 0.0, -0.04), 8400)])
def test_the_worst_charge_error_is_found_in_either_place(errors, worst):
    figures = testmode.measure(record(errors=errors))
    assert figures[f"charge_error_{worst}_pct"] == pytest.approx(-4, abs=0.1)
    assert figures["charge_error_pct"] == pytest.approx(4, abs=0.1)


def test_the_expected_charge_follows_the_corner_ct():
    # At the high MIM corner 449 mV gives about 10200 e-, measured against the 8400 e- reference.
    figures = testmode.measure(record(ct=3.63e-15))
    assert figures["ct_ff"] == pytest.approx(3.63, abs=0.005)
    assert figures["test_8400_e"] == pytest.approx(3.63e-15 * 0.449 / testmode.ELECTRON, rel=0.002)
    assert figures["charge_error_pct"] < 0.15


def test_a_baseline_left_by_the_rising_edge_is_not_counted_as_charge():
    # 0.5 mV is 10 e-, which would read 7% on the 150 e- pulse against the level before the rising edge
    figures = testmode.measure(record(baseline_step=0.5e-3))
    assert figures["baseline_150_uv"] == pytest.approx(500, abs=5)
    assert figures["charge_error_pct"] < 0.15


# EDGES, OFFSET AND PROBE
def test_a_hit_after_a_rising_edge_fails_the_edges():
    figures = testmode.measure(record(rise_hit=True))
    assert figures["rise_hits"] == 1
    assert figures["edges_ok"] == 0


def test_a_falling_edge_without_a_flag_fails_the_edges():
    figures = testmode.measure(record(lost_flag=8400))
    assert figures["flags_8400"] == 0
    assert figures["edges_ok"] == 0


def test_an_offset_is_read_back_with_its_size_and_sign():
    figures = testmode.measure(record(offset_e=3.0))
    assert figures["offset_fall_e"] == pytest.approx(3.0, abs=0.05)
    assert figures["offset_rise_e"] == pytest.approx(-3.0, abs=0.05)
    assert figures["offset_e"] == pytest.approx(3.0, abs=0.05)


def test_a_probe_at_half_amplitude_fails():
    figures = testmode.measure(record(probe_gain=0.5))
    assert figures["probe_error_pct"] == pytest.approx(50, abs=0.5)


# SCHEDULE
def seconds(word):
    return float(word[:-1]) * 1e-6 if word.endswith("u") else float(word)


def turns(points):
    """Times at which a pwl list leaves 0 (rising) and returns to 0 (falling)."""
    words = points.replace("+", " ").split()
    pairs = list(zip(words[0::2], words[1::2]))
    rising = [seconds(before[0]) for before, after in zip(pairs, pairs[1:]) if before[1] == "0" and after[1] != "0"]
    falling = [seconds(before[0]) for before, after in zip(pairs, pairs[1:]) if before[1] != "0" and after[1] == "0"]
    return rising, falling


def test_the_schedule_matches_the_deck():
    text = DECK.read_text()
    rst = re.search(r"(?s)^Vrst rst_src 0 pwl\((.*?)\)", text, re.M).group(1)
    assert turns(rst)[0] == pytest.approx([testmode.START_RESET, *testmode.RESETS], abs=2e-9)
    test_en = re.search(r"alter @vten\[pwl\] = \[(.*?)\]", text).group(1)
    pulses = [testmode.OFFSET, *((rise, fall) for _, rise, fall, _ in testmode.TESTS.values())]
    assert turns(test_en) == (pytest.approx([rise for rise, _ in pulses], abs=3e-9),
                              pytest.approx([fall for _, fall in pulses], abs=3e-9))
    show = re.search(r"(?m)^Vshow show_src 0 pwl\((.*?)\)", text).group(1)
    assert turns(show) == ([pytest.approx(testmode.PROBE[0], abs=2e-9)], [pytest.approx(testmode.PROBE[1], abs=2e-9)])
    photons = sorted((float(start) * 1e-6, int(charge)) for charge, start in re.findall(r"(?m)^X\w+ in photon q=(\d+) t0=([\d.]+)u", text))
    planned = sorted([(start, charge) for charge, (start, _) in testmode.REFERENCES.items()] + [(testmode.PROBED, 1616)])
    assert photons == [(pytest.approx(start, abs=1e-9), charge) for start, charge in planned]

    # test_in takes each Vt before its rising edge
    words = re.search(r"alter @vtin\[pwl\] = \[(.*?)\]", text).group(1).split()
    levels = [(seconds(moment), float(level[:-1]) * 1e-3 if level.endswith("m") else float(level))
              for moment, level in zip(words[0::2], words[1::2])]
    for volts, rise, fall, _ in testmode.TESTS.values():
        assert [level for moment, level in levels if moment <= rise][-1] == pytest.approx(volts)
        assert all(level == pytest.approx(volts) for moment, level in levels if rise <= moment <= fall)


# BROKEN RECORDS
def test_a_test_en_edge_off_the_schedule_fails():
    with pytest.raises(MeasureError):
        testmode.measure(record(moved_edge=1e-6))


def test_a_test_level_off_its_vt_fails():
    with pytest.raises(MeasureError):
        testmode.measure(record(vt_scale=1.1))


def test_a_missing_column_fails():
    table = record()
    del table["i(vcin)"]
    with pytest.raises(MeasureError):
        testmode.measure(table)


def test_a_plate_current_of_the_wrong_sign_fails():
    table = record()
    table["i(vcin)"] = -table["i(vcin)"]
    with pytest.raises(MeasureError):
        testmode.measure(table)


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        testmode.main(testmode.measure, "testmode.txt")
    return stop.value.code


def test_the_entry_point_prints_the_figures_of_a_good_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("anode_pa = 5.0\n")
    write(tmp_path / "testmode.txt", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    testmode.main(testmode.measure, "testmode.txt")
    assert "edges_ok = 1" in capsys.readouterr().out


def test_the_entry_point_fails_on_a_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("anode_pa = 5.0\n")
    shutil.copy(CASES / "testmode_garbled.txt", tmp_path / "testmode.txt")
    assert run_main(tmp_path, monkeypatch) == 1


def test_the_entry_point_fails_on_a_missing_table(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("anode_pa = 5.0\n")
    assert run_main(tmp_path, monkeypatch) == 1
