import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
END = 13e-6                 # end of the transients in the recorded logs


class Counter:
    """A channel whose hit fires at and above a fixed trip point, counting the transients asked for."""

    def __init__(self, level):
        self.level = level
        self.calls = 0

    def __call__(self, charge):
        self.calls += 1
        return charge >= self.level


def linear_channel(offset, step, bend=0.0):
    """trip_at(code, guess) of a die whose trip point is offset at mid code and moves step a code."""
    def trip_at(code, guess):
        distance = code - trim.MID_CODE
        return offset + step * distance + bend * distance * distance
    return trip_at


# BISECTION
def test_bisection_lands_on_a_known_trip_point():
    channel = Counter(137.3)
    found = trim.bisect(channel, 0.0, 640.0)
    assert found == pytest.approx(137.3, abs=trim.RESOLUTION)
    assert channel.calls == 11


def test_bisection_refuses_a_reversed_bracket():
    with pytest.raises(MeasureError):
        trim.bisect(Counter(100), 300.0, 100.0)


def test_bracket_grows_upwards_from_a_low_guess():
    low, high = trim.bracket(Counter(412.0), 150.0, 100.0)
    assert low < 412.0 <= high
    assert high - low == pytest.approx(200.0)


def test_bracket_grows_downwards_and_below_zero():
    low, high = trim.bracket(Counter(-77.0), 150.0, 100.0)
    assert low < -77.0 <= high


@pytest.mark.parametrize("level", [137.3, -77.0, 412.0, 3.1])
def test_trip_point_from_either_side(level):
    assert trim.trip_point(Counter(level), 150.0, 30.0) == pytest.approx(level, abs=trim.RESOLUTION)


def test_a_channel_that_never_fires_fails():
    with pytest.raises(MeasureError):
        trim.trip_point(lambda charge: False, 150.0, 100.0)


def test_a_channel_that_always_fires_fails():
    with pytest.raises(MeasureError):
        trim.trip_point(lambda charge: True, 150.0, 100.0)


# CODE CHOICE
def test_slope_of_a_linear_die():
    assert trim.slope({8: 60.0, 10: 140.0, 11: 180.0}) == pytest.approx(40.0)
    assert trim.slope({8: 60.0}) == trim.STEP_GUESS


def test_a_trip_point_that_falls_with_the_code_fails():
    with pytest.raises(MeasureError):
        trim.slope({8: 180.0, 10: 100.0})


@pytest.mark.parametrize("trips", [{8: 100.0, 9: 140.0, 10: 180.0}, {10: 180.0, 9: 140.0, 8: 100.0}])
def test_the_closest_code_in_either_order(trips):
    assert trim.closest(trips) == 9
    assert trim.neighbour(trips, 9) == 10


def test_the_closest_code_when_the_higher_code_is_better():
    assert trim.closest({9: 118.0, 10: 162.0}) == 10
    assert trim.closest({10: 162.0, 9: 118.0}) == 10
    assert trim.neighbour({10: 162.0}, 10) == 9


def test_a_tie_goes_to_the_lower_code():
    assert trim.closest({9: 130.0, 10: 170.0}) == 9
    assert trim.closest({10: 170.0, 9: 130.0}) == 9


def test_prediction_stays_inside_the_codes():
    assert trim.predict({8: -900.0}) == 15
    assert trim.predict({8: 1200.0}) == 0


@pytest.mark.parametrize("offset, step, bend", [(60.0, 40.0, 0.0), (229.0, 38.0, 0.0), (150.0, 41.0, 0.0),
                                                 (-40.0, 44.0, 0.6), (290.0, 36.0, -0.5)])
def test_search_picks_the_best_code_of_the_die(offset, step, bend):
    trip_at = linear_channel(offset, step, bend)
    trips, code = trim.search(trip_at)
    every = {each: trip_at(each, 0) for each in trim.CODES}
    assert abs(every[code] - trim.TARGET) == min(abs(value - trim.TARGET) for value in every.values())
    assert trips[trim.MID_CODE] == offset
    assert len(trips) <= 4


def test_search_ends_at_the_top_code_when_the_range_is_short():
    trips, code = trim.search(linear_channel(-400.0, 40.0))
    assert code == 15
    assert trips[15] == pytest.approx(-400.0 + 7 * 40.0)


# NGSPICE OUTPUT
def test_a_stopped_transient_reads_as_stopped():
    assert trim.stopped((CASES / "trim_stopped.txt").read_text(), END) is True


def test_a_full_transient_reads_as_not_stopped():
    assert trim.stopped((CASES / "trim_full.txt").read_text(), END) is False


def test_a_breakpoint_message_without_a_short_run_fails():
    text = (CASES / "trim_full.txt").read_text() + "\n3 : condition met: stop  when v(hit) > 0.9\n"
    with pytest.raises(MeasureError):
        trim.stopped(text, END)


