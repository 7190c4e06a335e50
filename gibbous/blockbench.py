"""Run a one-block testbench under benches/blocks at the specification's corners or the crossings."""

import argparse
import math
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
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|out of interval|^\s*meas\b.*\bfailed!|is not available"
                     r"|timestep too small|singular matrix|no convergence", re.IGNORECASE)

# A figure is a vector that the deck prints or echoes as "name = value". ngspice's meas
# results pad the name and put two spaces after "=", so they never match.
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S.*)$")

# bench: (figure, relation, limit, unit)
BUDGETS = {
    "gc_integrator": (
        ("cascode_min_ua", ">=", 4, "uA"),
        ("slew_ua", ">=", 15, "uA"),
        ("tail_move_pct", "<", 10, "%"),
        ("reset_pm_deg", ">=", 60, "deg"),
        ("int_pm_deg", ">=", 60, "deg"),
        ("ota_gain_min_db", ">=", 66, "dB"),
    ),
}
RELATIONS = {">=": ("at least", lambda value, limit: value >= limit), "<": ("under", lambda value, limit: value < limit)}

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


def figures(text):
    """The figure lines of a log as (name, value, line), and the figure lines whose value is no finite number."""
    found, unparsed = [], []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            found.append((match.group(1), value, line))
        else:
            unparsed.append(line)
    return found, unparsed


def verdicts(bench, found):
    """A (line, verdict) per budget of the bench, the verdict met, missed or unread.

    A budget whose figure is missing or printed more than once is unread.
    """
    values = {}
    for name, value, _ in found:
        values.setdefault(name, []).append(value)
    results = []
    for name, relation, limit, unit in BUDGETS.get(bench, ()):
        wording, holds = RELATIONS[relation]
        printed = values.get(name, [])
        if len(printed) != 1:
            results.append((f"{name} printed {len(printed)} times, limit {wording} {limit:g} {unit}: unread", "unread"))
            continue
        verdict = "met" if holds(printed[0], limit) else "missed"
        results.append((f"{name} = {printed[0]:.4g} {unit}, limit {wording} {limit:g} {unit}: {verdict}", verdict))
    return results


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
    failures = check_log(log) + [f"unparsed figure: {line}" for line in figures(log)[1]]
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

    # A failed run's figures are not printed, because a failed meas leaves the previous value in place.
    failed = False
    for name, clean, log, failures in results:
        print(f"## {args.bench} at {name}")
        if not clean:
            failed = True
            print(f"FAILED at {name}: " + ("; ".join(failures[:5]) or "ngspice exited non-zero"))
            continue
        found = figures(log)[0]
        for _, _, line in found:
            print(line)
        for line, verdict in verdicts(args.bench, found):
            print(f"budget at {name}: {line}")
            failed = failed or verdict == "unread"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
