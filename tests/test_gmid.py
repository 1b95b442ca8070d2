import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "gmid"))
import sweep  # noqa: E402
from tables import TableError, at_gm_id, log_errors, noise_terms, read_block, read_blocks, worst  # noqa: E402

CASES = ROOT / "tests" / "cases"


# NGSPICE OUTPUT

def test_two_appended_blocks_are_read_with_their_headers():
    blocks = read_blocks((CASES / "gmid_noise.txt").read_text())
    assert len(blocks) == 2
    assert blocks[0]["frequency"][2] == pytest.approx(100.0)
    assert blocks[1]["onoise_spectrum"][0] == pytest.approx(3.0e-12)


def test_garbled_number_fails():
    with pytest.raises(TableError):
        read_blocks((CASES / "gmid_garbled.txt").read_text())


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    "1.0 2.0\n",                                    # numbers before a header
    " v-sweep  x\n 0.0 1.0\n 0.1\n",                # short row
    " v-sweep  x\n 0.0 nan\n",                      # not finite
    " v-sweep  x\n",                                # header alone
    " v-sweep  x\n 0.0 1.0\n 0.1 1.0x\n",           # stray letter in a number
])
def test_broken_wrdata_fails(text):
    with pytest.raises(TableError):
        read_blocks(text)


def test_one_block_is_required_where_one_is_expected():
    with pytest.raises(TableError):
        read_block((CASES / "gmid_noise.txt").read_text())


def test_log_errors_are_found():
    log = "Circuit: x\nNote: No compatibility mode selected!\nError: unknown subckt\nFatal: Pclm = -0.001 is not positive.\n"
    assert log_errors(log) == ["Error: unknown subckt", "Fatal: Pclm = -0.001 is not positive."]
    assert log_errors("Circuit: x\nNo. of Data Rows : 73\n") == []


# NOISE

def spectrum(white, flicker_at_1k, exponent):
    frequency = np.logspace(0, 9, 19)
    power = white + flicker_at_1k * (1e3 / frequency) ** exponent
    return frequency, np.sqrt(power)


def test_white_and_flicker_of_a_known_spectrum():
    white, flicker, exponent = noise_terms(*spectrum(4e-24, 1e-20, 1.0))
    assert white == pytest.approx(4e-24, rel=0.01)
    assert flicker == pytest.approx(1e-20, rel=0.01)
    assert exponent == pytest.approx(1.0, abs=0.01)


def test_flicker_left_at_a_gigahertz_is_taken_off_the_floor():
    # corner near 100 MHz: the raw floor at 1 GHz is about 10% high
    white, flicker, exponent = noise_terms(*spectrum(1e-24, 1e-24 * (1e5 ** 0.84), 0.84))
    assert white == pytest.approx(1e-24, rel=0.02)
    assert exponent == pytest.approx(0.84, abs=0.01)


def test_noise_without_its_decades_fails():
    frequency, density = spectrum(1e-24, 1e-20, 1.0)
    with pytest.raises(TableError):
        noise_terms(frequency[frequency >= 1e4], density[frequency >= 1e4])
    with pytest.raises(TableError):
        noise_terms(frequency[frequency < 1e5], density[frequency < 1e5])
    with pytest.raises(TableError):
        noise_terms(frequency[::-1], density[::-1])


# INTERPOLATION

def synthetic_length():
    vgs = np.round(np.arange(0.0, 1.01, 0.05), 3)
    gm_id = np.where(vgs < 0.2, 20 + 25 * vgs, 30 - 25 * (vgs - 0.2))      # rises to 25 at 0.2 V, then falls
    density = 1e-9 * 10 ** (vgs / 0.1)
    return {"vgs_v": vgs, "gm_id": gm_id, "id_per_square": density}


def test_known_answer_on_the_falling_branch():
    point = at_gm_id(synthetic_length(), 10.0)
    assert point["vgs_v"] == pytest.approx(1.0)
    point = at_gm_id(synthetic_length(), 20.0)
    assert point["vgs_v"] == pytest.approx(0.6)
    assert point["id_per_square"] == pytest.approx(1e-3, rel=1e-6)
    assert point["gm_id"] == pytest.approx(20.0)


def test_target_between_points_interpolates_density_on_a_log_scale():
    point = at_gm_id(synthetic_length(), 21.875)      # halfway between 0.50 and 0.55 V
    assert point["vgs_v"] == pytest.approx(0.525)
    assert point["id_per_square"] == pytest.approx(1e-9 * 10 ** 5.25, rel=1e-6)


def test_target_out_of_reach_is_none():
    assert at_gm_id(synthetic_length(), 31.0) is None
    assert at_gm_id(synthetic_length(), 5.0) is None


def test_rising_part_below_the_peak_is_not_used():
    # 22.5 is met at 0.1 V on the rising part and at 0.5 V on the falling one
    assert at_gm_id(synthetic_length(), 22.5)["vgs_v"] == pytest.approx(0.5)


# WORST CORNER