def test_read_value_takes_the_last_number():
    assert trim.read_value("trim_end = 1.0e-05\nx\ntrim_end = 1.3e-05\n", "trim_end") == pytest.approx(1.3e-5)


@pytest.mark.parametrize("text", ["", "trim_end = nan\n", "trim_end = 1.3e-0x5\n", "Warning from checkvalid: vector trim_end is not available\n"])
def test_a_missing_or_garbled_value_fails(text):
    with pytest.raises(MeasureError):
        trim.read_value(text, "trim_end")


def test_operating_point_keeps_nodes_and_skips_device_internals():
    nodes = trim.operating_point((CASES / "trim_op.txt").read_text())
    assert nodes["xdut.sh"] == pytest.approx(0.2558723)
    assert nodes["in"] == pytest.approx(1.1683928)
    assert not any("#" in name or name.startswith("m.") for name in nodes)


def test_an_empty_operating_point_fails():
    with pytest.raises(MeasureError):
        trim.operating_point("No. of Data Rows : 1\n")


def test_nodesets_leave_out_the_switched_dac_legs_only():
    assert trim.trim_dependent("xdut.xtdac.d0") and trim.trim_dependent("trim3") and trim.trim_dependent("trim2_src")
    assert not trim.trim_dependent("xdut.xdisc.o2") and not trim.trim_dependent("xdut.itrim")


def test_nodesets_leave_out_the_switched_dac_legs():
    lines = trim.nodesets({"in": 1.16, "xdut.xtdac.d2": 1.8, "xdut.out": 1.36, "trim0": 0.0})
    assert lines == [".nodeset v(in)=1.16", ".nodeset v(xdut.out)=1.36"]


def test_failure_finds_an_error_after_a_prompt():
    assert "no such device" in trim.failure((CASES / "trim_error.txt").read_text())
    assert trim.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-05\n") is not None


def test_clean_logs_have_no_failure():
    for name in ("trim_stopped.txt", "trim_full.txt", "trim_op.txt"):
        assert trim.failure((CASES / name).read_text()) is None


def test_fired_follows_the_sign_of_the_charge():
    assert trim.fired(True, 120.0) and not trim.fired(False, 120.0)
    assert trim.fired(False, -60.0) and not trim.fired(True, -60.0)


def test_a_pulse_of_the_wrong_size_fails():
    trim.check_pulse(274, 274 * trim.GAIN * 0.85)
    for ratio in (0.4, 2.5, -1.0):
        with pytest.raises(MeasureError):
            trim.check_pulse(274, 274 * trim.GAIN * ratio)


# DECK AND COMMAND
def test_deck_sets_the_code_on_the_trim_inputs():
    text = trim.deck("trim test", "header.spice", "cells.spice", 1.8, 11, 0.2625)
    assert "Vtrim0 trim0_src 0 1.8" in text and "Vtrim1 trim1_src 0 1.8" in text
    assert "Vtrim2 trim2_src 0 0" in text and "Vtrim3 trim3_src 0 1.8" in text
    assert "Rtrim2 trim2_src trim2 10k" in text
    assert text.startswith("trim test\n") and text.rstrip().endswith(".end")


def test_deck_sets_the_threshold_and_starts_in_reset():
    text = trim.deck("trim test", "header.spice", "cells.spice", 1.7, 8, 0.2631)
    assert "Vth vth_src 0 0.2631" in text
    assert "Vrst rst_src 0 pwl(0 1.7 5e-07 1.7 5.01e-07 0)" in text


# GLOBAL THRESHOLD
def test_threshold_sits_150_electrons_above_the_nominal_baseline():
    assert trim.threshold_level(0.2549) == pytest.approx(0.2549 + 7.5e-3, abs=1e-9)
    assert trim.threshold_level(0.2480) < trim.threshold_level(0.2549)


def test_nominal_header_switches_mismatch_off():
    header = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"
    nominal = trim.nominal_header(header)
    assert ".param MC_MM_SWITCH=0" in nominal and "MC_MM_SWITCH=1" not in nominal
    assert ".param MC_PR_SWITCH=0" in nominal and ".option seed=3" in nominal


def test_nominal_header_refuses_a_header_without_or_with_two_switches():
    for header in ("* tt\n.param MC_PR_SWITCH=0\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n", ""):
        with pytest.raises(MeasureError):
            trim.nominal_header(header)


def test_search_starts_above_a_threshold_under_the_baseline():
    assert trim.first_quiet(lambda code: code < 11) == 11
    assert trim.first_quiet(lambda code: False) == trim.MID_CODE
    with pytest.raises(MeasureError):
        trim.first_quiet(lambda code: True)


