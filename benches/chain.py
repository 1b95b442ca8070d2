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
RESETS = (11e-6, 20e-6, 27.5e-6, 38e-6, 49e-6)
RESET_WIDTH = 0.5e-6
PROBE = ((1.5e-6, 8e-6), (13.5e-6, 19e-6))     # sh on the bus around MAIN and SMALL
SEQUENCE = ((51e-6, 274, 56.5e-6), (58e-6, 8400, 63.5e-6), (68e-6, 840, 73.5e-6),
            (75e-6, 1616, 80.5e-6), (82e-6, 274, 87.5e-6))     # photon, charge, the reset after it


def logic_level(table):
    return 0.5 * float(column(table, "v(rst)").max())


def has_sequence(time):
    """The photon sequence is in the record only when the deck ran with tstop = 89u."""
    return time[-1] > SEQUENCE[-1][2] + RESET_WIDTH


def check_schedule(time, rst, probe, level):
    planned = (START_RESET, *RESETS, *((reset for _, _, reset in SEQUENCE) if has_sequence(time) else ()))
    found = edges(time, rst, level, time[0], time[-1])
    if len(found) != len(planned) or any(abs(seen - when) > 20e-9 for seen, when in zip(found, planned)):
        raise MeasureError(f"rst rises at {found}, not at the schedule {list(planned)}")
    opened = edges(time, probe, level, time[0], time[-1])
    closed = edges(time, probe, level, time[0], time[-1], rising=False)
    planned_open, planned_close = [start for start, _ in PROBE], [stop for _, stop in PROBE]
    for found_edges, planned_edges in ((opened, planned_open), (closed, planned_close)):
        if len(found_edges) != len(planned_edges) or any(abs(seen - when) > 20e-9 for seen, when in zip(found_edges, planned_edges)):
            raise MeasureError(f"probe switches at {opened} and {closed}, not at the schedule {list(PROBE)}")


def bus_error_mv(time, bus, window, stop):
    """Held value on the bus at stop against the bus reading of the shaped peak while probe was high, signed."""
    start, end = window
    shaped, _ = peak(time, bus, start + 0.1e-6, end - 0.1e-6)
    return (value_at(time, bus, stop - 0.1e-6) - shaped) * 1e3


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


def function_met(case):
    """1616 e-: peak 0.75 to 1.3 us after injection within 25%, one hit, one flag within 1 us of the peak, held within 5%."""
    return (
        0.75 <= case["peak_after_us"] <= 1.3
        and abs(case["amplitude_mv"] / case["expected_mv"] - 1) <= 0.25
        and case["hits"] == 1
        and case["flags"] == 1
        and case["hold_error_pct"] <= 5
        and abs(case["flag_after_peak_us"]) <= 1
    )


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
    bus, probe = column(table, "v(bus)"), column(table, "v(probe)")
    level = logic_level(table)
    if level < 0.5:
        raise MeasureError("rst never reaches a logic high, so the digital levels are unknown")
    check_schedule(time, rst, probe, level)
    baseline = value_at(time, sh, MAIN - 0.2e-6)

    main_case = pulse_case(time, sh, hold, hit, peak_flag, level, MAIN, RESETS[0], 1616 * GAIN * 1e3, baseline)
    function_ok = (
        function_met(main_case)
        and cleared(time, hold, peak_flag, vbl, level, RESETS[0] + RESET_WIDTH + 0.5e-6, SMALL - 0.2e-6)
    )

    held_error = bus_error_mv(time, bus, PROBE[0], RESETS[0])

    # 274 e-: one hit, one flag, and the held value on the bus within 20% of the shaped peak
    small = pulse_case(time, sh, hold, hit, peak_flag, level, SMALL, RESETS[1], 274 * GAIN * 1e3, value_at(time, sh, SMALL - 0.2e-6))
    small_held_error = bus_error_mv(time, bus, PROBE[1], RESETS[1])
    small_ok = small["hits"] == 1 and small["flags"] == 1 and abs(small_held_error) <= 0.2 * small["amplitude_mv"]

    # rst inside the time over threshold of 8400 e-: no second flag and hold stays at VBL until the next pulse
    large = pulse_case(time, sh, hold, hit, peak_flag, level, LARGE, RESETS[2], FULL_SCALE * 1e3, value_at(time, sh, LARGE - 0.2e-6))
    hit_high_at_reset = value_at(time, hit, RESETS[2]) > level
    rst_inside_ok = hit_high_at_reset and large["flags"] == 1 and cleared(
        time, hold, peak_flag, vbl, level, RESETS[2] + RESET_WIDTH + 0.5e-6, RESETS[3] - 0.1e-6)

    # rst after the time over threshold of 1616 e-: cleared and not armed again before the 274 e- pulse
    hit_low_at_reset = value_at(time, hit, RESETS[0]) < level
    rst_after_ok = hit_low_at_reset and cleared(time, hold, peak_flag, vbl, level, RESETS[0] + RESET_WIDTH + 0.5e-6, SMALL - 0.2e-6)

    # pile-up: the held value stays at the shaped peak of the first pulse and is flagged once.
    # The read-back output is still settling when the second photon arrives, so the held value
    # is compared with the first shaped peak, not with hold just before the second photon.
    first, second = PILEUP
    first_top, _ = peak(time, sh, first, second)
    held_after = value_at(time, hold, RESETS[4] - 0.1e-6)
    pileup_shift = abs(held_after - first_top)
    pileup_flags = len(edges(time, peak_flag, level, first - 0.5e-6, RESETS[4]))
    pileup_ok = pileup_flags == 1 and pileup_shift < 0.01 * FULL_SCALE

    # photons with a reset after each: every one is armed, held within 5% and flagged once
    sequence = [pulse_case(time, sh, hold, hit, peak_flag, level, start, reset, charge * GAIN * 1e3, value_at(time, sh, start - 0.2e-6))
                for start, charge, reset in SEQUENCE] if has_sequence(time) else []
    sequence_held = sum(case["flags"] == 1 and case["hits"] == 1 and case["hold_error_pct"] <= 5 for case in sequence)

    figures = {
        "function_ok": int(function_ok),
        "sh_peak_mv": main_case["amplitude_mv"],
        "peak_after_us": main_case["peak_after_us"],
        "hit_count": main_case["hits"],
        "hold_error_pct": min(main_case["hold_error_pct"], 999),
        "flag_after_peak_us": abs(main_case["flag_after_peak_us"]) if main_case["flags"] else 99,
        "held_error_mv": held_error,
        "small_ok": int(small_ok),
        "small_peak_mv": small["amplitude_mv"],
        "small_hold_error_pct": min(small["hold_error_pct"], 999),
        "small_held_error_mv": small_held_error,
        "small_held_error_abs_mv": abs(small_held_error),
        "rst_inside_ok": int(rst_inside_ok),
        "rst_after_ok": int(rst_after_ok),
        "pileup_ok": int(pileup_ok),
        "pileup_shift_mv": pileup_shift * 1e3,
    }
    if sequence:
        figures.update({
            "sequence_ok": int(sequence_held == len(SEQUENCE)),
            "sequence_held": sequence_held,
            "sequence_worst_error_pct": min(max(case["hold_error_pct"] for case in sequence), 999),
        })
    return figures


if __name__ == "__main__":
    main(measure, "chain.txt")
