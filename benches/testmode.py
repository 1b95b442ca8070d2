"""Figures of the test-mode bench: test charge, test_en edges and offset, probe, and Ct at the corner."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain import logic_level  # noqa: E402
from waves import MeasureError, column, edges, main, peak, value_at, window  # noqa: E402

ELECTRON = 1.602177e-19

# SCHEDULE
# The same times stand in benches/testmode.sp.
START_RESET = 0.5e-6
RESETS = (26e-6, 47e-6, 71e-6, 84e-6, 109e-6, 122e-6, 131.5e-6)
OFFSET = (2e-6, 17e-6)                          # test_en rise and fall at Vt = 0
TESTS = {                                       # Vt, test_en rise and fall, the reset after
    150: (8.0e-3, 27e-6, 42e-6, 47e-6),
    1616: (86e-3, 50e-6, 65e-6, 71e-6),
    8400: (449e-3, 85e-6, 100e-6, 109e-6),
}
REFERENCES = {150: (21e-6, 26e-6), 1616: (78e-6, 84e-6), 8400: (113e-6, 122e-6)}      # photon, the reset after
PROBE = (123.5e-6, 131e-6)
PROBED = 125e-6                                 # 1616 e- photon while probe is high
RAMP = (0.4e-6, 1.0e-6)                         # plate of the second core on its 1 V/us ramp
QUIET = (0.02e-6, 0.18e-6)                      # the same core before the ramp
FIRED = (1616, 8400)                            # falling edges that must fire exactly once

BEFORE = 0.1e-6
SHAPED = 4e-6
TOLERANCE = 20e-9


def check_edges(time, wave, level, name, rising, falling):
    for direction, planned in ((True, rising), (False, falling)):
        found = edges(time, wave, level, time[0], time[-1], rising=direction)
        if len(found) != len(planned) or any(abs(seen - when) > TOLERANCE for seen, when in zip(found, planned)):
            turn = "rises" if direction else "falls"
            raise MeasureError(f"{name} {turn} at {found}, not at the schedule {list(planned)}")


def check_schedule(time, rst, test_en, probe, level):
    check_edges(time, rst, level, "rst", (START_RESET, *RESETS), tuple(when + 0.5e-6 for when in (START_RESET, *RESETS)))
    pulses = [OFFSET, *((rise, fall) for _, rise, fall, _ in TESTS.values())]
    check_edges(time, test_en, level, "test_en", [rise for rise, _ in pulses], [fall for _, fall in pulses])
    check_edges(time, probe, level, "probe", [PROBE[0]], [PROBE[1]])


def check_levels(time, test_in):
    """test_in must sit at each Vt before the falling edge, and at 0 for the offset pulse."""
    for volts, _, fall, _ in [(0.0, *OFFSET, None), *TESTS.values()]:
        seen = value_at(time, test_in, fall - BEFORE)
        if abs(seen - volts) > max(0.1e-3, 0.01 * volts):
            raise MeasureError(f"test_in is {seen * 1e3:.3f} mV before the edge at {fall * 1e6:g} us, not {volts * 1e3:g} mV")


def amplitude(time, wave, start, stop):
    """Peak after start above the level just before it, and the peak's delay."""
    top, when = peak(time, wave, start, min(start + SHAPED, stop))
    return top - value_at(time, wave, start - BEFORE), when - start


def capacitance_ff(time, ramp, current):
    """Plate-to-input capacitance of the second core, C = (I - I_quiet) / (dV/dt), from the current
    that the held input carries while the plate ramps, against its current before the ramp."""
    ramp_time, ramp_part = window(time, ramp, *RAMP)
    _, current_part = window(time, current, *RAMP)
    _, quiet_part = window(time, current, *QUIET)
    slope = np.polyfit(ramp_time, ramp_part, 1)[0]
    if slope <= 0:
        raise MeasureError("the plate ramp of the second core does not rise")
    # a rising plate pushes charge into the held input, which flows into the source's positive pin
    ct = (float(np.mean(current_part)) - float(np.mean(quiet_part))) / slope
    if ct <= 0:
        raise MeasureError(f"the plate-to-input capacitance reads {ct * 1e15:.3g} fF")
    return ct * 1e15


def nearest(charge):
    return min(REFERENCES, key=lambda reference: abs(math.log(charge / reference)))


