"""Loop gain of every feedback amplifier by double injection, and the smallest phase margin.

Each loop is a deck fragment in benches/stability/ whose first line reads
'* cut CELL NODE DEVICE ...'. The cell is copied as CELL_cut with the named devices moved
from NODE to a return node, and a probe between the two sides gives the voltage and the
current loop gains of Middlebrook's method in two AC runs.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LOOPS = HERE / "stability"
sys.path.insert(0, str(HERE))
from waves import MeasureError, read_rows  # noqa: E402

SWEEP = "dec 20 1m 1G"


# NETLIST SURGERY
def subcircuit(netlist, cell):
    """The text of .subckt CELL ... .ends, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return match[0]


def instance_nodes(line):
    """Positions of the node words of an element line (X, M, E, G, C, R, L, D, V, I)."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        last = max(index for index, word in enumerate(words) if "=" not in word)
        return list(range(1, last))
    if kind in "meg":
        return [1, 2, 3, 4]
    if kind == "d":
        return [1, 2]
    if kind in "crvil":
        return [1, 2]
    raise MeasureError(f"cannot tell the nodes of {words[0]}")


def cut_copy(netlist, cell, node, devices):
    """CELL_cut: ports plus tian_d and tian_r, with the listed devices moved from node to tian_r."""
    lines = subcircuit(netlist, cell).split("\n")
    header = lines[0].split()
    if header[1].lower() != cell.lower():
        raise MeasureError(f"unexpected header {lines[0]}")
    wanted = {name.lower() for name in devices}
    moved, seen_node = set(), False
    body = []
    for line in lines[1:-1]:
        stripped = line.split("$")[0].split(";")[0].rstrip()
        if not stripped.strip() or stripped.lstrip().startswith("*"):
            continue
        words = stripped.split()
        if words[0].startswith("."):
            body.append(stripped)
            continue
        positions = instance_nodes(stripped)
        if any(words[index] == node for index in positions):
            seen_node = True
        if words[0].lower() in wanted:
            hits = [index for index in positions if words[index] == node]
            if not hits:
                raise MeasureError(f"{words[0]} does not touch {node}")
            for index in hits:
                words[index] = "tian_r"
            moved.add(words[0].lower())
        body.append(" ".join(words))
    if missing := wanted - moved:
        raise MeasureError(f"no device {', '.join(sorted(missing))} in {cell}")
    if not seen_node and node not in header[2:]:
        raise MeasureError(f"no node {node} in {cell}")
    head = " ".join([".subckt", f"{cell}_cut", *header[2:], "tian_d", "tian_r"])
    return "\n".join([head, f"Vtian_tie {node} tian_d 0", *body, f".ends {cell}_cut"])


def read_loop(path):
    """The cut line and the body of a loop fragment."""
    text = path.read_text()
    first = text.split("\n", 1)[0].split()
    if len(first) < 5 or first[:2] != ["*", "cut"]:
        raise MeasureError(f"{path.name}: first line must be '* cut CELL NODE DEVICE ...'")
    cell, node, devices = first[2], first[3], first[4:]
    body = []
    found = False
    for line in text.split("\n")[1:]:
        if re.match(rf"(?i)^x\S*\s.*\s{re.escape(cell)}_cut(\s|$)", line):
            words = line.split()
            position = [index for index, word in enumerate(words) if word.lower() == f"{cell}_cut".lower()][0]
            line = " ".join(words[:position] + ["tian_d", "tian_r"] + words[position:])
            found = True
        body.append(line)
    if not found:
        raise MeasureError(f"{path.name}: instantiates no {cell}_cut")
    return cell, node, devices, "\n".join(body)


# LOOP GAIN
def loop_gain(tv, into_return):
    """Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), with Ti = (1 - i) / i for the share i of the
    injected current that enters the return side, multiplied out so that an ideal cut (i = 0) gives Tv."""
    return (tv * (1 - into_return) - into_return) / (tv * into_return + 1 + into_return)


def phase_margin(frequency, gain):
    """Smallest phase margin at the downward unity crossings of |T|, in degrees, and the crossing frequency.

    A loop inside the baseline holder's loop has a band-pass loop gain, so the sweep may start below 1."""
    magnitude = np.abs(gain)
    if magnitude.max() <= 1:
        raise MeasureError(f"loop gain never exceeds 1 (at most {magnitude.max():.3g})")
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not len(crossings):
        raise MeasureError("loop gain never falls to 1 within the sweep")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    margins = []
    for index in crossings:
        low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = low / (low - high)
        at = phase[index] + share * (phase[index + 1] - phase[index])
        where = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        # the sweep may start on another branch of the phase, so the margin is folded into (-180, 180]
        margin = (180 + math.degrees(at) + 180) % 360 - 180
        margins.append((margin if margin != -180 else 180.0, where))
    return min(margins)


def read_ac(path):
    """frequency and named complex columns of a wrdata file of AC vectors."""
    # wrdata names the scale once and every complex vector twice, for its real and imaginary columns
    names, rows = read_rows(path)
    pairs = names[1::2], names[2::2]
    if rows.shape[1] != len(names) or len(names) % 2 == 0 or pairs[0] != pairs[1]:
        raise MeasureError(f"{path}: columns {names} are not a scale and real, imaginary pairs")
    columns = {"frequency": rows[:, 0]}
    for index, name in enumerate(pairs[0]):
        columns[name.lower()] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
    return columns


def simulate(folder, name, header, netlist, copy, body, voltage, current):
    deck = folder / f"{name}_{'v' if voltage else 'i'}.sp"
    table = folder / f"{name}_{'v' if voltage else 'i'}.txt"
    deck.write_text("\n".join([
        f"loop {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{HERE.parent / "cells" / "channel.spice"}"',
        f'.include "{HERE / "detector.spice"}"',
        copy,
        body,
        f"Vtian tian_r tian_d dc 0 ac {voltage}",
        f"Itian 0 tian_d dc 0 ac {current}",
        ".control",
        "set num_threads=1",
        f"ac {SWEEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table.name} v(tian_d) v(tian_r) i(vtian)",
        ".endc",
        ".end",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{deck.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|simulation interrupted|singular matrix|timestep too small", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck.name}; see {deck.stem}.log")
    return read_ac(table)


def measure_loop(folder, header, netlist_path, path):
    cell, node, devices, body = read_loop(path)
    copy = cut_copy(Path(netlist_path).read_text(), cell, node, devices)
    name = path.stem
    first = simulate(folder, name, header, netlist_path, copy, body, 1, 0)
    second = simulate(folder, name, header, netlist_path, copy, body, 0, 1)
    tv = -first["v(tian_d)"] / first["v(tian_r)"]
    return phase_margin(first["frequency"], loop_gain(tv, -second["i(vtian)"]))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    loops = sorted(LOOPS.glob("*.sp"))
    if not loops:
        print("error: no loop decks in benches/stability", file=sys.stderr)
        sys.exit(1)
    margins = {}
    try:
        for path in loops:
            margin, where = measure_loop(folder, header, netlist, path)
            margins[path.stem] = margin
            print(f"pm_{path.stem}_deg = {margin:.4g}")
            print(f"ugf_{path.stem}_hz = {where:.4g}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"min_pm_deg = {min(margins.values()):.4g}")


if __name__ == "__main__":
    main()
