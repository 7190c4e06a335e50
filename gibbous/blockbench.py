"""Run a one-block testbench under benches/blocks at the specification's corners or the crossings."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER_FILES = (ROOT / "signoff" / "gibbous_cap.limits.toml", ROOT / "crossings" / "gibbous_cap.toml")
KIT = "ihp-sg13g2"
NGSPICE_SECONDS = 1800
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no convergence", re.IGNORECASE)

# corner keys of the configurations against the kit's library sections
SECTIONS = {
    "process": ("cornerMOSlv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}),
    "res": ("cornerRES.lib", {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}),
    "cap": ("cornerCAP.lib", {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}),
}


def corners(files=CORNER_FILES):
    """Every named corner of the configurations, in file order."""
    found = {}
    for path in files:
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = corner
    return found


def corner_header(corner):
    """Library, temperature and supply lines for one corner."""
    lines = [f"* corner {corner['name']}"]
    for key, (library, sections) in SECTIONS.items():
        level = corner.get(key, "tt" if key == "process" else "typ")
        if level not in sections:
            raise ValueError(f"corner {corner['name']}: {key} = {level} has no library section")
        lines.append(f".lib {library} {sections[level]}")
    lines.append(f".temp {float(corner['temp']):g}")
    lines.append(f".param vdd={float(corner['vdd']):g}")
    return "\n".join(lines) + "\n"


def check_log(text):
    """The failure lines of an ngspice log, empty when it ran clean."""
    return [line for line in text.splitlines() if FAILURE.search(line)]


def run(bench, corner, folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(kit) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "corner.spice").write_text(corner_header(corner))
    deck = ROOT / "benches" / "blocks" / f"{bench}_tb.sp"
    if not deck.exists():
        raise SystemExit(f"no bench {deck}")

    # the deck includes its cell by a path relative to benches/blocks, so the run copy names it in full
    text = deck.read_text()
    if "../../cells/" not in text:
        raise SystemExit(f"{deck} includes no cell from ../../cells/")
    local = folder / deck.name
    local.write_text(text.replace("../../cells/", f"{ROOT / 'cells'}/"))
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", str(local)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failures = check_log(log)
    if result.returncode != 0 or failures:
        return corner["name"], False, log, failures
    return corner["name"], True, log, []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="block name, e.g. gc_integrator")
    parser.add_argument("corners", nargs="+", help="corner names from the configurations")
    parser.add_argument("-j", type=int, default=1, help="corners at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "blocks"))
    args = parser.parse_args(argv)

    known = corners()
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        raise SystemExit(f"unknown corners {unknown}; known: {sorted(known)}")

    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        jobs = [pool.submit(run, args.bench, known[name], Path(args.out) / args.bench / name) for name in args.corners]
        results = [job.result() for job in jobs]

    failed = False
    for name, clean, log, failures in results:
        print(f"## {args.bench} at {name}")
        for line in log.splitlines():
            if " = " in line and not line.lstrip().startswith(("*", "Note", "Warning")):
                print(line)
        if not clean:
            failed = True
            print(f"FAILED at {name}: " + ("; ".join(failures[:5]) or "ngspice exited non-zero"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
