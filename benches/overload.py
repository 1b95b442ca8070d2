"""Figures of the overload bench: the photons after 84000 e- and a reset must be held as before it, and flagged."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain import GAIN, FULL_SCALE, logic_level, pulse_case  # noqa: E402
from waves import MeasureError, column, edges, main, peak, value_at  # noqa: E402

# SCHEDULE
# The same times stand in benches/overload.sp.
START_RESET = 0.5e-6
REFERENCES = (("first", 2e-6, 1616, 11e-6), ("second", 14e-6, 274, 20e-6))     # before the overload
OVERLOAD = 24e-6
OVERLOAD_RESET = 27.5e-6          # inside the time over threshold of the overload
PHOTONS = (("first", 74e-6, 1616, 83e-6), ("second", 86e-6, 274, 95e-6))       # name, photon, charge, the reset after it
RESET_WIDTH = 0.5e-6
SHIFT_LIMIT_PCT = 2


def check_schedule(time, rst, level):
    planned = (START_RESET, *(reset for _, _, _, reset in REFERENCES), OVERLOAD_RESET, *(reset for _, _, _, reset in PHOTONS))
    found = edges(time, rst, level, time[0], time[-1])
    if len(found) != len(planned) or any(abs(seen - when) > 20e-9 for seen, when in zip(found, planned)):
        raise MeasureError(f"rst rises at {found}, not at the schedule {list(planned)}")
    if time[-1] < planned[-1] + RESET_WIDTH:
        raise MeasureError("the record ends before the last reset is over")


def photon(table, level, start, charge, stop):
    """One photon: hits, flags and shaped peak from chain.pulse_case, the held error with its sign, and
    the idle level of hold and the step of the bus around it."""
    time, sh, hold = column(table, "time"), column(table, "v(xdut.sh)"), column(table, "v(xdut.hold)")
    hit, peak_flag = column(table, "v(hit)"), column(table, "v(peak)")
    bus, vbl = column(table, "v(bus)"), column(table, "v(vbl)")
    before, after = start - 0.2e-6, stop - 0.1e-6
    baseline = value_at(time, sh, before)
    case = pulse_case(time, sh, hold, hit, peak_flag, level, start, stop, charge * GAIN * 1e3, baseline)
    amplitude = case["amplitude_mv"] * 1e-3
    held = value_at(time, hold, after) - baseline
    error = (held - amplitude) / amplitude * 100 if amplitude > 0 else -999
    case["held_error_pct"] = max(-999.0, min(error, 999.0))
    case["idle_offset_mv"] = (value_at(time, hold, before) - value_at(time, vbl, before)) * 1e3
    case["bus_step_mv"] = (value_at(time, bus, after) - value_at(time, bus, before)) * 1e3
    case["held_mv"] = held * 1e3
    return case


def measure(table):
    time, sh, rst = column(table, "time"), column(table, "v(xdut.sh)"), column(table, "v(rst)")
    level = logic_level(table)
    if level < 0.5:
        raise MeasureError("rst never reaches a logic high, so the digital levels are unknown")
    check_schedule(time, rst, level)

    # the overload must drive the shaper beyond its range, or the case is not tested
    top, _ = peak(time, sh, OVERLOAD, OVERLOAD_RESET)
    overload_mv = (top - value_at(time, sh, OVERLOAD - 0.2e-6)) * 1e3
    if overload_mv < 2 * FULL_SCALE * 1e3:
        raise MeasureError(f"the overload reaches only {overload_mv:.1f} mV at sh, not twice full scale")

    # Each photon after the overload is judged against the same photon held before it. Against the
    # shaped peak a 274 e- photon reads up to 2.3% low at ss_cold in the chain bench, with no
    # overload at all: 0.22 mV of pedestal, which small_held_error judges on the bus.
    figures = {"overload_peak_mv": overload_mv}
    recovered = True
    for (name, start, charge, stop), (_, ref_start, ref_charge, ref_stop) in zip(PHOTONS, REFERENCES):
        if charge != ref_charge:
            raise MeasureError(f"the {name} photon is {charge} e- but its reference {ref_charge} e-")
        reference = photon(table, level, ref_start, ref_charge, ref_stop)
        case = photon(table, level, start, charge, stop)
        usable = reference["hits"] == 1 and reference["flags"] == 1 and reference["held_mv"] > 0
        shift = (case["held_mv"] / reference["held_mv"] - 1) * 100 if usable else -999
        shift = max(-999.0, min(shift, 999.0))
        recovered = recovered and usable and case["hits"] == 1 and case["flags"] == 1 and abs(shift) <= SHIFT_LIMIT_PCT
        figures.update({
            f"{name}_held_shift_pct": shift,
            f"{name}_held_error_pct": case["held_error_pct"],
            f"{name}_reference_held_error_pct": reference["held_error_pct"],
            f"{name}_hits": case["hits"],
            f"{name}_flags": case["flags"],
            f"{name}_peak_mv": case["amplitude_mv"],
            f"{name}_idle_offset_mv": case["idle_offset_mv"],
            f"{name}_bus_step_mv": case["bus_step_mv"],
        })
    figures["recovery_ok"] = int(recovered)
    return figures


if __name__ == "__main__":
    main(measure, "overload.txt")
