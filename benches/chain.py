"""Figures of the chain bench from its table of sh, hold, hit, peak, rst and bus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, edges, main, peak, value_at  # noqa: E402

GAIN = 50e-6                # V per electron above VBL
FULL_SCALE = 8400 * GAIN    # 0.42 V

# SCHEDULE
# The same times stand in benches/chain.sp.
MAIN = 2e-6                 # 1616 e-
SMALL = 14e-6               # 274 e-
LARGE = 24e-6               # 8400 e-
PILEUP = (42e-6, 43.5e-6)   # 1616 e- twice
START_RESET = 0.5e-6        # clears the latches left open by the operating point
RESETS = (11e-6, 20e-6, 27.5e-6, 38e-6)
RESET_WIDTH = 0.5e-6


def logic_level(table):
    return 0.5 * float(column(table, "v(rst)").max())


def check_schedule(time, rst, level):
    planned = (START_RESET, *RESETS)
    found = edges(time, rst, level, time[0], time[-1])
    if len(found) != len(planned) or any(abs(seen - when) > 20e-9 for seen, when in zip(found, planned)):
        raise MeasureError(f"rst rises at {found}, not at the schedule {list(planned)}")


def pulse_case(time, sh, hold, hit, peak_flag, level, start, stop, expected_mv, baseline):
    """One pulse from start until the next reset at stop: shaped peak, hits, held value, flag."""
    top, top_time = peak(time, sh, start, min(start + 4e-6, stop))
    amplitude = top - baseline
    hits = edges(time, hit, level, start - 0.5e-6, stop)
    flags = edges(time, peak_flag, level, start - 0.5e-6, stop)
    held = value_at(time, hold, stop - 0.1e-6) - baseline
    return {
        "amplitude_mv": amplitude * 1e3,
        "peak_after_us": (top_time - start) * 1e6,
        "hits": len(hits),
        "flags": len(flags),
        "flag_after_peak_us": (flags[0] - top_time) * 1e6 if flags else float("nan"),
        "hold_error_pct": abs(held - amplitude) / amplitude * 100 if amplitude > 0 else float("inf"),
        "expected_mv": expected_mv,
    }


def cleared(time, hold, peak_flag, vbl, level, start, stop):
    """After a reset: peak stays low and hold stays at VBL within 1% of full scale, from start to stop."""
    flags_high = any(value_at(time, peak_flag, moment) > level for moment in (start, (start + stop) / 2, stop))
    flags_high = flags_high or bool(edges(time, peak_flag, level, start, stop))
    offsets = [abs(value_at(time, hold, moment) - value_at(time, vbl, moment)) for moment in (start, (start + stop) / 2, stop)]
    return (not flags_high) and max(offsets) < 0.01 * FULL_SCALE


def measure(table):
    time = column(table, "time")
    sh, hold = column(table, "v(xdut.sh)"), column(table, "v(xdut.hold)")
    hit, peak_flag = column(table, "v(hit)"), column(table, "v(peak)")
    rst, vbl = column(table, "v(rst)"), column(table, "v(vbl)")
    level = logic_level(table)
    if level < 0.5:
        raise MeasureError("rst never reaches a logic high, so the digital levels are unknown")
    check_schedule(time, rst, level)
    baseline = value_at(time, sh, MAIN - 0.2e-6)

    main_case = pulse_case(time, sh, hold, hit, peak_flag, level, MAIN, RESETS[0], 1616 * GAIN * 1e3, baseline)
    function_ok = (
        0.75 <= main_case["peak_after_us"] <= 1.3
        and abs(main_case["amplitude_mv"] / main_case["expected_mv"] - 1) <= 0.25
        and main_case["hits"] == 1
        and main_case["flags"] == 1
        and main_case["hold_error_pct"] <= 5
        and abs(main_case["flag_after_peak_us"]) <= 1
        and cleared(time, hold, peak_flag, vbl, level, RESETS[0] + RESET_WIDTH + 0.5e-6, SMALL - 0.2e-6)
    )

    small = pulse_case(time, sh, hold, hit, peak_flag, level, SMALL, RESETS[1], 274 * GAIN * 1e3, value_at(time, sh, SMALL - 0.2e-6))
    small_ok = small["hits"] == 1 and small["flags"] == 1 and small["hold_error_pct"] <= 20

    # rst inside the time over threshold of 8400 e-: no second flag and hold stays at VBL until the next pulse
    large = pulse_case(time, sh, hold, hit, peak_flag, level, LARGE, RESETS[2], FULL_SCALE * 1e3, value_at(time, sh, LARGE - 0.2e-6))
    hit_high_at_reset = value_at(time, hit, RESETS[2]) > level
    rst_inside_ok = hit_high_at_reset and large["flags"] == 1 and cleared(
        time, hold, peak_flag, vbl, level, RESETS[2] + RESET_WIDTH + 0.5e-6, RESETS[3] - 0.1e-6)

    # rst after the time over threshold of 1616 e-: cleared and not armed again before the 274 e- pulse
    hit_low_at_reset = value_at(time, hit, RESETS[0]) < level
    rst_after_ok = hit_low_at_reset and cleared(time, hold, peak_flag, vbl, level, RESETS[0] + RESET_WIDTH + 0.5e-6, SMALL - 0.2e-6)

    # pile-up: the second pulse raises neither the held value nor a second flag
    first, second = PILEUP
    held_before = value_at(time, hold, second - 0.05e-6)
    held_after = value_at(time, hold, time[-1])
    pileup_shift = abs(held_after - held_before)
    pileup_flags = len(edges(time, peak_flag, level, first - 0.5e-6, time[-1]))
    pileup_ok = pileup_flags == 1 and pileup_shift < 0.01 * FULL_SCALE

    return {
        "function_ok": int(function_ok),
        "sh_peak_mv": main_case["amplitude_mv"],
        "peak_after_us": main_case["peak_after_us"],
        "hit_count": main_case["hits"],
        "hold_error_pct": min(main_case["hold_error_pct"], 999),
        "flag_after_peak_us": abs(main_case["flag_after_peak_us"]) if main_case["flags"] else 99,
        "small_ok": int(small_ok),
        "small_peak_mv": small["amplitude_mv"],
        "small_hold_error_pct": min(small["hold_error_pct"], 999),
        "rst_inside_ok": int(rst_inside_ok),
        "rst_after_ok": int(rst_after_ok),
        "pileup_ok": int(pileup_ok),
        "pileup_shift_mv": pileup_shift * 1e3,
    }


if __name__ == "__main__":
    main(measure, "chain.txt")
