"""Synthetic chain-bench waveforms with a known answer, for the measurement tests."""

import math

import numpy as np

VBL = 0.25
HIGH = 1.8
GAIN = 50e-6
STEP = 10e-9
END = 89e-6
PULSES = [(2e-6, 1616), (14e-6, 274), (24e-6, 8400), (42e-6, 1616), (43.5e-6, 1616)]
RESETS = [11e-6, 20e-6, 27.5e-6, 38e-6, 49e-6]
START_RESET = 0.5e-6
PROBE = [(1.5e-6, 8e-6), (13.5e-6, 19e-6)]
SEQUENCE = [(51e-6, 274, 56.5e-6), (58e-6, 8400, 63.5e-6), (68e-6, 840, 73.5e-6), (75e-6, 1616, 80.5e-6), (82e-6, 274, 87.5e-6)]
SHIFT = 0.6                 # level shift of the follower


def crrc(time, start, charge, tau=1e-6, gain=GAIN):
    """CR-RC response: peak charge * gain at start + tau."""
    after = np.clip(time - start, 0, None) / tau
    return charge * gain * math.e * after * np.exp(-after)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def good_chain(gain=GAIN, flag_delay=0.3e-6, extra_hit=False, rearm_after_reset=False, pileup_raises=False,
               hold_error=0.0, shift_schedule=0.0, bus_error=(0.0, 0.0), lost=None, sequence_errors=(0.0,) * 5):
    """bus_error adds volts to the held value on the bus after MAIN and after SMALL, lost drops one photon
    of SEQUENCE, and sequence_errors are the relative errors of the values held in SEQUENCE."""
    time = np.arange(0, END + STEP / 2, STEP)
    sh = np.full_like(time, VBL)
    for start, charge in PULSES + [(start, charge) for start, charge, _ in SEQUENCE]:
        sh = sh + crrc(time, start, charge, gain=gain)
    threshold = VBL + 150 * GAIN
    hit = np.where(sh > threshold, HIGH, 0.0)
    if extra_hit:
        hit[(time > 9.2e-6) & (time < 9.4e-6)] = HIGH
    rst = np.zeros_like(time)
    for moment in [START_RESET, *RESETS, *(reset for _, _, reset in SEQUENCE)]:
        rst[(time >= moment + shift_schedule) & (time < moment + shift_schedule + 0.5e-6)] = HIGH
    hold = np.full_like(time, VBL)
    peak = np.zeros_like(time)
    # each held value is the shaped peak of the pulse that armed, from its peak until the next reset
    for (start, charge), stop in zip(PULSES[:3], RESETS[:3]):
        top = VBL + charge * gain * (1 + hold_error)
        on = (time >= start + 1e-6) & (time < stop)
        hold[on] = np.maximum.accumulate(np.where(on, sh, VBL))[on] * 0 + top
        peak[(time >= start + 1e-6 + flag_delay) & (time < stop)] = HIGH
    first = PULSES[3][0]
    pileup_top = VBL + 1616 * gain
    hold[(time >= first + 1e-6) & (time < RESETS[4])] = pileup_top
    peak[(time >= first + 1e-6 + flag_delay) & (time < RESETS[4])] = HIGH
    if pileup_raises:
        hold[(time >= PULSES[4][0] + 1e-6) & (time < RESETS[4])] = pileup_top + 0.02
    for index, (start, charge, stop) in enumerate(SEQUENCE):
        if index == lost:
            continue
        # held at the shaped peak above the local baseline, which still carries the tails of earlier pulses
        shaped = (time >= start) & (time < start + 4e-6)
        top = sh[shaped].max()
        base = np.interp(start - 0.2e-6, time, sh)
        hold[(time >= start + 1e-6) & (time < stop)] = top + (top - base) * sequence_errors[index]
        peak[(time >= start + 1e-6 + flag_delay) & (time < stop)] = HIGH
    if rearm_after_reset:
        hold[(time >= RESETS[2] + 1.5e-6) & (time < RESETS[3])] = VBL + 0.05
        peak[(time >= RESETS[2] + 1.5e-6) & (time < RESETS[3])] = HIGH
    probe = np.zeros_like(time)
    bus = hold + SHIFT
    for (start, stop), reset, error in zip(PROBE, RESETS, bus_error):
        shown = (time >= start) & (time < stop)
        probe[shown] = HIGH
        bus[shown] = sh[shown] + SHIFT
        bus[(time >= stop) & (time < reset)] += error
    return {"time": time, "v(xdut.sh)": sh, "v(xdut.hold)": hold, "v(hit)": hit, "v(peak)": peak,
            "v(rst)": rst, "v(bus)": bus, "v(vbl)": np.full_like(time, VBL), "v(probe)": probe}
