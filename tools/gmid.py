#!/usr/bin/env python3
"""Build gm/ID tables of the kit's 1.8 V devices from ngspice DC sweeps."""
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
LENGTHS_UM = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
CORNERS = {"tt": ("tt", 27), "slow": ("ss", -40), "fast": ("ff", 85)}
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
COLUMNS = ["id", "gm", "gds", "cgg"]


def deck(device, process, temp, vds, out):
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    lines = [
        f"* gm/ID sweep {device} {process} {temp}",
        f".lib {LIBRARY} {process}",
        f".temp {temp}",
        ".param length=1",
        # source at 0 V for both kinds, so the pfet sweeps negative gate and drain
        f"xdut d g 0 0 {model} w={WIDTH_UM} l={{length}}"
        f" ad={WIDTH_UM * 0.29} as={WIDTH_UM * 0.29} pd={2 * WIDTH_UM + 0.58} ps={2 * WIDTH_UM + 0.58}",
        f"vd d 0 {sign * vds}",
        "vg g 0 0",
        ".control",
        "set num_threads=1",
    ]
    probe = f"@m.xdut.m{model}"
    saves = " ".join(f"{probe}[{c}]" for c in COLUMNS)
    for length in LENGTHS_UM:
        # reset drops the save list, so it is given again for every length
        lines += [
            f"alterparam length={length}",
            "reset",
            f"save {saves}",
            f"dc vg 0 {sign * 1.8} {sign * 0.005}",
            f"wrdata {out}/{device}_{process}_{length}.dat {saves}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(device, corner, vds, folder):
    process, temp = CORNERS[corner]
    work = folder / f"{device}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(device, process, temp, vds, work))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed for {device} {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    rows = []
    for length in LENGTHS_UM:
        data = np.loadtxt(work / f"{device}_{process}_{length}.dat")
        vgs = np.abs(data[:, 0])
        values = np.abs(data[:, 1::2])
        for index in range(len(vgs)):
            current, gm, gds, cgg = values[index]
            if current <= 0:
                continue
            rows.append({
                "corner": corner, "device": device, "l_um": length, "vgs": round(vgs[index], 4),
                "id_per_um": current / WIDTH_UM, "gm_id": gm / current, "gm_gds": gm / max(gds, 1e-30),
                "ft_hz": gm / (2 * np.pi * max(cgg, 1e-30)), "cgg_per_um": cgg / WIDTH_UM,
            })
    return rows


def lookup(table, device, corner, length, gm_id):
    """Interpolate the sweep at one gm/ID, on the strong-inversion side of its peak."""
    rows = [r for r in csv.DictReader(open(table))
            if r["device"] == device and r["corner"] == corner and float(r["l_um"]) == length]
    rows.sort(key=lambda r: float(r["vgs"]))
    ratio = np.array([float(r["gm_id"]) for r in rows])
    start = int(np.argmax(ratio))
    ratio = ratio[start:][::-1]
    result = {}
    for key in ("vgs", "id_per_um", "gm_gds", "ft_hz", "cgg_per_um"):
        values = np.array([float(r[key]) for r in rows])[start:][::-1]
        result[key] = float(np.interp(gm_id, ratio, values))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
                        help="print one operating point of an existing table")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    if args.lookup:
        device, corner, length, gm_id = args.lookup
        point = lookup(folder / "gmid.csv", device, corner, float(length), float(gm_id))
        print(" ".join(f"{key}={value:.4g}" for key, value in point.items()))
        return 0
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sweep(*job, args.vds, folder), jobs))
    with open(folder / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0][0]))
        writer.writeheader()
        for rows in results:
            writer.writerows(rows)
    print(f"wrote {folder / 'gmid.csv'}")


if __name__ == "__main__":
    sys.exit(main())
