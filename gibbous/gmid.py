"""gm/ID tables of the SG13G2 low-voltage MOSFETs from ngspice DC sweeps."""

import csv
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = {"tt": ("mos_tt", 27), "ss": ("mos_ss", 0), "ff": ("mos_ff", 100)}
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDS = (0.1, 0.3, 0.6)
VGS_STEP = 0.005
VGS_MAX = 1.2
VDS_STEP = 0.002
SUPPLY = 1.2
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")
COLUMNS = ("l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vdsat_model")
PARALLEL = 3
TIMEOUT = 600
CHECK_GM_ID = (5.0, 20.0)
CHECK_TOLERANCE = 0.03

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gmid"


# figures from swept currents

def gm_over_id(vgs, current):
    """gm/ID in 1/V as the slope of ln(ID) against VGS."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.ndim != 1 or vgs.size < 3:
        raise ValueError("VGS and ID must be two equal lists of three or more")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ValueError("a VGS or ID value is not a number")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS must rise")
    if np.any(current <= 0):
        raise ValueError("drain current must be positive over the whole sweep")
    return np.gradient(np.log(current), vgs, edge_order=2)


def conductance(voltage, current):
    """dI/dV at every point, second-order differences."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.size < 3 or current.shape[0] != voltage.size:
        raise ValueError("need three or more voltages, one current row each")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("a voltage or current value is not a number")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("voltage must rise")
    return np.gradient(current, voltage, axis=0, edge_order=2)


def intrinsic_gain(gm, gds):
    gm = np.asarray(gm, dtype=float)
    gds = np.asarray(gds, dtype=float)
    if np.any(gds <= 0):
        raise ValueError("gds must be positive")
    return gm / gds


def transit_frequency(gm, cgg):
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise ValueError("gate capacitance must be positive")
    return np.asarray(gm, dtype=float) / (2 * math.pi * cgg)


def vdsat_estimate(gm_id):
    """Square-law saturation voltage 2/(gm/ID), 2 n UT in weak inversion."""
    gm_id = np.asarray(gm_id, dtype=float)
    if np.any(gm_id <= 0):
        raise ValueError("gm/ID must be positive")
    return 2.0 / gm_id


def at_gm_id(rows, target, column):
    """Value of column where gm/ID falls through target above its peak, linearly interpolated."""
    gm_id = np.array([row["gm_id"] for row in rows])
    values = np.array([row[column] for row in rows])
    start = int(np.argmax(gm_id))
    for index in range(start, len(rows) - 1):
        if gm_id[index] >= target > gm_id[index + 1]:
            share = (gm_id[index] - target) / (gm_id[index] - gm_id[index + 1])
            return float(values[index] + share * (values[index + 1] - values[index]))
    raise ValueError(f"gm/ID never falls through {target}")


# ngspice decks and their output

def vgs_points():
    return int(round(VGS_MAX / VGS_STEP)) + 1


def drain_steps():
    return [(vds, round(vds + offset * VDS_STEP, 6)) for vds in VDS for offset in (-1, 0, 1)]


def vector(device, index, quantity):
    return f"@n.xm{index}.n{device}[{quantity}]"


def vectors(device):
    return [vector(device, index, quantity)
            for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]


def sweep_file(vds):
    return f"sweep_vds{vds * 1000:03.0f}mv.txt"


