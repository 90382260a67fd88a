#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Below this current density the tables are set by junction leakage and gmin, not by the channel.
CURRENT_FLOOR_A_PER_UM = 1e-11

REQUIRED = ["name", "device", "gm_over_id", "l_um", "id_ua", "corner", "note"]


class SizingError(Exception):
    pass


# TABLES
def load_table(folder, device, corner, cache):
    key = (device, corner)
    if key not in cache:
        path = folder / f"{device}_{corner}.csv"
        if not path.is_file():
            raise SizingError(f"table {path} is missing (run sizing/gmid_sweep.py first)")
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size == 0 or any(not np.all(np.isfinite(data[column])) for column in data.dtype.names):
            raise SizingError(f"table {path} is empty or has non-numeric values")
        cache[key] = data
    return cache[key]


def solve_length(table, length, target):
    curve = table[np.isclose(table["l_um"], length)]
    curve = curve[np.argsort(curve["vgs_v"])]
    valid = curve[curve["id_per_w_a_per_um"] >= CURRENT_FLOOR_A_PER_UM]
    if len(valid) < 2:
        raise SizingError(f"L = {length} um has no usable points above the leakage floor")

    gm_over_id = valid["gm_over_id_per_v"]
    peak = gm_over_id.max()
    if target > peak:
        raise SizingError(f"gm/ID {target} is above the peak of {peak:.2f} /V at L = {length} um")
    if target < gm_over_id[-1]:
        raise SizingError(f"gm/ID {target} is below {gm_over_id[-1]:.2f} /V, the value at the top of the VGS sweep, at L = {length} um")

    # The 01v8 PMOS curves have a kink at short L, so more than one VGS can give the same gm/ID.
    # The crossing nearest strong inversion is used and the others are reported.
    above = gm_over_id >= target
    crossings = np.where(above[:-1] & ~above[1:])[0]
    index = crossings[-1] if len(crossings) else len(valid) - 2
    low, high = valid[index], valid[index + 1]
    span = low["gm_over_id_per_v"] - high["gm_over_id_per_v"]
    fraction = 0.0 if span == 0 else (low["gm_over_id_per_v"] - target) / span

    def blend(column, logarithmic=False):
        a, b = low[column], high[column]
        if logarithmic:
            return math.exp(math.log(a) + fraction * (math.log(b) - math.log(a)))
        return a + fraction * (b - a)

    return {
        "id_per_w": blend("id_per_w_a_per_um", logarithmic=True),
        "vgs": blend("vgs_v"),
        "gds_over_id": blend("gds_over_id_per_v"),
        "ft": blend("ft_hz", logarithmic=True),
        "crossings": len(crossings),
    }


def solve(table, length, target):
    lengths = np.unique(table["l_um"])
    exact = lengths[np.isclose(lengths, length)]
    if len(exact):
        return solve_length(table, exact[0], target)
    if length < lengths[0] or length > lengths[-1]:
        raise SizingError(f"L = {length} um is outside the swept lengths {lengths[0]:g} to {lengths[-1]:g} um")

    # Between swept lengths every quantity is interpolated in log L.
    upper = np.searchsorted(lengths, length)
    short, long = lengths[upper - 1], lengths[upper]
    first, second = solve_length(table, short, target), solve_length(table, long, target)
    weight = math.log(length / short) / math.log(long / short)
    result = {}
    for key in ("id_per_w", "ft", "gds_over_id"):
        result[key] = math.exp(math.log(first[key]) + weight * (math.log(second[key]) - math.log(first[key])))
    result["vgs"] = first["vgs"] + weight * (second["vgs"] - first["vgs"])
    result["crossings"] = max(first["crossings"], second["crossings"])
    return result


