import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402
from waves import MeasureError  # noqa: E402

VDD = 1.8
VBL = 0.25
GAIN = 50e-6
RAMP = 1e-6
PHOTON = RAMP + 1.1e-3
POINT = {"core_op_v": 0.047, "in_op_v": 1.158, "sh_op_v": 0.2549}


def approach(time, start, final, moment, tau):
    """final after moment, start before it, joined by an exponential with time constant tau."""
    after = np.clip(time - moment, 0, None)
    return final + (start - final) * np.exp(-after / tau)


def run(in_settles=300e-6, sh_settles=400e-6, sh_end_error=0.0, gain=GAIN, flag_delay=0.3e-6, por_at=120e-6,
        fast_at=400e-6, extra_hit=False):
    """A ramp and a photon with known answers: the CSA input and sh reach the point at the given times."""
    coarse = np.arange(0, PHOTON - 7e-6, 1e-6)
    fine = np.arange(PHOTON - 7e-6, PHOTON + 10e-6 + 1e-9, 5e-9)
    time = np.concatenate([coarse, fine])
    supply = np.clip(time / RAMP, 0, 1) * VDD

    # each waveform steps to 0.1 mV short of the point, then creeps the rest with 50 us
    csa_input = np.where(time < in_settles, 0.9, POINT["in_op_v"] + 1e-4 * np.exp(-(time - in_settles) / 50e-6))
    baseline = POINT["sh_op_v"] + sh_end_error
    shaped = np.where(time < sh_settles, 0.0, baseline + 1e-4 * np.exp(-(time - sh_settles) / 50e-6))
    after = np.clip(time - PHOTON, 0, None) / 1e-6
    shaped = shaped + 1616 * gain * math.e * after * np.exp(-after)

    por = np.where(time < por_at, supply, 0.0)
    fast = np.where(time < fast_at, supply, 0.0)
    threshold = baseline + 150 * GAIN
    hit = np.where(shaped > threshold, VDD, 0.0)
    if extra_hit:
        hit[(time > PHOTON + 6e-6) & (time < PHOTON + 6.2e-6)] = VDD
    top = baseline + 1616 * gain
    hold = np.where(time >= PHOTON + 1e-6, top, VBL)
    peak = np.where(time >= PHOTON + 1e-6 + flag_delay, VDD, 0.0)
    rst = np.where((time >= PHOTON - 6e-6) & (time < PHOTON - 5.5e-6), VDD, 0.0)

    table = {
        "time": time, "v(vdd)": supply, "v(in)": csa_input, "v(xdut.sh)": shaped, "v(xdut.por)": por,
        "v(xdut.xshaper.fast)": fast, "v(xdut.xshaper.out1)": np.full_like(time, 1.17),
        "v(xdut.xcsa.g)": approach(time, 0.3, 1.108, por_at, 60e-6), "v(xdut.hold)": hold, "v(hit)": hit,
        "v(peak)": peak, "v(rst)": rst, "v(ramp_end)": np.full_like(time, RAMP),
        "v(photon_at)": np.full_like(time, PHOTON),
        "v(xdut.xbias.nr)": approach(time, 0.0, POINT["core_op_v"], RAMP, 0.5e-6),
    }
    for port in startup.PORTS:
        table[f"v(xdut.{port})"] = approach(time, 0.0, 0.6, RAMP, 0.5e-6)
    return table


def test_a_channel_that_settles_is_ready_and_takes_the_photon():
    figures = startup.measure(run(), POINT)
    assert figures["ready_us"] == pytest.approx(399, abs=1.5)
    assert figures["settle_us"] == pytest.approx(399, abs=1.5)
    assert figures["function_ok"] == 1
    assert figures["sh_peak_mv"] == pytest.approx(80.8, rel=0.01)
    assert figures["peak_after_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["in_end_mv"] < 0.01 and figures["sh_end_mv"] < 0.01
    assert figures["time_us"] == pytest.approx(3.5, abs=0.6)


def test_readiness_waits_for_the_later_of_input_and_baseline():
    assert startup.measure(run(in_settles=700e-6, sh_settles=200e-6), POINT)["ready_us"] == pytest.approx(699, abs=1.5)
    assert startup.measure(run(in_settles=200e-6, sh_settles=700e-6), POINT)["ready_us"] == pytest.approx(699, abs=1.5)


def test_a_baseline_two_millivolts_off_gives_no_readiness_but_settles():
    figures = startup.measure(run(sh_end_error=2e-3), POINT)
    assert "ready_us" not in figures
    assert figures["settle_us"] == pytest.approx(399, abs=1.5)
    assert figures["sh_end_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["function_ok"] == 1


def test_a_bias_that_disagrees_with_the_operating_point_gives_no_readiness():
    figures = startup.measure(run(), dict(POINT, core_op_v=0.05))
    assert figures["core_error_pct"] == pytest.approx(6.0, abs=0.1)
    assert "ready_us" not in figures


def test_the_edges_are_found_and_read():
    figures = startup.measure(run(por_at=150e-6, fast_at=450e-6), POINT)
    assert figures["por_us"] == pytest.approx(149, abs=1.5)
    assert figures["fast_us"] == pytest.approx(449, abs=1.5)
    assert figures["por_g_v"] == pytest.approx(0.3, abs=0.01)
    assert figures["fast_g_v"] == pytest.approx(1.108, abs=0.01)
    assert figures["fast_out1_v"] == pytest.approx(1.17)


def test_a_fast_mode_that_ends_before_por_is_refused():
    with pytest.raises(MeasureError):
        startup.measure(run(por_at=450e-6, fast_at=150e-6), POINT)


def test_half_the_gain_fails_the_function():
    figures = startup.measure(run(gain=25e-6), POINT)
    assert figures["sh_peak_mv"] == pytest.approx(40.4, rel=0.01)
    assert figures["function_ok"] == 0


def test_a_late_flag_or_a_second_hit_fails_the_function():
    assert startup.measure(run(flag_delay=1.5e-6), POINT)["function_ok"] == 0
    figures = startup.measure(run(extra_hit=True), POINT)
    assert figures["hit_count"] == 2
    assert figures["function_ok"] == 0


def test_a_missing_column_is_refused():
    table = run()
    del table["v(xdut.xshaper.fast)"]
    with pytest.raises(MeasureError):
        startup.measure(table, POINT)


def test_the_operating_point_is_read_from_the_log():
    text = "anode_pa = 1.2e-03\ncore_op_v = 4.7e-02\nin_op_v = 1.158e+00\nsh_op_v = 2.549e-01\n"
    assert startup.operating_point(text) == pytest.approx(POINT)
    with pytest.raises(MeasureError):
        startup.operating_point("in_op_v = 1.158\n")
