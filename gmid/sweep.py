#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import TableError, at_gm_id, column, log_errors, noise_terms, read_block, read_blocks, worst  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": (-1, [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_hvt": (-1, [0.15, 0.5, 1, 2, 4, 8]),
}
CORNERS = {"tt": 27, "ss": -20, "ff": 60}
TARGETS = [5, 10, 15, 20, 25]
GATE_STEP = 0.025
GATE_SPAN = 1.8
PARAMETERS = ["id", "gm", "gds", "cgg", "vth", "vdsat"]

COLUMNS = ["l_um", "w_um", "vds_v", "vgs_v", "id_a", "id_per_square", "gm_id", "gm_s", "gds_s", "self_gain",
           "cgg_f", "ft_hz", "vth_v", "vdsat_v", "gamma", "white_v2_hz", "white_area_v2um2_hz", "flicker_1k_v2_hz",
           "flicker_area_v2um2_hz", "flicker_exponent"]
BOLTZMANN = 1.380649e-23


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise SystemExit(f"gmid: no model library at {library}")
    return library


def gate_points(sign):
    count = int(round(GATE_SPAN / GATE_STEP))
    return [sign * GATE_STEP * index for index in range(count + 1)]


def instance(index, device):
    return f"m.xm{index}.msky130_fd_pr__{device}"


# DECK

def deck(device, corner, vds, width, library):
    sign, lengths = DEVICES[device]
    lines = [f"gm/ID sweep of {device} at {corner}",
             f".lib {library} {corner}",
             f".temp {CORNERS[corner]}",
             "Vg g 0 dc 0 ac 1"]
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    for index, length in enumerate(lengths):
        lines += [f"Vd{index} d{index} 0 {sign * vds}",
                  f"XM{index} d{index} g 0 0 sky130_fd_pr__{device} w={width} l={length} nf=1 "
                  f"ad={junction:.4g} as={junction:.4g} pd={perimeter:.4g} ps={perimeter:.4g}",
                  # The drain current is read as a voltage so that .noise can take it as its output.
                  f"H{index} o{index} 0 Vd{index} 1"]
    saved = " ".join(f"@{instance(index, device)}[{name}]" for index in range(len(lengths)) for name in PARAMETERS)
    points = gate_points(sign)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=10",
              f"save {saved}",
              f"dc Vg 0 {points[-1]:.6g} {sign * GATE_STEP:.6g}",
              f"wrdata dc.txt {saved}",
              "save all",
              "set appendwrite",
              "foreach gate " + " ".join(f"{point:.6g}" for point in points),
              "alter Vg dc = $gate"]
    for index in range(len(lengths)):
        lines += [f"noise v(o{index}) Vg dec 2 1 1e9",
                  "setplot noise1",
                  f"wrdata noise{index}.txt onoise_spectrum",
                  "destroy all"]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(device, corner, vds, width, library, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "sweep.sp").write_text(deck(device, corner, vds, width, library))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    problems = log_errors(log)
    if result.returncode != 0 or problems:
        raise TableError(f"{device} {corner}: ngspice failed ({folder / 'sweep.log'}): {'; '.join(problems[:3])}")
    return folder


# TABLES

def tabulate(device, corner, vds, width, folder):
    sign, lengths = DEVICES[device]
    what = f"{device} {corner}"
    dc = read_block(_read(folder / "dc.txt"), f"{what} dc.txt")
    points = np.abs(gate_points(sign))
    swept = np.abs(column(dc, "v-sweep", f"{what} dc.txt"))
    if swept.shape != points.shape or not np.allclose(swept, points, atol=1e-6):
        raise TableError(f"{what}: dc.txt does not hold the gate points that were swept")
    rows = []
    for index, length in enumerate(lengths):
        name = instance(index, device)
        value = {key: np.abs(column(dc, f"@{name}[{key}]", f"{what} dc.txt")) for key in PARAMETERS}
        spectra = read_blocks(_read(folder / f"noise{index}.txt"), f"{what} noise{index}.txt")
        if len(spectra) != points.size:
            raise TableError(f"{what}: noise{index}.txt has {len(spectra)} spectra where {points.size} were run")
        for point, vgs in enumerate(points):
            current, gm, gds, cgg = (value[key][point] for key in ("id", "gm", "gds", "cgg"))
            white, flicker, exponent = noise_terms(column(spectra[point], "frequency"),
                                                   column(spectra[point], "onoise_spectrum"))
            transfer = gm ** 2 if gm > 0 else np.nan
            rows.append({
                "l_um": length, "w_um": width, "vds_v": vds, "vgs_v": vgs, "id_a": current,
                "id_per_square": current * length / width,
                "gm_id": gm / current if current > 0 else np.nan,
                "gm_s": gm, "gds_s": gds, "self_gain": gm / gds if gds > 0 else np.nan, "cgg_f": cgg,
                "ft_hz": gm / (2 * np.pi * cgg) if cgg > 0 else np.nan,
                "vth_v": value["vth"][point], "vdsat_v": value["vdsat"][point],
                "gamma": white / (4 * BOLTZMANN * (CORNERS[corner] + 273.15) * gm) if gm > 0 else np.nan,
                "white_v2_hz": white / transfer, "white_area_v2um2_hz": white / transfer * width * length,
                "flicker_1k_v2_hz": flicker / transfer,
                "flicker_area_v2um2_hz": flicker / transfer * width * length, "flicker_exponent": exponent,
            })
    return rows