def deck(device, corner):
    section, temperature = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    names = " ".join(vectors(device))
    lines = [
        f"gm/ID sweep of {device} at {corner}, {temperature} C",
        "",
        f".lib {library} {section}",
        f".temp {temperature}",
        "",
    ]

    # bias sources carry |VGS| and |VDS|, so both polarities sweep the same numbers
    if device.endswith("nmos"):
        lines += ["vgs g 0 0", "vds d 0 0"]
        source = "0"
    else:
        lines += [f"vsup s 0 {SUPPLY}", "vgs s g 0", "vds s d 0"]
        source = "s"
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g {source} {source} {device} w={WIDTH_UM:g}u l={length:g}u")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {names}"]
    for _, vds in drain_steps():
        lines += [
            f"alter vds dc={vds:g}",
            f"dc vgs 0 {VGS_MAX:g} {VGS_STEP:g}",
            f"wrdata {sweep_file(vds)} {names}",
        ]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, names, rows):
    """Columns of one wrdata file by vector name, checked for shape and numbers."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    if header[1:] != list(names):
        raise ValueError(f"{path}: unexpected header {' '.join(header)}")
    if len(body) != rows:
        raise ValueError(f"{path}: expected {rows} rows, found {len(body)}")
    data = np.empty((rows, len(header)))
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    columns = {"scale": data[:, 0]}
    columns.update(zip(names, data[:, 1:].T))
    return columns


def run_job(device, corner):
    folder = BUILD / f"{device}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "gmid.sp").write_text(deck(device, corner))

    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{folder.name}: ngspice timed out after {TIMEOUT} s") from None
    if result.returncode != 0:
        raise RuntimeError(f"{folder.name}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")

    # ngspice exits 0 after control-block errors, and progress output can share their line
    for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
        if "error" in line.lower():
            raise RuntimeError(f"{folder.name}: {line.strip()}")

    names = vectors(device)
    return {vds: read_sweep(folder / sweep_file(vds), names, vgs_points()) for _, vds in drain_steps()}


# tables

def table(device, sweeps):
    rows = []
    deviations = []
    for index, length in enumerate(LENGTHS_UM):
        def column(vds, quantity):
            return sweeps[vds][vector(device, index, quantity)]

        for vds in VDS:
            low, centre, high = (step for nominal, step in drain_steps() if nominal == vds)
            vgs = sweeps[centre]["scale"]
            current = column(centre, "ids")
            gm_id = gm_over_id(vgs, current)
            gm = gm_id * current
            slopes = conductance([low, centre, high], [column(step, "ids") for step in (low, centre, high)])
            gds = slopes[1]

            # fT uses the model's cgg plus both overlaps, because PSP leaves the overlaps out of cgg
            # (the sum reproduces the model's own fug)
            cgg = column(centre, "cgg") + column(centre, "cgsol") + column(centre, "cgdol")

            # The differences must agree with the model's gm and gds. At 100 C the model's gds carries
            # about 0.2 nS that is not in dIds/dVDS, so the check stops short of weak inversion.
            used = (gm_id > CHECK_GM_ID[0]) & (gm_id < CHECK_GM_ID[1])
            deviations.append(np.max(np.abs(gm[used] / column(centre, "gm")[used] - 1), initial=0))
            deviations.append(np.max(np.abs(gds[used] / column(centre, "gds")[used] - 1), initial=0))

            gain = intrinsic_gain(gm, gds)
            ft = transit_frequency(gm, cgg)
            vdsat = vdsat_estimate(gm_id)
            for point in range(len(vgs)):
                rows.append({
                    "l_um": length,
                    "vds": vds,
                    "vgs": round(float(vgs[point]), 6),
                    "id_per_um": current[point] / WIDTH_UM,
                    "gm_id": gm_id[point],
                    "gm_gds": gain[point],
                    "ft_ghz": ft[point] / 1e9,
                    "vdsat": vdsat[point],
                    "vdsat_model": column(centre, "vdss")[point],
                })
    return rows, max(deviations)


def write_table(path, rows):
    partial = path.with_suffix(".csv.part")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])
    partial.replace(path)


def summary(device, corner, rows):
    saturated = [row for row in rows if row["vds"] == max(VDS)]
    middle = [row for row in saturated if row["l_um"] == 1.0]
    shortest = [row for row in saturated if row["l_um"] == min(LENGTHS_UM)]
    current = at_gm_id(middle, 15.0, "id_per_um")
    gain = at_gm_id(middle, 15.0, "gm_gds")
    peak = max(row["ft_ghz"] for row in shortest)
    _, temperature = CORNERS[corner]
    return (f"{device} {corner} {temperature} C, VDS {max(VDS):g} V: L=1 um at gm/ID 15 has "
            f"{current * 1e6:.3g} uA/um and gm/gds {gain:.3g}, peak fT at L={min(LENGTHS_UM):g} um {peak:.3g} GHz")


def main():
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for corner in CORNERS for device in DEVICES]
    for device, corner in jobs:
        (BUILD / f"{device}_{corner}.csv").unlink(missing_ok=True)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(run_job, device, corner) for device, corner in jobs]
        sweeps = [future.result() for future in futures]

    # every table is checked before the first one is written
    tables = {}
    for (device, corner), result in zip(jobs, sweeps):
        rows, deviation = table(device, result)
        if deviation > CHECK_TOLERANCE:
            raise ValueError(f"{device} {corner}: finite-difference gm or gds off the model's by {deviation:.1%}")
        tables[device, corner] = rows
    lines = [summary(device, corner, tables[device, corner]) for device, corner in jobs]

    for (device, corner), rows in tables.items():
        write_table(BUILD / f"{device}_{corner}.csv", rows)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
