import math
import re

import numpy as np

NAME = re.compile(r"[A-Za-z@][\w@.:#\[\]()-]*$")


class TableError(Exception):
    pass


# NGSPICE OUTPUT

def read_blocks(text, what="wrdata output"):
    """Blocks written by wrdata with wr_vecnames and wr_singlescale, one per header line."""
    blocks = []
    names = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        values = [_number(word) for word in words]
        if all(value is None for value in values) and all(NAME.match(word) for word in words):
            if names is not None:
                blocks.append(_block(names, rows, what))
            names, rows = words, []
            continue
        if any(value is None for value in values):
            raise TableError(f"{what}: line {number} is neither a header nor numbers")
        if names is None:
            raise TableError(f"{what}: line {number} holds numbers before any header")
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise TableError(f"{what}: line {number} does not match its header")
        rows.append(values)
    if names is not None:
        blocks.append(_block(names, rows, what))
    if not blocks:
        raise TableError(f"{what}: no data")
    return blocks


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


def _block(names, rows, what):
    if not rows:
        raise TableError(f"{what}: header {' '.join(names)} has no rows")
    if len(set(names)) != len(names):
        raise TableError(f"{what}: repeated column names")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_block(text, what="wrdata output"):
    blocks = read_blocks(text, what)
    if len(blocks) != 1:
        raise TableError(f"{what}: {len(blocks)} blocks where one was expected")
    return blocks[0]


def column(block, name, what="wrdata output"):
    if name not in block:
        raise TableError(f"{what}: no column {name}")
    return block[name]


def log_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    marks = ("error", "fatal", "simulation(s) aborted", "timestep too small", "no such vector")
    return [line.strip() for line in text.splitlines()
            if any(mark in line.lower() for mark in marks) and "compatibility mode" not in line.lower()]


# NOISE

def noise_terms(frequency, density, white_from=1e6, flicker_at=1e3):
    """White floor and flicker part of a drain current noise density in A/rtHz.

    The floor is the lowest density at or above white_from, because the flicker part only falls
    with frequency while the gate network lifts the density near fT. Returns the white and the
    flicker power densities (A^2/Hz) and the flicker exponent from one decade below flicker_at.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.shape != power.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise TableError("noise spectrum: frequency and density must be increasing and of one length")
    high = frequency >= white_from
    if not high.any():
        raise TableError(f"noise spectrum: nothing at or above {white_from:g} Hz for the white floor")
    if not (frequency[0] <= flicker_at / 10 and frequency[-1] >= flicker_at):
        raise TableError(f"noise spectrum: {flicker_at / 10:g} to {flicker_at:g} Hz is not covered")
    if np.any(power <= 0):
        raise TableError("noise spectrum: a density is zero or negative")
    log_frequency = np.log10(frequency)
    at = lambda where: 10 ** np.interp(math.log10(where), log_frequency, np.log10(power))

    # Long devices at high current still show flicker at 1 GHz, so the first floor is corrected
    # once by the power law seen one decade below flicker_at.
    white = power[high].min()
    for _ in range(2):
        flicker = max(at(flicker_at) - white, 0.0)
        below = max(at(flicker_at / 10) - white, 0.0)
        exponent = math.log10(below / flicker) if flicker > 0 and below > 0 else math.nan
        if not math.isfinite(exponent):
            break
        tail = flicker * (flicker_at / frequency[high]) ** exponent
        white = max((power[high] - tail).min(), power[high].min() * 1e-3)
    return white, flicker, exponent


# INTERPOLATION

def falling_branch(gm_id):
    """Index range where gm/ID falls monotonically with gate drive, from its peak on."""
    gm_id = np.asarray(gm_id, float)
    if gm_id.size < 2 or not np.all(np.isfinite(gm_id)):
        raise TableError("gm/ID column is short or not finite")
    start = int(np.argmax(gm_id))
    stop = start + 1
    while stop < gm_id.size and gm_id[stop] < gm_id[stop - 1]:
        stop += 1
    return start, stop


def at_gm_id(rows, target, logarithmic=("id_per_square",)):
    """Every column of one length's rows interpolated at a gm/ID target.

    rows maps column names to arrays ordered by rising gate drive, with a gm_id column. Returns
    None when the target lies outside the falling branch, so a reader sees that it is out of reach.
    """
    gm_id = np.asarray(rows["gm_id"], float)
    start, stop = falling_branch(gm_id)
    branch = gm_id[start:stop]
    if stop - start < 2 or not branch[-1] <= target <= branch[0]:
        return None
    order = np.argsort(branch)
    found = {}
    for name, values in rows.items():
        values = np.asarray(values, float)[start:stop][order]
        if name in logarithmic:
            if np.any(values <= 0):
                raise TableError(f"{name} must be positive to interpolate on a log scale")
            found[name] = float(10 ** np.interp(target, branch[order], np.log10(values)))
        else:
            found[name] = float(np.interp(target, branch[order], values))
    return found


def worst(values, larger_is_worse=True):
    """The corner and value that is worst among {corner: value}; None entries are skipped, none left is an error."""
    present = {corner: value for corner, value in values.items() if value is not None}
    if not present:
        raise TableError("no corner has a value to compare")
    pick = max if larger_is_worse else min
    corner = pick(present, key=lambda name: present[name])
    return corner, present[corner]