def test_worst_is_the_same_in_both_orders():
    assert worst({"tt": 0.6, "ss": 0.8, "ff": 0.5}) == ("ss", 0.8)
    assert worst({"ff": 0.5, "ss": 0.8, "tt": 0.6}) == ("ss", 0.8)
    assert worst({"tt": 0.6, "ss": 0.8, "ff": 0.5}, larger_is_worse=False) == ("ff", 0.5)
    assert worst({"ff": 0.5, "ss": 0.8, "tt": 0.6}, larger_is_worse=False) == ("ff", 0.5)


def test_worst_skips_unreached_corners_and_fails_with_none_left():
    assert worst({"tt": None, "ss": 0.4}) == ("ss", 0.4)
    with pytest.raises(TableError):
        worst({"tt": None, "ss": None})


# ASSEMBLY

@pytest.fixture
def one_length(monkeypatch):
    monkeypatch.setitem(sweep.DEVICES, "nfet_01v8", (+1, [2.0]))
    monkeypatch.setattr(sweep, "GATE_SPAN", 0.1)
    monkeypatch.setattr(sweep, "GATE_STEP", 0.05)


def write_sweep(folder, current, gm, noise_blocks=3):
    name = sweep.instance(0, "nfet_01v8")
    header = ["v-sweep"] + [f"@{name}[{key}]" for key in sweep.PARAMETERS]
    lines = [" ".join(header)]
    for index, gate in enumerate([0.0, 0.05, 0.1]):
        values = {"id": current[index], "gm": gm[index], "gds": gm[index] / 100, "cgg": 1e-14, "vth": 0.5, "vdsat": 0.1}
        lines.append(" ".join([f"{gate:.3f}"] + [f"{values[key]:.6e}" for key in sweep.PARAMETERS]))
    (folder / "dc.txt").write_text("\n".join(lines) + "\n")
    frequency, density = spectrum(1e-24, 1e-20, 1.0)
    block = " frequency onoise_spectrum\n" + "".join(f" {f:.6e} {d:.6e}\n" for f, d in zip(frequency, density))
    (folder / "noise0.txt").write_text(block * noise_blocks)


def test_rows_of_a_known_sweep(tmp_path, one_length):
    write_sweep(tmp_path, [1e-9, 1e-8, 1e-7], [2e-8, 2e-7, 1e-6])
    rows = sweep.tabulate("nfet_01v8", "tt", 0.9, 4.0, tmp_path)
    assert len(rows) == 3
    last = rows[2]
    assert last["vgs_v"] == pytest.approx(0.1)
    assert last["gm_id"] == pytest.approx(10.0)
    assert last["id_per_square"] == pytest.approx(1e-7 * 2.0 / 4.0)
    assert last["ft_hz"] == pytest.approx(1e-6 / (2 * math.pi * 1e-14))
    assert last["white_v2_hz"] == pytest.approx(1e-24 / 1e-12, rel=0.01)
    assert last["flicker_area_v2um2_hz"] == pytest.approx(1e-20 / 1e-12 * 8.0, rel=0.01)


def test_missing_noise_file_fails(tmp_path, one_length):
    write_sweep(tmp_path, [1e-9, 1e-8, 1e-7], [2e-8, 2e-7, 1e-6])
    (tmp_path / "noise0.txt").unlink()
    with pytest.raises(TableError):
        sweep.tabulate("nfet_01v8", "tt", 0.9, 4.0, tmp_path)


def test_short_noise_file_fails(tmp_path, one_length):
    write_sweep(tmp_path, [1e-9, 1e-8, 1e-7], [2e-8, 2e-7, 1e-6], noise_blocks=2)
    with pytest.raises(TableError):
        sweep.tabulate("nfet_01v8", "tt", 0.9, 4.0, tmp_path)


def test_wrong_gate_points_fail(tmp_path, one_length):
    write_sweep(tmp_path, [1e-9, 1e-8, 1e-7], [2e-8, 2e-7, 1e-6])
    text = (tmp_path / "dc.txt").read_text().replace("\n0.100 ", "\n0.200 ")
    (tmp_path / "dc.txt").write_text(text)
    with pytest.raises(TableError):
        sweep.tabulate("nfet_01v8", "tt", 0.9, 4.0, tmp_path)


def test_missing_pdk_root_stops_the_sweep(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit):
        sweep.model_library()


def test_summary_shows_known_points_and_marks_the_unreached(monkeypatch):
    monkeypatch.setattr(sweep, "DEVICES", {"nfet_01v8": (+1, [2.0])})
    length = synthetic_length()
    rows = [{"l_um": 2.0, "vgs_v": vgs, "gm_id": gm_id, "id_per_square": density, "id_a": density * 2,
             "ft_hz": 1e8, "flicker_area_v2um2_hz": 1e-12, "white_v2_hz": 1e-17}
            for vgs, gm_id, density in zip(length["vgs_v"], length["gm_id"], length["id_per_square"])]
    slow = [dict(row, vgs_v=row["vgs_v"] + 0.1) for row in rows]
    text = sweep.summary({("nfet_01v8", "tt"): rows, ("nfet_01v8", "ss"): slow}, 0.9, 4.0)
    line = next(line for line in text.splitlines() if line.split()[:1] == ["20"])
    assert line.split()[1:5] == ["0.600", "0.700", "0.700", "ss"]
    line = next(line for line in text.splitlines() if line.split()[:1] == ["5"])
    assert line.split()[1:4] == ["-", "-", "-"]
