"""Synthetic chain-bench waveforms with a known answer, for the measurement tests."""

import math

import numpy as np

VBL = 0.25
HIGH = 1.8
GAIN = 50e-6
STEP = 10e-9
END = 48e-6
PULSES = [(2e-6, 1616), (14e-6, 274), (24e-6, 8400), (42e-6, 1616), (43.5e-6, 1616)]
RESETS = [11e-6, 20e-6, 27.5e-6, 38e-6]
START_RESET = 0.5e-6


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
               hold_error=0.0, shift_schedule=0.0):
    time = np.arange(0, END + STEP / 2, STEP)
    sh = np.full_like(time, VBL)
    for start, charge in PULSES:
        sh = sh + crrc(time, start, charge, gain=gain)
    threshold = VBL + 150 * GAIN
    hit = np.where(sh > threshold, HIGH, 0.0)
    if extra_hit:
        hit[(time > 9.2e-6) & (time < 9.4e-6)] = HIGH
    rst = np.zeros_like(time)
    for moment in [START_RESET, *RESETS]:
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
    top = VBL + 1616 * gain
    hold[time >= first + 1e-6] = top
    peak[time >= first + 1e-6 + flag_delay] = HIGH
    if pileup_raises:
        hold[time >= PULSES[4][0] + 1e-6] = top + 0.02
    if rearm_after_reset:
        hold[(time >= RESETS[2] + 1.5e-6) & (time < RESETS[3])] = VBL + 0.05
        peak[(time >= RESETS[2] + 1.5e-6) & (time < RESETS[3])] = HIGH
    return {"time": time, "v(xdut.sh)": sh, "v(xdut.hold)": hold, "v(hit)": hit, "v(peak)": peak,
            "v(rst)": rst, "v(bus)": hold + 0.6, "v(vbl)": np.full_like(time, VBL)}