def _read(path):
    if not path.is_file():
        raise TableError(f"missing {path}")
    return path.read_text()


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})


def length_rows(rows, length):
    """One length's rows as columns, leaving out points below 1 pA where gm/ID is only leakage."""
    picked = [row for row in rows if row["l_um"] == length and row["id_a"] > 1e-12]
    return {key: np.array([row[key] for row in picked]) for key in
            ("vgs_v", "id_per_square", "gm_id", "ft_hz", "flicker_area_v2um2_hz", "white_v2_hz")}


# SUMMARY

def summary(tables, vds, width):
    """tables maps (device, corner) to rows. Corners missing from it are left out of the text."""
    out = [f"gm/ID summary, W = {width:g} um, |VDS| = {vds:g} V, at tt 27 C, ss -20 C, ff 60 C",
           "VGS and ID/(W/L) are magnitudes. Flicker is referred to the gate at 1 kHz and multiplied by W*L.",
           "A dash marks a gm/ID that the device does not reach on its falling branch.", ""]
    for device, (_, lengths) in DEVICES.items():
        corners = [corner for corner in CORNERS if (device, corner) in tables]
        if not corners:
            continue
        out.append(f"{device}")
        for length in lengths:
            out.append(f"  L = {length:g} um")
            head = "    gm/ID" + "".join(f"  VGS {corner:<3}" for corner in corners) + "  VGS max   "
            head += "".join(f"  ID/sq {corner:<4}" for corner in corners) + "   fT tt      flicker*WL tt"
            out.append(head)
            found = {corner: length_rows(tables[device, corner], length) for corner in corners}
            for target in TARGETS:
                points = {corner: at_gm_id(found[corner], target) for corner in corners}
                line = f"    {target:>5}"
                line += "".join(f"  {_number(points[c], 'vgs_v', '{:7.3f}')}" for c in corners)
                vgs = {corner: (point or {}).get("vgs_v") for corner, point in points.items()}
                line += f"  {_worst(vgs)}"
                line += "".join(f"  {_number(points[c], 'id_per_square', '{:10.3e}')}" for c in corners)
                typical = points.get("tt")
                line += f"  {_number(typical, 'ft_hz', '{:9.3e}')}  {_number(typical, 'flicker_area_v2um2_hz', '{:10.3e}')}"
                out.append(line)
        out.append("")
    out.append("Units: V, A per square, Hz, V^2 um^2/Hz.")
    return "\n".join(out) + "\n"


def _number(point, key, form):
    width = len(form.format(0.0))
    if point is None or not np.isfinite(point.get(key, np.nan)):
        return "-".rjust(width)
    return form.format(point[key])


def _worst(vgs):
    try:
        corner, value = worst(vgs)
    except TableError:
        return "-".rjust(10)
    return f"{value:6.3f} {corner:<3}"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, fT and noise tables of the SKY130 core devices")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--vds", type=float, default=0.9, help="drain-source magnitude in V")
    parser.add_argument("--width", type=float, default=4.0, help="device width in um")
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    options = parser.parse_args(argv)

    library = model_library()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in options.devices for corner in options.corners]

    def one(job):
        device, corner = job
        folder = simulate(device, corner, options.vds, options.width, library, out / "work" / f"{device}_{corner}")
        rows = tabulate(device, corner, options.vds, options.width, folder)
        write_csv(rows, out / f"{device}_{corner}.csv")
        return job, rows

    tables, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(one, job) for job in jobs]):
            try:
                job, rows = future.result()
            except TableError as error:
                failures.append(str(error))
                continue
            tables[job] = rows
            print(f"gmid: {job[0]} {job[1]} done", flush=True)

    (out / "summary.txt").write_text(summary(tables, options.vds, options.width))
    for failure in failures:
        print(f"gmid: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
