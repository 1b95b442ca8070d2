import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import chain  # noqa: E402
import chainwaves  # noqa: E402
from waves import MeasureError  # noqa: E402


def test_a_good_channel_passes_every_case():
    figures = chain.measure(chainwaves.good_chain())
    assert figures["function_ok"] == 1
    assert figures["sh_peak_mv"] == pytest.approx(80.8, rel=0.01)
    assert figures["peak_after_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["hit_count"] == 1
    assert figures["flag_after_peak_us"] == pytest.approx(0.3, abs=0.02)
    assert figures["small_ok"] == 1
    assert figures["small_peak_mv"] == pytest.approx(13.7, rel=0.01)
    assert figures["rst_inside_ok"] == 1
    assert figures["rst_after_ok"] == 1
    assert figures["pileup_ok"] == 1
    assert figures["sequence_ok"] == 1
    assert figures["sequence_held"] == 5
    assert abs(figures["held_error_mv"]) < 0.05
    assert abs(figures["small_held_error_mv"]) < 0.05


def test_half_the_gain_fails_the_function():
    figures = chain.measure(chainwaves.good_chain(gain=25e-6))
    assert figures["function_ok"] == 0
    assert figures["sh_peak_mv"] == pytest.approx(40.4, rel=0.01)


def test_a_flag_that_comes_late_fails_the_function():
    assert chain.measure(chainwaves.good_chain(flag_delay=1.5e-6))["function_ok"] == 0


def test_a_flag_before_the_shaped_peak_is_a_miss_too():
    assert chain.measure(chainwaves.good_chain(flag_delay=-1.2e-6))["function_ok"] == 0


def test_a_second_hit_fails_the_function():
    figures = chain.measure(chainwaves.good_chain(extra_hit=True))
    assert figures["hit_count"] == 2
    assert figures["function_ok"] == 0


def test_a_held_value_off_by_ten_percent_fails():
    figures = chain.measure(chainwaves.good_chain(hold_error=0.1))
    assert figures["hold_error_pct"] == pytest.approx(10, abs=0.5)
    assert figures["function_ok"] == 0


def test_rearming_after_a_reset_inside_time_over_threshold_is_caught():
    assert chain.measure(chainwaves.good_chain(rearm_after_reset=True))["rst_inside_ok"] == 0


def test_a_pileup_that_raises_the_held_value_is_caught():
    figures = chain.measure(chainwaves.good_chain(pileup_raises=True))
    assert figures["pileup_ok"] == 0
    assert figures["pileup_shift_mv"] == pytest.approx(20, abs=0.5)


def test_a_schedule_that_does_not_match_the_deck_fails():
    with pytest.raises(MeasureError):
        chain.measure(chainwaves.good_chain(shift_schedule=1e-6))


def test_a_missing_column_fails():
    table = chainwaves.good_chain()
    del table["v(peak)"]
    with pytest.raises(MeasureError):
        chain.measure(table)


def test_the_entry_point_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        chain.main(chain.measure, "chain.txt")
    assert stop.value.code == 1


def test_the_held_error_is_read_on_the_bus_with_its_sign():
    figures = chain.measure(chainwaves.good_chain(bus_error=(1e-3, -2e-3)))
    assert figures["held_error_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["small_held_error_mv"] == pytest.approx(-2.0, abs=0.05)
    assert figures["small_held_error_abs_mv"] == pytest.approx(2.0, abs=0.05)


def test_an_error_after_the_main_pulse_stays_out_of_the_small_one():
    figures = chain.measure(chainwaves.good_chain(bus_error=(2e-3, 0.0)))
    assert figures["held_error_mv"] == pytest.approx(2.0, abs=0.05)
    assert abs(figures["small_held_error_mv"]) < 0.05
    assert figures["small_ok"] == 1


def test_a_small_pulse_held_more_than_a_fifth_low_on_the_bus_fails():
    figures = chain.measure(chainwaves.good_chain(bus_error=(0.0, -3e-3)))
    assert figures["small_ok"] == 0
    assert figures["small_hold_error_pct"] < 1


def test_a_photon_lost_after_a_reset_fails_the_sequence():
    figures = chain.measure(chainwaves.good_chain(lost=1))
    assert figures["sequence_ok"] == 0
    assert figures["sequence_held"] == 4


@pytest.mark.parametrize("errors", [(0.03, 0, 0, 0, 0.01), (0.01, 0, 0, 0, 0.03)])
def test_the_worst_held_photon_of_the_sequence_is_found_in_either_place(errors):
    figures = chain.measure(chainwaves.good_chain(sequence_errors=errors))
    assert figures["sequence_worst_error_pct"] == pytest.approx(3.0, abs=0.1)
    assert figures["sequence_ok"] == 1


def test_a_photon_of_the_sequence_held_six_percent_off_fails():
    assert chain.measure(chainwaves.good_chain(sequence_errors=(0, 0, 0.06, 0, 0)))["sequence_ok"] == 0


def test_a_missing_probe_column_fails():
    table = chainwaves.good_chain()
    del table["v(probe)"]
    with pytest.raises(MeasureError):
        chain.measure(table)


def test_a_record_without_the_sequence_gives_no_sequence_figures():
    table = chainwaves.good_chain()
    keep = table["time"] <= 49.2e-6
    short = {name: values[keep] for name, values in table.items()}
    figures = chain.measure(short)
    assert "sequence_ok" not in figures
    assert figures["function_ok"] == 1
    assert figures["pileup_ok"] == 1
