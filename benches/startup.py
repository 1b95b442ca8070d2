"""Figures of the startup bench: bias settling, the power-on edges, readiness and the photon after it."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain import function_met, pulse_case  # noqa: E402
from waves import MeasureError, column, converged, edges, figures, read_table, run_folder, value_at  # noqa: E402

GAIN = 50e-6                  # V per electron above VBL
CHARGE = 1616
READY_MV = 1.0                # CSA input and shaped baseline against the operating point
PORT_MV = 1.0                 # each ib_* port against its settled level
CORE_SHARE = 0.01             # drop on R1 against its settled level
HELD_UNTIL = 9e-6             # after the photon, where the held value is read
QUIET = 0.2e-6                # the settled point is read this long before the rst pulse
RESET_LEAD = 6e-6             # rst rises this long before the photon
PORTS = ("ib_csa", "ib_shaper", "ib_disc", "ib_tdac", "ib_stretcher", "ib_buffer")


def operating_point(log_text):
    """The values that the deck printed after its operating point at full supply."""
    values = {}
    for name in ("core_op_v", "in_op_v", "sh_op_v"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log_text)
        if not found:
            raise MeasureError(f"the log has no {name}")
        values[name] = float(found[-1])
    return values


def last_outside(time, values, target, tolerance, stop):
    """Last time before stop at which the waveform lies farther than tolerance from target, or None."""
    keep = time <= stop
    away = np.abs(values[keep] - target) > tolerance
    if not away.any():
        return None
    return float(time[keep][np.flatnonzero(away)[-1]])


def falling_edge(time, values, level, start, stop):
    found = edges(time, values, level, start, stop, rising=False)
    if not found:
        raise MeasureError(f"no falling edge between {start:g} and {stop:g} s")
    return found[-1]


def measure(table, point):
    time = column(table, "time")
    supply = column(table, "v(vdd)")
    ramp_end = float(column(table, "v(ramp_end)")[0])
    photon = float(column(table, "v(photon_at)")[0])
    if not ramp_end < photon - RESET_LEAD < time[-1]:
        raise MeasureError(f"ramp end {ramp_end:g} s, photon {photon:g} s and record end {time[-1]:g} s are out of order")
    level = 0.5 * float(supply[-1])
    settled = photon - RESET_LEAD - QUIET

    # BIAS SETTLING
    core = column(table, "v(xdut.xbias.nr)")
    core_end = value_at(time, core, settled)
    moments = [last_outside(time, core, core_end, CORE_SHARE * abs(core_end), settled)]
    for port in PORTS:
        values = column(table, f"v(xdut.{port})")
        moments.append(last_outside(time, values, value_at(time, values, settled), PORT_MV * 1e-3, settled))
    moving = max((moment for moment in moments if moment is not None), default=ramp_end)
    results = {"time_us": max(moving - ramp_end, 0.0) * 1e6}

    # POWER-ON EDGES
    stage1, shaped, gate = column(table, "v(xdut.xshaper.out1)"), column(table, "v(xdut.sh)"), column(table, "v(xdut.xcsa.g)")
    for name, node in (("por", "v(xdut.por)"), ("fast", "v(xdut.xshaper.fast)")):
        edge = falling_edge(time, column(table, node), level, 0.0, settled)
        results[f"{name}_us"] = (edge - ramp_end) * 1e6
        results[f"{name}_out1_v"] = value_at(time, stage1, edge)
        results[f"{name}_sh_v"] = value_at(time, shaped, edge)
        results[f"{name}_g_v"] = value_at(time, gate, edge)
    if results["fast_us"] <= results["por_us"]:
        raise MeasureError("the fast mode of the baseline holder ends before por")

    # READINESS
    csa_input = column(table, "v(in)")
    results["in_end_mv"] = abs(value_at(time, csa_input, settled) - point["in_op_v"]) * 1e3
    results["sh_end_mv"] = abs(value_at(time, shaped, settled) - point["sh_op_v"]) * 1e3
    results["core_error_pct"] = abs(core_end / point["core_op_v"] - 1) * 100
    # Settling against the channel's own level before the photon tells a slow sequence from an
    # end state that differs from the operating point.
    for name, targets in (("settle_us", (value_at(time, csa_input, settled), value_at(time, shaped, settled))),
                          ("ready_us", (point["in_op_v"], point["sh_op_v"]))):
        outside = [last_outside(time, values, target, READY_MV * 1e-3, settled)
                   for values, target in zip((csa_input, shaped), targets)]
        inside_at_end = all(abs(value_at(time, values, settled) - target) <= READY_MV * 1e-3
                            for values, target in zip((csa_input, shaped), targets))
        if name == "ready_us" and results["core_error_pct"] > CORE_SHARE * 100:
            continue
        if inside_at_end:
            moments = [moment for moment in outside if moment is not None]
            results[name] = max(max(moments, default=ramp_end) - ramp_end, 0.0) * 1e6

    # PHOTON AFTER READINESS
    hold, hit, flag = column(table, "v(xdut.hold)"), column(table, "v(hit)"), column(table, "v(peak)")
    baseline = value_at(time, shaped, photon - QUIET)
    case = pulse_case(time, shaped, hold, hit, flag, level, photon, photon + HELD_UNTIL, CHARGE * GAIN * 1e3, baseline)
    function_ok = function_met(case)
    results.update({
        "function_ok": int(function_ok),
        "sh_peak_mv": case["amplitude_mv"],
        "peak_after_us": case["peak_after_us"],
        "hit_count": case["hits"],
        "hold_error_pct": min(case["hold_error_pct"], 999),
        "flag_after_peak_us": abs(case["flag_after_peak_us"]) if case["flags"] else 99,
    })
    return results


def main():
    try:
        log = run_folder() / "run.log"
        if not log.is_file():
            raise MeasureError("no run.log in the run folder")
        text = log.read_text(errors="replace")
        converged(text)
        results = measure(read_table(run_folder() / "startup.txt"), operating_point(text))
        if "ready_us" not in results:
            print("note: the CSA input or the shaped baseline is not inside 1 mV of the operating point "
                  "before the photon, so ready_us is not given", file=sys.stderr)
        print(figures(results))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
