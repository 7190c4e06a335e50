"""Estimate of the macro's area, block by block, from the device sizes in the schematics."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TOP = "gibbous_cap"
BLOCKS = ("gc_bias", "gc_agnd", "gc_integrator", "gc_refarray", "gc_sample_hold", "gc_clockgen", "gc_sequencer")
LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# footprint rules, um
DIFFUSION_EXTENSION = 0.48
GATE_EXTENSION = 0.6
MIM_MARGIN = 2.28
RESISTOR_MARGIN = 1.0
RESISTOR_FACTOR = 1.5
PLACEMENT_DENSITY = 0.7

# The drawn core sets the routing factor that multiplies the transistor footprints of the
# blocks not yet drawn: its area less its MIM sites (Cf and the dummy ring, at the drawn pitch)
# over its transistor footprints.
DRAWN = "gc_integrator"
GDS = ROOT / "build" / "gds" / "gc_integrator.gds"
MIM_SITE_CELLS = "gc_cmim"

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match.group(1)) * UNIT[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split(" ; ")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Each subcircuit's kit devices (model and sizes) and its instances of other subcircuits."""
    circuits = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = circuits.setdefault(words[1], {"devices": [], "instances": []})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                model = positional[-1]
                if sizes:
                    current["devices"].append((model, sizes))
                else:
                    current["instances"].append(model)
    return circuits


def device_area(model, sizes):
    """Footprint in um2 of one kit device, or None for a model this estimate does not know."""
    size = {key: value(text) * 1e6 for key, text in sizes.items() if key in ("w", "l")}
    fingers = int(float(sizes.get("ng", "1")))
    copies = int(float(sizes.get("m", "1")))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        width = fingers * (size["l"] + DIFFUSION_EXTENSION) + DIFFUSION_EXTENSION
        height = size["w"] / fingers + 2 * GATE_EXTENSION
        return "mos", copies * width * height
    if model == "cap_cmim":
        return "mim", copies * (size["w"] + MIM_MARGIN) * (size["l"] + MIM_MARGIN)
    if model == "rppd":
        segments = int(float(sizes.get("b", "0"))) + 1
        return "resistor", copies * (size["w"] + RESISTOR_MARGIN) * size["l"] * segments
    if model == "cparasitic":
        return "wire", 0.0
    return None


def read_standard_cells(lef):
    sizes = {}
    name = None
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            sizes[name] = float(words[1]) * float(words[3])
            name = None
    if not sizes:
        raise ValueError(f"{lef}: no cell sizes")
    return sizes


def footprints(name, circuits, standard_cells, memo=None):
    """Summed footprints of one subcircuit and everything below it, by kind, um2."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name in standard_cells:
        memo[name] = {"cells": standard_cells[name] / PLACEMENT_DENSITY}
        return memo[name]
    if name not in circuits:
        raise ValueError(f"subcircuit {name} is not in the cell files")
    total = {}
    for model, sizes in circuits[name]["devices"]:
        found = device_area(model, sizes)
        if found is None:
            raise ValueError(f"{name}: no footprint rule for {model}")
        kind, area = found
        total[kind] = total.get(kind, 0.0) + area
    for child in circuits[name]["instances"]:
        for kind, area in footprints(child, circuits, standard_cells, memo).items():
            total[kind] = total.get(kind, 0.0) + area
    memo[name] = total
    return total


def block_instances(circuits, top=TOP):
    """How many times each block is placed under the top cell."""
    counts = {}

    def walk(name):
        if name in BLOCKS:
            counts[name] = counts.get(name, 0) + 1
            return
        for child in circuits.get(name, {"instances": []})["instances"]:
            walk(child)

    walk(top)
    missing = [block for block in BLOCKS if block not in counts]
    if missing:
        raise ValueError(f"blocks not placed under {top}: {', '.join(missing)}")
    return counts


def read_drawn(path):
    """Width and height in um of the drawn core, and the MIM sites its top cell places."""
    import gdstk

    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    sites = [ref for ref in tops[0].references if ref.cell.name.startswith(MIM_SITE_CELLS)]
    if not sites:
        raise ValueError(f"{path}: no {MIM_SITE_CELLS} cells in the top cell")
    (ux0, uy0), (ux1, uy1) = sites[0].cell.bounding_box()
    return x1 - x0, y1 - y0, len(sites), (ux1 - ux0 + MIM_MARGIN) * (uy1 - uy0 + MIM_MARGIN)


def routing_factor(parts, drawn_area, mim_area):
    """Drawn area less its MIM sites over the transistor footprints of one drawn block."""
    transistors = parts.get("mos", 0.0)
    if transistors <= 0:
        raise ValueError("the drawn block has no transistor footprint to scale")
    rest = drawn_area - mim_area - RESISTOR_FACTOR * parts.get("resistor", 0.0)
    if rest <= 0:
        raise ValueError(f"the drawn block's MIM sites fill its area ({mim_area:.0f} of {drawn_area:.0f} um2)")
    return rest / transistors


def estimate(parts, factor):
    return (parts.get("mim", 0.0) + RESISTOR_FACTOR * parts.get("resistor", 0.0) + factor * parts.get("mos", 0.0)
            + parts.get("cells", 0.0))


def block_areas(circuits, standard_cells, drawn):
    """Routing factor, and block, copies, MIM area, area and whether drawn, for each block."""
    width, height, sites, site_area = drawn
    counts = block_instances(circuits)
    parts = {block: footprints(block, circuits, standard_cells) for block in BLOCKS}
    factor = routing_factor(parts[DRAWN], width * height, sites * site_area)
    rows = []
    for block in BLOCKS:
        area = width * height if block == DRAWN else estimate(parts[block], factor)
        rows.append((block, counts[block], parts[block].get("mim", 0.0), counts[block] * area, block == DRAWN))
    return factor, rows


def main():
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set, so the standard cells' sizes cannot be read")
    circuits = read_subcircuits(sorted(CELLS.glob("*.spice")))
    standard_cells = read_standard_cells(Path(os.environ["PDK_ROOT"]) / LEF)
    drawn = read_drawn(GDS)
    factor, rows = block_areas(circuits, standard_cells, drawn)
    print(f"{DRAWN} drawn {drawn[0]:.1f} x {drawn[1]:.1f} um with {drawn[2]} MIM sites, "
          f"routing factor {factor:.2f} on transistor footprints")
    total = 0.0
    for block, copies, mim, area, drawn in rows:
        total += area
        print(f"{block:16s} {area / 1e6:8.4f} mm2  MIM {mim / 1e6:7.4f} mm2  {'drawn' if drawn else 'estimate'}")
    print(f"{'total':16s} {total / 1e6:8.4f} mm2")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
