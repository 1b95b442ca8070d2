import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import noise  # noqa: E402
from chainwaves import crrc, write  # noqa: E402
from waves import MeasureError  # noqa: E402

LISTING = """inoise_total = 1e-07
onoise_total = 5.000000e-04
onoise_total.m.xdut.xcsa.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt = 3.000000e-04
onoise_total.m.xdut.xcsa.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.000000e-04
onoise_total.m.xdut.xcsa.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt.id = 2.236068e-04
onoise_total_r.xdut.xshaper.xr1.x0.rbody = 3.000000e-04
onoise_total_r.xdut.xshaper.xr1.x0.rbody_thermal = 3.000000e-04
onoise_total_r.xdut.xshaper.xr1.x0.rhead = 1.732051e-04
onoise_total_d.xdet.ddet = 1.414214e-04
onoise_total_d.xdet.ddet_id = 1.414214e-04
onoise_total.m.xdut.xbuffer.xm5.msky130_fd_pr__nfet_01v8 = 1.414214e-04
"""

LOG = """Note: True gmin stepping completed
anode_pa = 5.001100e+00
vsd_mf_mv = 1.658893e+02
mf_pa = 4.962386e+00
"""

# Stage 2, bias and reset devices at 4%, 2% and 1% of a 1 mV total, beside the listing's 8% rest
GROUPED = """onoise_total = 1.000000e-03
onoise_total.m.xdut.xcsa.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt = 9.219544e-04
onoise_total.m.xdut.xshaper.xma1.msky130_fd_pr__nfet_01v8 = 1.414214e-04
onoise_total_r.xdut.xshaper.xrin.x0.rbody = 1.414214e-04
onoise_total.m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8 = 1.000000e-04
onoise_total.m.xdut.xcsa.xamp.xmcn.msky130_fd_pr__nfet_01v8 = 1.000000e-04
onoise_total.m.xdut.xcsa.xcore.xmf.msky130_fd_pr__pfet_01v8 = 7.071068e-05
onoise_total.m.xdut.xcsa.xcore.xmz37.msky130_fd_pr__pfet_01v8 = 7.071068e-05
onoise_total.m.xdut.xtdac.xmp1.msky130_fd_pr__pfet_01v8_lvt = 2.828427e-04
"""


def test_device_noise_adds_a_resistors_parts_and_skips_sub_parts():
    total, parts = noise.device_noise(LISTING)
    assert total == pytest.approx(5e-4)
    assert parts["xdut.xcsa.xamp.xm1a"] == pytest.approx(3e-4)
    assert parts["xdut.xshaper.xr1"] == pytest.approx(math.sqrt(9e-8 + 3e-8))
    assert parts["xdet"] == pytest.approx(1.414214e-4)


def test_shares_by_group():
    total, parts = noise.device_noise(LISTING)
    shares = noise.shares(total, parts)
    assert shares["m1"] == pytest.approx(36.0, abs=0.01)
    assert shares["r1"] == pytest.approx(48.0, abs=0.01)
    assert shares["detector"] == pytest.approx(8.0, abs=0.01)
    assert shares["rest"] == pytest.approx(8.0, abs=0.01)
    assert sum(shares.values()) == pytest.approx(100.0, abs=0.01)


def test_stage2_bias_and_reset_have_their_own_groups():
    total, parts = noise.device_noise(GROUPED)
    shares = noise.shares(total, parts)
    assert shares["stage2"] == pytest.approx(4.0, abs=0.01)
    assert shares["bias"] == pytest.approx(2.0, abs=0.01)
    assert shares["reset"] == pytest.approx(1.0, abs=0.01)
    assert shares["rest"] == pytest.approx(8.0, abs=0.01)
    assert shares["m1"] == pytest.approx(85.0, abs=0.01)


def test_parts_that_do_not_add_up_fail():
    with pytest.raises(MeasureError):
        noise.device_noise(LISTING.replace("onoise_total = 5.000000e-04", "onoise_total = 1.000000e-03"))


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n", "onoise_total = x\n"])
def test_a_listing_without_total_or_parts_fails(text):
    with pytest.raises(MeasureError):
        noise.device_noise(text)


