"""Drain noise of one Mf at 5 pA against 2qI, from the kit's model at a few corners and VSD."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, figures, printed  # noqa: E402

DECK = Path(__file__).resolve().parent / "mf_noise.sp"
CHARGE = 1.602177e-19
LEAKAGE = 5e-12

# process, temperature, VSD (V); 15 mV is the unsaturated case of the lvt first cut
POINTS = [("tt", 27, 0.15), ("tt", 60, 0.15), ("ff", 60, 0.15), ("ss", -20, 0.15), ("tt", 60, 0.015)]


def excess(log_text):
    """Measured noise density over the shot noise of the measured current, as a power ratio."""
    values = printed(log_text, ("mf_pa", "noise_hz", "in10k_a"))
    if abs(values["noise_hz"] / 1e4 - 1) > 0.01:
        raise MeasureError(f"the noise density was read at {values['noise_hz']:.4g} Hz, not 10 kHz")
    current = values["mf_pa"] * 1e-12
    if abs(current / LEAKAGE - 1) > 0.02:
        raise MeasureError(f"Mf carries {values['mf_pa']:.4g} pA, not 5 pA")
    return values["in10k_a"] ** 2 / (2 * CHARGE * current)


def deck(process, temperature, vsd):
    text = DECK.read_text()
    title, rest = text.split("\n", 1)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    rest = re.sub(r"(?m)^\.param vsd=\S+$", f".param vsd={vsd}", rest)
    if f".param vsd={vsd}\n" not in rest:
        raise MeasureError("the deck has no .param vsd line")
    return f"{title}\n.lib {library} {process}\n.temp {temperature}\n{rest}"


def run(process, temperature, vsd):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck(process, temperature, vsd))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed at {process} {temperature} C: {result.stderr.strip()[-300:]}")
    return excess(result.stdout)


if __name__ == "__main__":
    try:
        if "PDK_ROOT" not in os.environ:
            raise MeasureError("PDK_ROOT is not set")
        values = {}
        for process, temperature, vsd in POINTS:
            name = f"excess_{process}_{temperature}c_vsd{round(vsd * 1000)}mv".replace("-", "m")
            values[name] = run(process, temperature, vsd)
        print(figures(values))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