def test_search_from_a_higher_code_still_picks_the_closest():
    trips, code = trim.search(linear_channel(-60.0, 40.0), start=12)
    assert code == 13
    assert abs(trips[code] - trim.TARGET) <= 20.0


# SMALL PULSE
def small_table(amplitude=13.7e-3, held_error=0.0, hits=1, flags=1, vddd=1.8):
    """A shaped 274 e- pulse on a 0.255 V baseline, with its hits, flags and held value."""
    time_axis = np.linspace(0, 12e-6, 2401)
    rise = np.clip((time_axis - trim.INJECTION) / 1e-6, 0, None)
    sh = 0.255 + amplitude * rise * np.exp(1 - rise)
    hold = np.where(time_axis > trim.INJECTION + 1e-6, 0.255 + amplitude + held_error, 0.25)
    hit = np.zeros_like(time_axis)
    for index in range(hits):
        start = trim.INJECTION + 0.5e-6 + index * 3e-6
        hit[(time_axis > start) & (time_axis < start + 1e-6)] = vddd
    flag = np.where(time_axis > trim.INJECTION + 1.3e-6, vddd if flags else 0.0, 0.0)
    return {"time": time_axis, "v(xdut.sh)": sh, "v(xdut.hold)": hold, "v(hit)": hit, "v(peak)": flag,
            "v(vddd)": np.full_like(time_axis, vddd)}


def test_small_pulse_held_and_flagged():
    figures = trim.small_pulse(small_table(held_error=0.8e-3))
    assert figures["small_ok"] == 1
    assert figures["small_peak_mv"] == pytest.approx(13.7, abs=0.05)
    assert figures["small_held_error_mv"] == pytest.approx(0.8, abs=0.05)


def test_small_pulse_error_keeps_its_sign():
    assert trim.small_pulse(small_table(held_error=-2.0e-3))["small_held_error_mv"] == pytest.approx(-2.0, abs=0.05)
    assert trim.small_pulse(small_table(held_error=2.0e-3))["small_held_error_mv"] == pytest.approx(2.0, abs=0.05)


def test_small_pulse_fails_when_held_far_off_or_not_fired():
    assert trim.small_pulse(small_table(held_error=3.5e-3))["small_ok"] == 0
    assert trim.small_pulse(small_table(held_error=-13.7e-3))["small_ok"] == 0
    assert trim.small_pulse(small_table(hits=0))["small_ok"] == 0
    assert trim.small_pulse(small_table(hits=2))["small_ok"] == 0
    assert trim.small_pulse(small_table(flags=0))["small_ok"] == 0


def test_small_pulse_refuses_a_missing_column_or_no_logic_level():
    table = small_table()
    del table["v(peak)"]
    with pytest.raises(MeasureError):
        trim.small_pulse(table)
    with pytest.raises(MeasureError):
        trim.small_pulse(small_table(vddd=0.2))
    with pytest.raises(MeasureError):
        trim.small_pulse(small_table(amplitude=-5e-3))


def test_the_command_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "threshold_e" not in done.stdout


def _channel(outcomes):
    """A channel whose operating points come from outcomes, keyed by whether a guess was given."""
    channel = object.__new__(trim.Channel)
    channel.log = io.StringIO()
    calls = []

    def released_point(header, vth, stem, guess):
        calls.append((stem, bool(guess)))
        result = outcomes[bool(guess)]
        if isinstance(result, Exception):
            raise result
        return result

    channel.released_point = released_point
    return channel, calls


def test_a_seed_without_an_operating_point_is_tried_again_from_the_benches_guesses():
    nodes = {"xdut.sh": 0.2506}
    channel, calls = _channel({True: trim.NoOperatingPoint("ngspice: Note: Transient op finished successfully"), False: nodes})
    assert channel.settle("header", 0.258, "trim", {"in": 1.16}) == nodes
    assert calls == [("trim", True), ("trim_unseeded", False)]


def test_no_operating_point_from_the_benches_guesses_fails():
    channel, calls = _channel({False: trim.NoOperatingPoint("ngspice: Note: Transient op finished successfully")})
    with pytest.raises(trim.NoOperatingPoint):
        channel.settle("header", 0.258, "trim_nominal", {})
    assert calls == [("trim_nominal", False)]


def test_other_failures_are_not_retried():
    channel, calls = _channel({True: MeasureError("ngspice: Error: no such vector"), False: {"xdut.sh": 0.25}})
    with pytest.raises(MeasureError):
        channel.settle("header", 0.258, "trim", {"in": 1.16})
    assert calls == [("trim", True)]


def test_only_the_transient_fallback_counts_as_no_operating_point():
    assert "transient op" in trim.failure("Note: Transient op finished successfully\n").lower()
    assert not isinstance(MeasureError("x"), trim.NoOperatingPoint)