def measure(table):
    time = column(table, "time")
    sh, out, bus = column(table, "v(xdut.sh)"), column(table, "v(xdut.out)"), column(table, "v(bus)")
    hit, peak_flag, rst = column(table, "v(hit)"), column(table, "v(peak)"), column(table, "v(rst)")
    probe, test_en, test_in = column(table, "v(probe)"), column(table, "v(test_en)"), column(table, "v(test_in)")
    ramp, current = column(table, "v(ctm)"), column(table, "i(vcin)")
    level = logic_level(table)
    if level < 0.5:
        raise MeasureError("rst never reaches a logic high, so the digital levels are unknown")
    check_schedule(time, rst, test_en, probe, level)
    check_levels(time, test_in)

    ct_ff = capacitance_ff(time, ramp, current)
    references = {charge: amplitude(time, sh, start, stop) for charge, (start, stop) in REFERENCES.items()}
    if any(shaped <= 0 for shaped, _ in references.values()):
        raise MeasureError("a reference photon gives no positive shaped peak")
    gain, peaking = references[1616][0] / 1616, references[1616][1]
    figures = {"ct_ff": ct_ff, "gain_uv_per_e": gain * 1e6, "peaking_us": peaking * 1e6}

    # TEST CHARGE
    # The baseline is sh just before the falling edge, not the level before the rising edge. What
    # the rising edge leaves (the end of its negative lobe, the baseline holder's share of it) is
    # still there under the test pulse, so the level before the falling edge removes it, as the
    # level before a photon does for the reference.
    idle_sh, idle_out = value_at(time, sh, OFFSET[0] - BEFORE), value_at(time, out, OFFSET[0] - BEFORE)
    errors = {}
    for charge, (volts, rise, fall, stop) in TESTS.items():
        expected = ct_ff * 1e-15 * volts / ELECTRON
        reference = nearest(expected)
        shaped, _ = amplitude(time, sh, fall, stop)
        found = reference * shaped / references[reference][0]
        errors[charge] = (found / expected - 1) * 100
        figures[f"test_{charge}_e"] = found
        figures[f"charge_error_{charge}_pct"] = errors[charge]

        # what the rising edge leaves before the falling one, against the idle levels
        base = value_at(time, sh, fall - BEFORE)
        figures[f"baseline_{charge}_uv"] = (base - idle_sh) * 1e6
        figures[f"baseline_drift_{charge}_uv_per_us"] = (base - value_at(time, sh, fall - BEFORE - 1e-6)) * 1e6
        figures[f"csa_rise_{charge}_mv"] = (value_at(time, out, rise + 1e-6) - value_at(time, out, rise - BEFORE)) * 1e3
        figures[f"csa_{charge}_mv"] = (value_at(time, out, fall - BEFORE) - idle_out) * 1e3
    figures["charge_error_pct"] = max(abs(error) for error in errors.values())

    # OFFSET
    # sh is read at the reference's peaking time after each edge, and the larger edge is kept. A
    # charge left on the input reads its full size there, while a switch glitch that returns reads
    # near zero, and a peak search on a response this small would pick up ripple of either sign.
    offsets = {}
    for name, edge in (("rise", OFFSET[0]), ("fall", OFFSET[1])):
        shift = value_at(time, sh, edge + peaking) - value_at(time, sh, edge - BEFORE)
        offsets[name] = shift / gain
        figures[f"offset_{name}_e"] = offsets[name]
    figures["offset_e"] = max(abs(value) for value in offsets.values())

    # EDGES
    rises = [OFFSET, *((rise, fall) for _, rise, fall, _ in TESTS.values())]
    rise_hits = sum(len(edges(time, hit, level, rise, fall - BEFORE)) for rise, fall in rises)
    rise_hits += sum(value_at(time, hit, fall - BEFORE) > level for _, fall in rises)
    fired = True
    for charge in FIRED:
        _, _, fall, stop = TESTS[charge]
        hits = edges(time, hit, level, fall - BEFORE, stop)
        flags = edges(time, peak_flag, level, fall - BEFORE, stop)
        figures[f"hits_{charge}"] = len(hits)
        figures[f"flags_{charge}"] = len(flags)
        fired = fired and len(hits) == 1 and len(flags) == 1
    figures["rise_hits"] = rise_hits
    figures["edges_ok"] = int(rise_hits == 0 and fired)

    # PROBE
    shaped, _ = amplitude(time, sh, PROBED, PROBE[1])
    seen, _ = amplitude(time, bus, PROBED, PROBE[1])
    if shaped <= 0:
        raise MeasureError("the probed photon gives no positive shaped peak")
    figures["probe_error_pct"] = abs(seen / shaped - 1) * 100
    return figures


if __name__ == "__main__":
    main(measure, "testmode.txt")
