"""ENC from the integrated output noise and the gain of a 1616 e- pulse, with each device's share."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, converged, figures, mean, peak, printed, read_table, run_folder  # noqa: E402

CHARGE = 1616
LEAKAGE_PA = 5.0            # the deck's ileak
INJECTION = 2e-6

# Budget groups of the architecture, by instance path
GROUPS = {
    "detector": (r"^xdet\b",),
    "m1": (r"^xdut\.xcsa\.xamp\.xm1[a-d]$",),
    "fold_load": (r"^xdut\.xcsa\.xamp\.xm(n1|p1|c1|p2)$",),
    "reset": (r"^xdut\.xcsa\.xcore\.", r"^xdut\.xcsa\.xamp\.xm(is|r|por|g[abcdt]|rc|rs)$"),
    "r1": (r"^xdut\.xshaper\.xr1$",),
    "testinj": (r"^xdut\.xtestinj\.",),
    "stage1": (r"^xdut\.xshaper\.xm(i1|n1|c1|p1|p2|sw)$",),
    "stage2": (r"^xdut\.xshaper\.x(rin|r2|ma1|ma2|mt2|ml1|ml2|mo|mos)$",),
    "bias": (
        r"^xdut\.xbias\.",
        r"^xdut\.xcsa\.xamp\.xm(pd|pb|p3|p4|p5|nr|nd|nb|cn|cp|cpn|nw|fn|fp|bn|bp|fe|fq|fr|ft|fd|fs|ip|in)$",
        r"^xdut\.xshaper\.xm(pd|p3|p4|nd|cn|pb|nb2|cp|cpn|bw|bwn|fn|bn|fp|bp|fi|fo)$",
    ),
}

# Operating point of Mf, printed by the deck
MF_FIGURES = ("vsd_mf_mv", "mf_pa")


def device_noise(text):
    """Integrated output noise (V rms) of each device, and the total, from ngspice's noise2 listing.

    A MOS total is its .m. line, a resistor's is the sum of its body and head, a diode's is its own line.
    Sub-parts (flicker, thermal, id and so on) are left out, and the parts must add up to the total."""
    total, parts = None, {}
    for line in text.splitlines():
        match = re.match(r"^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"unreadable noise line: {line}") from None
        name = match[1]
        if name == "":
            total = value
            continue
        owner = _owner(name)
        if owner:
            parts[owner] = parts.get(owner, 0.0) + value * value
    if total is None or total <= 0:
        raise MeasureError("no onoise_total in the noise listing")
    if not parts:
        raise MeasureError("no device in the noise listing")
    summed = math.sqrt(sum(parts.values()))
    if abs(summed / total - 1) > 0.02:
        raise MeasureError(f"the devices add up to {summed:.4g} V, not the total {total:.4g} V")
    return total, {owner: math.sqrt(power) for owner, power in parts.items()}


def _owner(name):
    """Instance path of a device total, or None for a sub-part."""
    mos = re.fullmatch(r"\.m\.(.+)\.msky130_\w+", name)
    if mos:
        return mos[1]
    resistor = re.fullmatch(r"_r\.(.+)\.x0\.(rbody|rhead)", name)
    if resistor:
        return resistor[1]
    diode = re.fullmatch(r"_d\.(.+)\.d\w+", name)
    if diode and not re.search(r"_(id|rs)$", name):
        return diode[1]
    return None


def gain_per_electron(table):
    time, sh = column(table, "time"), column(table, "v(xdut.sh)")
    baseline = mean(time, sh, INJECTION - 1e-6, INJECTION - 0.05e-6)
    top, _ = peak(time, sh, INJECTION, INJECTION + 4e-6)
    if top <= baseline:
        raise MeasureError("no shaped pulse above the baseline")
    return (top - baseline) / CHARGE


def shares(total, parts):
    grouped = {name: 0.0 for name in GROUPS}
    grouped["rest"] = 0.0
    for owner, value in parts.items():
        group = next((name for name, patterns in GROUPS.items() if any(re.search(p, owner) for p in patterns)), "rest")
        grouped[group] += value * value
    return {name: power / total ** 2 * 100 for name, power in grouped.items()}


def operating_point(log_text):
    """VSD and current of Mf from the deck's print lines, each exactly once and a number.

    Mf must carry the anode current, or the operating point is another state of the channel."""
    values = printed(log_text, MF_FIGURES + ("anode_pa",))
    if abs(values["anode_pa"] - LEAKAGE_PA) > 0.05 * LEAKAGE_PA:
        raise MeasureError(f"the anode carries {values['anode_pa']:.4g} pA, not {LEAKAGE_PA:g} pA")
    if abs(values["mf_pa"] - values["anode_pa"]) > 0.05 * abs(values["anode_pa"]):
        raise MeasureError(f"Mf carries {values['mf_pa']:.4g} pA against {values['anode_pa']:.4g} pA at the anode")
    return values


def measure(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError("no run.log in the run folder")
    log_text = log.read_text(errors="replace")
    converged(log_text)
    operating_point(log_text)
    listing = folder / "noise_parts.txt"
    if not listing.is_file():
        raise MeasureError("no noise listing")
    total, parts = device_noise(listing.read_text())
    gain = gain_per_electron(read_table(folder / "noise_gain.txt"))
    values = {"enc_e": total / gain, "vnoise_uv": total * 1e6, "gain_uv_per_e": gain * 1e6}
    values |= {f"share_{name}_pct": share for name, share in shares(total, parts).items()}
    ranked = sorted(parts.items(), key=lambda item: -item[1])
    values |= {"device_" + re.sub(r"\W", "_", owner) + "_pct": value * value / total ** 2 * 100 for owner, value in ranked}
    return values


if __name__ == "__main__":
    try:
        print(figures(measure(run_folder())))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