def test_operating_point_of_mf():
    values = noise.operating_point(LOG)
    assert values["vsd_mf_mv"] == pytest.approx(165.8893)
    assert values["mf_pa"] == pytest.approx(4.962386)


def test_mf_away_from_the_anode_current_fails():
    # a starved channel, and a factor of 2
    with pytest.raises(MeasureError):
        noise.operating_point(LOG.replace("mf_pa = 4.962386e+00", "mf_pa = 8.107e-03"))
    with pytest.raises(MeasureError):
        noise.operating_point(LOG.replace("mf_pa = 4.962386e+00", "mf_pa = 1.0e+01"))


def test_an_anode_away_from_the_leakage_fails():
    starved = LOG.replace("anode_pa = 5.001100e+00", "anode_pa = 2.244e-02").replace("mf_pa = 4.962386e+00", "mf_pa = 2.2e-02")
    with pytest.raises(MeasureError):
        noise.operating_point(starved)


@pytest.mark.parametrize("log", [
    "anode_pa = 5\n",
    LOG.replace("mf_pa = 4.962386e+00", "mf_pa = nan?"),
    LOG + "vsd_mf_mv = 1.2e+02\n",
    LOG.replace("anode_pa = 5.001100e+00", ""),
])
def test_a_log_without_one_readable_mf_line_each_fails(log):
    with pytest.raises(MeasureError):
        noise.operating_point(log)


def test_enc_is_noise_over_gain(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "noise_parts.txt").write_text(LISTING)
    time = np.arange(0, 8e-6, 10e-9)
    write(tmp_path / "noise_gain.txt", {"time": time, "v(xdut.sh)": 0.25 + crrc(time, 2e-6, 1616)})
    figures = noise.measure(tmp_path)
    assert figures["gain_uv_per_e"] == pytest.approx(50, rel=0.005)
    assert figures["enc_e"] == pytest.approx(10, rel=0.005)


def test_a_missing_listing_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(MeasureError):
        noise.measure(tmp_path)


def test_a_transient_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + LOG)
    (tmp_path / "noise_parts.txt").write_text(LISTING)
    with pytest.raises(MeasureError):
        noise.measure(tmp_path)


def test_filter_references_and_the_stage1_switch_have_their_groups():
    listing = """onoise_total = 1.000000e-03
onoise_total.m.xdut.xcsa.xamp.xmfd.msky130_fd_pr__pfet_01v8_lvt = 6.000000e-04
onoise_total.m.xdut.xcsa.xamp.xmft.msky130_fd_pr__nfet_01v8 = 6.000000e-04
onoise_total.m.xdut.xshaper.xmsw.msky130_fd_pr__pfet_01v8_lvt = 5.291503e-04
"""
    total, parts = noise.device_noise(listing)
    shares = noise.shares(total, parts)
    assert shares["bias"] == pytest.approx(72.0, abs=0.01)
    assert shares["stage1"] == pytest.approx(28.0, abs=0.01)
    assert shares["rest"] == pytest.approx(0.0, abs=0.01)


def subckt(text, name):
    """Cards of one subcircuit, comments and inline comments left out."""
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b", text)
    assert match, f"no subcircuit {name}"
    return [line.split("$", 1)[0].split() for line in match[0].splitlines()
            if line.strip() and not line.startswith("*")]


def test_the_metered_csa_of_the_deck_is_the_cell_with_its_meter():
    cell = subckt((ROOT / "cells" / "csa.spice").read_text(), "csa")
    deck = subckt((ROOT / "benches" / "noise.sp").read_text(), "csa")
    meters = [card for card in deck if card[0].lower() == "vmf"]
    assert meters == [["Vmf", "in", "incore", "0"]]
    rest = [[("in" if word == "incore" else word) for word in card] for card in deck if card not in meters]
    assert rest == cell
    assert any("incore" in card for card in deck if card not in meters)
