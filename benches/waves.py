"""Reading ngspice wrdata tables and the few waveform measurements that the benches share."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""


def read_rows(path):
    """The header words and the numeric rows of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2:
        raise MeasureError(f"{path}: rows of unequal length")
    return lines[0], rows


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    names, rows = read_rows(path)
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names, or a value that is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} among {', '.join(table)}")


def window(time, values, start, stop):
    """The samples from start to stop, which must lie inside the record."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    return time[keep], values[keep]


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s is outside the record")
    return float(np.interp(when, time, values))


def edges(time, values, level, start, stop, rising=True):
    """Times at which the waveform crosses level in one direction, between start and stop."""
    part_time, part = window(time, values, start, stop)
    above = part > level
    turned = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    found = []
    for index in turned:
        first, second = part[index], part[index + 1]
        share = (level - first) / (second - first)
        found.append(float(part_time[index] + share * (part_time[index + 1] - part_time[index])))
    return found


def peak(time, values, start, stop):
    """Largest value in the window and its time, refined by a parabola through the top three samples."""
    part_time, part = window(time, values, start, stop)
    index = int(np.argmax(part))
    if 0 < index < len(part) - 1:
        t0, t1, t2 = part_time[index - 1:index + 2]
        v0, v1, v2 = part[index - 1:index + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        if a < 0:
            top = -b / (2 * a)
            if t0 <= top <= t2:
                c = v1 - a * t1 * t1 - b * t1
                return float(a * top * top + b * top + c), float(top)
    return float(part[index]), float(part_time[index])


def mean(time, values, start, stop):
    part_time, part = window(time, values, start, stop)
    return float(np.trapezoid(part, part_time) / (part_time[-1] - part_time[0]))


def printed(log_text, names):
    """The numbers printed as 'name = number' in a log, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text)
        if len(found) != 1:
            raise MeasureError(f"expected one {name} line in the log, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {found[0]}") from None
    return values


def figures(values):
    """Lines of 'name = number' for signoff, refusing anything that is not a finite number."""
    lines = []
    for name, value in values.items():
        number = float(value)
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not a finite number")
        lines.append(f"{name} = {number:.6g}")
    return "\n".join(lines)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def converged(log_text):
    """Refuse a run whose operating point came from ngspice's transient fallback."""
    if re.search(r"(?i)transient op started", log_text):
        raise MeasureError("the operating point did not converge and ngspice fell back to a transient one")


def main(measure, table_name):
    """Entry point of a post script: read the bench's table, print its figures, exit 1 on any failure."""
    try:
        log = run_folder() / "run.log"
        if not log.is_file():
            raise MeasureError("no run.log in the run folder")
        converged(log.read_text(errors="replace"))
        table = read_table(run_folder() / table_name)
        print(figures(measure(table)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