# OPERATING POINT CHECK
def verify(sized, runs):
    sys.path.insert(0, str(Path(__file__).parent))
    from gmid_sweep import CORNERS, DEVICES, VDS, VSUPPLY, SweepError, geometry, model_includes

    results = {}
    for corner in sorted({entry["corner"] for entry in sized}):
        process, passives, temp = CORNERS[corner]
        group = [entry for entry in sized if entry["corner"] == corner]
        try:
            lines = [f"* operating point check {corner}"] + model_includes(process, passives)
        except SweepError as exc:
            raise SizingError(str(exc))
        lines += [f".temp {temp}", f"vrail rail 0 {VSUPPLY:g}"]
        for k, entry in enumerate(group, 1):
            pmos = DEVICES[entry["device"]][0] == "p"
            gate = VSUPPLY - entry["vgs"] if pmos else entry["vgs"]
            drain = VSUPPLY - VDS if pmos else VDS
            source = "rail" if pmos else "0"
            lines += [
                f"vg{k} g{k} 0 {gate:.5f}",
                f"vd{k} d{k} 0 {drain:g}",
                f"x{k} d{k} g{k} {source} {source} sky130_fd_pr__{entry['device']} {geometry(entry['width'], entry['length'])}",
            ]
        lines += [".control", "set num_threads=1", "op"]
        lines += [f"print abs(i(vd{k}))" for k in range(1, len(group) + 1)]
        lines += ["quit", ".endc", ".end", ""]

        folder = runs / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        (folder / "check.spice").write_text("\n".join(lines))
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "check.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        values = dict(re.findall(r"^abs\(i\(vd(\d+)\)\)\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.MULTILINE))
        if result.returncode != 0 or len(values) != len(group):
            raise SizingError(f"operating point check failed for {corner}, see {folder / 'ngspice.log'}")
        for k, entry in enumerate(group, 1):
            results[entry["name"]] = float(values[str(k)])
    return results


# DEVICE LIST
def read_devices(path):
    if not path.is_file():
        raise SizingError(f"device list {path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if line.strip() and not line.startswith("#"))
        missing = [column for column in REQUIRED if column not in (reader.fieldnames or [])]
        if missing:
            raise SizingError(f"{path} lacks columns: {', '.join(missing)}")
        return list(reader)


# MAIN
def main():
    parser = argparse.ArgumentParser(description="device widths from the gm/ID tables")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--devices", default=str(Path(__file__).with_name("devices.csv")))
    parser.add_argument("--verify", action="store_true", help="simulate every sized device at its printed W and VGS")
    args = parser.parse_args()

    try:
        rows = read_devices(Path(args.devices))
    except SizingError as exc:
        sys.exit(f"error: {exc}")

    header = f"{'name':18s} {'device':14s} {'corner':8s} {'L/um':>5s} {'gm/ID':>6s} {'ID/uA':>7s} {'W/um':>8s} {'VGS/V':>6s} {'Vdsat':>6s} {'gm/gds':>7s} {'fT/MHz':>8s}  note"
    print(header)
    print("-" * len(header))

    cache = {}
    sized = []
    failures = 0
    for row in rows:
        name = row["name"].strip()
        try:
            device = row["device"].strip().removeprefix("sky130_fd_pr__")
            corner = row["corner"].strip() or "tt"
            target = float(row["gm_over_id"])
            length = float(row["l_um"])
            current = float(row["id_ua"]) * 1e-6
            table = load_table(Path(args.tables), device, corner, cache)
            point = solve(table, length, target)
        except (SizingError, ValueError) as exc:
            print(f"{name:18s} error: {exc}")
            failures += 1
            continue

        width = math.ceil(current / point["id_per_w"] * 100 - 1e-6) / 100
        notes = [row["note"].strip()] if row["note"].strip() else []
        if width < 0.42:
            notes.append("below minimum W 0.42 um")
        if point["crossings"] > 1:
            notes.append(f"{point['crossings']} VGS give this gm/ID, highest used")
        sized.append({"name": name, "device": device, "corner": corner, "width": width, "length": length, "vgs": round(point["vgs"], 4), "current": current})
        gain = target / point["gds_over_id"]
        print(
            f"{name:18s} {device:14s} {corner:8s} {length:5g} {target:6g} {current * 1e6:7g} {width:8.2f} "
            f"{point['vgs']:6.4f} {2 / target:6.3f} {gain:7.1f} {point['ft'] / 1e6:8.1f}  {'; '.join(notes)}"
        )

    if failures:
        sys.exit(f"error: {failures} of {len(rows)} devices could not be sized")

    if args.verify:
        try:
            simulated = verify(sized, Path(args.tables) / "runs" / "verify")
        except SizingError as exc:
            sys.exit(f"error: {exc}")
        print()
        print(f"{'name':18s} {'W/um':>8s} {'VGS/V':>7s} {'ID/uA':>8s} {'sim/uA':>8s} {'error':>7s}")
        for entry in sized:
            measured = simulated[entry["name"]]
            error = (measured / entry["current"] - 1) * 100
            print(f"{entry['name']:18s} {entry['width']:8.2f} {entry['vgs']:7.4f} {entry['current'] * 1e6:8.3f} {measured * 1e6:8.3f} {error:+6.1f}%")


if __name__ == "__main__":
    main()
