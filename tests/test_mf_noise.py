import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mf_noise  # noqa: E402
from waves import MeasureError  # noqa: E402

SHOT = math.sqrt(2 * 1.602177e-19 * 5e-12)


def log(current_pa=5.0, density=SHOT, frequency=1e4):
    return f"mf_pa = {current_pa:e}\nnoise_hz = {frequency:e}\nin10k_a = {density:e}\n"


def test_shot_noise_reads_one():
    assert mf_noise.excess(log()) == pytest.approx(1.0, rel=1e-4)


def test_the_ratio_is_of_powers():
    assert mf_noise.excess(log(density=SHOT * math.sqrt(0.1))) == pytest.approx(0.1, rel=1e-4)
    assert mf_noise.excess(log(density=SHOT * 2)) == pytest.approx(4.0, rel=1e-4)


@pytest.mark.parametrize("text", [
    "",
    log().replace("mf_pa", "mf_na"),
    log() + "in10k_a = 1e-15\n",
    log().replace(f"{SHOT:e}", "garbled"),
    log(current_pa=10.0),
    log(frequency=1.2589e4),
])
def test_a_garbled_or_misplaced_run_fails(text):
    with pytest.raises(MeasureError):
        mf_noise.excess(text)


def test_the_deck_takes_the_corner_and_vsd(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = mf_noise.deck("ss", -20, 0.015)
    lines = text.splitlines()
    assert lines[0].startswith("mf_noise:")
    assert lines[1] == ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss"
    assert ".temp -20" in lines
    assert ".param vsd=0.015" in lines
    assert ".param vsd=0.15" not in lines
