#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

# DEVICES AND CORNERS
DEVICES = {
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4]),
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4]),
}

CORNERS = {
    "tt": ("tt", "nom", 27),
    "ss_cold": ("ss", "high", -40),
    "ss_hot": ("ss", "high", 125),
    "ff_cold": ("ff", "low", -40),
    "ff_hot": ("ff", "low", 125),
}

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}

WIDTH_UM = 10.0
VDS = 0.9
VGS_STEP = 0.005
VGS_POINTS = 361  # 0 to 1.8 V
VSUPPLY = 1.8  # PMOS source and bulk
AC_FREQ = 1e6

COLUMNS = ["l_um", "vgs_v", "id_per_w_a_per_um", "gm_over_id_per_v", "gds_over_id_per_v", "ft_hz"]


class SweepError(Exception):
    pass


# DECK
def model_includes(process, passives):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    rescap = RESCAP[passives]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{passives}.spice",
        f"continuous/parameters_cap_{passives}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SweepError(f"model file missing: {path}")
        lines.append(f'.include "{path}"')
    return lines


def geometry(width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"w={width:g} l={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def build_deck(device, corner):
    polarity, lengths = DEVICES[device]
    process, passives, temp = CORNERS[corner]
    subckt = f"sky130_fd_pr__{device}"
    rail = VSUPPLY if polarity == "p" else 0.0
    drain = rail - VDS if polarity == "p" else VDS

    def gate(vgs):
        return f"{rail - vgs:.6g}" if polarity == "p" else f"{vgs:.6g}"

    lines = [f"* gm/ID sweep {device} {corner}"]
    lines += model_includes(process, passives)
    lines += [f".temp {temp}", "", f"vrail s 0 {rail:g}", f"vg g 0 dc {gate(0)} ac 1", f"vgb gb 0 dc {gate(0)}"]

    # Copy a of each length takes the gate excitation (gm, Cgg), copy b the drain excitation (gds).
    for k, length in enumerate(lengths, 1):
        lines += [
            f"vga{k} g ga{k} 0",
            f"vda{k} da{k} 0 dc {drain:g}",
            f"xa{k} da{k} ga{k} s s {subckt} {geometry(WIDTH_UM, length)}",
            f"vdb{k} db{k} 0 dc {drain:g} ac 1",
            f"xb{k} db{k} gb s s {subckt} {geometry(WIDTH_UM, length)}",
        ]

    count = len(lengths)
    id_vectors = " ".join(f"i(vda{k})" for k in range(1, count + 1))
    ac_vectors = " ".join(f"gm{k} gds{k} cgg{k}" for k in range(1, count + 1))
    sweep_start, sweep_stop = (VSUPPLY, VSUPPLY - VGS_STEP * (VGS_POINTS - 1)) if polarity == "p" else (0, VGS_STEP * (VGS_POINTS - 1))
    sweep_step = -VGS_STEP if polarity == "p" else VGS_STEP
    gate_expr = f"{rail:g} - vnow" if polarity == "p" else "vnow"

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        f"dc vg {sweep_start:g} {sweep_stop:.6g} {sweep_step:g}",
        f"wrdata dc.txt {id_vectors}",
        "",
        "setplot const",
        f"let npts = {VGS_POINTS}",
        "let vgs = vector(npts)",
    ]
    for k in range(1, count + 1):
        lines += [f"let gm{k} = vector(npts)", f"let gds{k} = vector(npts)", f"let cgg{k} = vector(npts)"]

    # ngspice has no nested dc/ac sweep, so the ac plot is rebuilt and destroyed at every gate step.
    lines += [
        "let k = 0",
        "while k < npts",
        f"  let vnow = k*{VGS_STEP}",
        f"  let vgate = {gate_expr}",
        "  alter vg dc = vgate",
        "  alter vgb dc = vgate",
        f"  ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
    ]
    for k in range(1, count + 1):
        lines += [
            f"  let tgm{k} = -real(i(vda{k}))",
            f"  let tgds{k} = -real(i(vdb{k}))",
            f"  let tcgg{k} = imag(i(vga{k}))/(2*pi*{AC_FREQ:g})",
        ]
    lines += ["  setplot const", "  let vgs[k] = vnow"]
    for k in range(1, count + 1):
        lines += [f"  let gm{k}[k] = ac1.tgm{k}", f"  let gds{k}[k] = ac1.tgds{k}", f"  let cgg{k}[k] = ac1.tcgg{k}"]
    lines += [
        "  destroy ac1",
        "  let k = k + 1",
        "end",
        "setscale vgs",
        f"wrdata ac.txt {ac_vectors}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUN
def run_deck(device, corner, runs):
    folder = runs / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("dc.txt", "ac.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)

    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "deck.spice"
    deck.write_text(build_deck(device, corner))

    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in log_text.splitlines() if line.lower().startswith(("error", "fatal")) or "could not find a valid modelname" in line.lower()]
    if result.returncode != 0 or errors:
        detail = " / ".join(errors[:3]) if errors else f"exit code {result.returncode}"
        raise SweepError(f"{device} {corner}: ngspice failed ({detail}), see {folder / 'ngspice.log'}")

    return folder, parse_run(device, corner, folder)


def load_columns(path, columns, label):
    if not path.is_file():
        raise SweepError(f"{label}: ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SweepError(f"{label}: non-numeric data in {path}: {exc}")
    if data.shape != (VGS_POINTS, columns):
        raise SweepError(f"{label}: {path.name} has shape {data.shape}, expected ({VGS_POINTS}, {columns})")
    return data


def parse_run(device, corner, folder):
    polarity, lengths = DEVICES[device]
    label = f"{device} {corner}"
    count = len(lengths)
    dc = load_columns(folder / "dc.txt", count + 1, label)
    ac = load_columns(folder / "ac.txt", 3 * count + 1, label)

    vgs = ac[:, 0]
    dc_vgs = VSUPPLY - dc[:, 0] if polarity == "p" else dc[:, 0]
    if not np.allclose(vgs, dc_vgs, atol=1e-6):
        raise SweepError(f"{label}: dc and ac gate grids differ")

    rows = []
    for k, length in enumerate(lengths):
        drain_current = dc[:, 1 + k] if polarity == "p" else -dc[:, 1 + k]
        gm = ac[:, 1 + 3 * k]
        gds = ac[:, 2 + 3 * k]
        cgg = ac[:, 3 + 3 * k]
        with np.errstate(divide="ignore", invalid="ignore"):
            table = np.column_stack([
                np.full(VGS_POINTS, length),
                vgs,
                drain_current / WIDTH_UM,
                gm / drain_current,
                gds / drain_current,
                gm / (2 * math.pi * cgg),
            ])
        if not np.all(np.isfinite(table)):
            raise SweepError(f"{label}: non-finite values at L = {length} um")
        if np.any(drain_current <= 0) or np.any(cgg <= 0):
            raise SweepError(f"{label}: drain current or Cgg not positive at L = {length} um")
        rows.append(table)
    return np.vstack(rows)


def write_table(path, table, device):
    expected = len(DEVICES[device][1]) * VGS_POINTS
    if table.shape != (expected, len(COLUMNS)) or not np.all(np.isfinite(table)):
        raise SweepError(f"refusing to write incomplete table {path}")
    temporary = path.with_suffix(".csv.tmp")
    with open(temporary, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write(f"{row[0]:g},{row[1]:.3f},{row[2]:.6e},{row[3]:.6e},{row[4]:.6e},{row[5]:.6e}\n")
    temporary.replace(path)


# MAIN
def main():
    parser = argparse.ArgumentParser(description="gm/ID tables for the sky130 core devices")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--devices", default=",".join(DEVICES))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    devices = [name.strip() for name in args.devices.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS] + [name for name in devices if name not in DEVICES]
    if unknown:
        sys.exit(f"error: unknown corner or device: {', '.join(unknown)}")
    if not 1 <= args.jobs <= 2:
        sys.exit("error: --jobs must be 1 or 2 because the machine is shared")

    out = Path(args.out)
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    tables = {}
    jobs = [(device, corner) for corner in corners for device in devices]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_deck, device, corner, runs): (device, corner) for device, corner in jobs}
        try:
            for future in as_completed(futures):
                device, corner = futures[future]
                folder, table = future.result()
                tables[(device, corner)] = table
                print(f"{device:14s} {corner:8s} ok  {len(table)} rows  ({folder})", flush=True)
        except SweepError as exc:
            for pending in futures:
                pending.cancel()
            sys.exit(f"error: {exc}")

    # Tables are written only once every run has passed, so a failed sweep leaves no fresh partial set.
    try:
        for (device, corner), table in sorted(tables.items()):
            write_table(out / f"{device}_{corner}.csv", table, device)
    except SweepError as exc:
        sys.exit(f"error: {exc}")

    print(f"wrote {len(tables)} tables to {out} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
