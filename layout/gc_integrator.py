#!/usr/bin/env python3
"""gc_integrator layout: kit PCells sized from the schematic, routed in channels, with the Cf array."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "gc_integrator.spice"
OUTPUT = ROOT / "build" / "gds" / "gc_integrator.gds"
CELL = "gc_integrator"
PORTS = ["VDD", "VSS", "BIAS_EN", "IB_OTA", "AGNDQ", "AGND", "INM", "RST", "RSTB", "OUT", "FB"]

# Device rows, bottom to top. A pair in parentheses shares its source strips in one PCell, with
# the drains in ABBA order, so long as both have the same source, L and finger width. Such a
# PCell gets one more finger at each end, a dummy with gate and both sides on the source net,
# which LVS drops as a shorted device.
ROWS = [
    ("nmos", ["xmnc3", ("xmn3", "xmn4"), "xmnc4", "xmpdmir", "xmpdout", "xminvn"]),
    ("nmos", ["xmctf", "xmrtf", "xmnbias", "xmnbnc", "xmnbpc", "xmpdbn", "xmpdbf", "xmpdbnc", "xmtail", ("xmin1", "xmin2"),
              "xmdumn", "xms1n", "xms2n", "xms3n"]),
    ("pmos", ["xminvp", "xmpdib", "xmpdbpc", "xmpbpc", "xmpbnc", "xmptail", "xmpib",
              "xmdump", "xms1p", "xms2p", "xms3p"]),
    ("pmos", ["xmptc", "xmpc1", ("xmfold1", "xmfold2"), "xmpc2"]),
]

# track order in a channel: INM next to quiet nets, the phases as far from it as the channel allows
QUIET_FIRST = ["INM", "VSS", "AGNDQ", "VDD"]
PHASES_LAST = ["enb", "BIAS_EN", "RSTB", "RST"]
CF_COLUMNS = 6

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
    "m4_pin": (50, 2), "m4_label": (50, 25),
}

TRACK_PITCH = 0.8
TAP_SPACING = 12.0
WIRE = 0.3
VIA = 0.19


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg]?)\w*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1}
    return float(match.group(1)) * scale[match.group(2)]


def read_devices(path):
    """MOS and cap_cmim instances of the cell, with nets and sizes in um."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())

    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            nets = positional[:-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                drain, gate, source, bulk = nets
                devices[words[0]] = {
                    "kind": model[-4:], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                    "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6, "ng": int(params.get("ng", "1")),
                }
            elif model == "cap_cmim":
                devices[words[0]] = {"kind": "cmim", "top": nets[0], "bottom": nets[1],
                                     "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6}
            elif model != "cparasitic":
                raise SystemExit(f"{words[0]}: no layout for model {model}")
    return devices


def um(number):
    return f"{round(number, 4):g}u"


def pairable(first, second):
    return (first["source"] == second["source"] and first["kind"] == second["kind"] and first["l"] == second["l"]
            and first["ng"] % 2 == 0 and second["ng"] % 2 == 0
            and abs(first["w"] / first["ng"] - second["w"] / second["ng"]) < 1e-6 and first["w"] / first["ng"] >= 1.5)


def elements(devices):
    """Each row as a list of device tuples, one device or a shared-source pair, and the PCell of each."""
    rows, spec = [], {}
    for kind, names in ROWS:
        row = []
        for entry in names:
            group = entry if isinstance(entry, tuple) else (entry,)
            if len(group) == 2 and not pairable(devices[group[0]], devices[group[1]]):
                row += [(name,) for name in group]
            else:
                row.append(group)
        rows.append((kind, row))

    cells = {}
    for _, row in rows:
        for group in row:
            parts = [devices[name] for name in group]
            w, l, ng = sum(p["w"] for p in parts), parts[0]["l"], sum(p["ng"] for p in parts)
            if len(group) == 2:
                w, ng = w + 2 * w / ng, ng + 2
            finger_nm = w * 1000 / ng
            if abs(finger_nm - round(finger_nm / 10) * 10) > 1e-6:
                raise SystemExit(f"{group}: finger width {finger_nm:g} nm is no multiple of 10 nm, so the PCell would draw no contacts")
            key = (parts[0]["kind"], um(w), um(l), ng)
            cell = "gc_" + "_".join(str(part).replace(".", "p") for part in key)
            spec[cell] = (cell, key[0], {"model": f"sg13_lv_{key[0]}", "w": key[1], "l": key[2], "ng": ng})
            cells[group] = cell

    for name, device in devices.items():
        if device["kind"] == "cmim":
            key = ("cmim", um(device["w"]), um(device["l"]))
            cell = "gc_" + "_".join(part.replace(".", "p") for part in key)
            spec[cell] = (cell, "cmim", {"model": "cap_cmim", "w": key[1], "l": key[2]})
            cells[(name,)] = cell
    for tap in ("ptap1", "ntap1"):
        spec[tap] = ("gc_" + tap, tap, {"w": "1u", "l": "1u"})
    return rows, list(spec.values()), cells


def abba(count_a, count_b):
    """Owner (0 or 1) of each drain strip of a pair, in ABBA order."""
    order = [(0, 1, 1, 0)[k % 4] for k in range(count_a + count_b)]
    if order.count(0) != count_a:
        order = [0 if k % 2 == 0 else 1 for k in range(count_a + count_b)] if count_a == count_b else None
    if order is None or order.count(0) != count_a:
        order = [0] * count_a + [1] * count_b
    return order


def build_pcells(spec, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spec_path, gds_path = folder / "gc_integrator_pcells.json", folder / "gc_integrator_pcells.gds"
    spec_path.write_text(json.dumps(spec))
    environment = dict(os.environ)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set, so the kit's KLayout PCells cannot be found")
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    gds_path.unlink(missing_ok=True)
    subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).with_name("sg13_pcells.py")),
                    "-rd", f"spec={spec_path}", "-rd", f"out={gds_path}"], check=True, env=environment)

    # KLayout exits with 0 even when the script stops, so the result is checked here
    if not gds_path.exists():
        raise SystemExit(f"KLayout wrote no {gds_path}; is KLAYOUT_PATH the kit's, with the SG13_dev library?")
    library = gdstk.read_gds(str(gds_path))
    missing = {name for name, _, _ in spec} - {cell.name for cell in library.cells}
    if missing:
        raise SystemExit(f"KLayout drew no {sorted(missing)}")
    return library


class Drawing:
    def __init__(self, top):
        self.top = top

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, number, x, y, pad=0.39):
        """Via number 1 to 4 at (x, y) with square pads on both metals."""
        self.square(f"via{number}", x, y, VIA)
        self.square(f"m{number}", x, y, max(pad, 0.31) if number == 1 else pad)
        self.square(f"m{number + 1}", x, y, pad)


def device_geometry(cell):
    """Active box, poly fingers and M1 strips of a PCell MOS, in its own um."""
    boxes = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.setdefault((polygon.layer, polygon.datatype), set()).add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    active = max(boxes[LAYER["activ"]], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    height = active[3] - active[1]
    fingers = sorted(b for b in boxes[LAYER["poly"]])
    strips = sorted({(b[0] + b[2]) / 2 for b in boxes[LAYER["m1"]] if b[3] - b[1] >= height - 1e-6})
    return active, fingers, strips


class Placer:
    def __init__(self, library, drawing, kind):
        self.cells = {cell.name: cell for cell in library.cells}
        self.well_tap = "ptap1" if kind == "nmos" else "ntap1"
        self.well_net = "VSS" if kind == "nmos" else "VDD"
        self.drawing = drawing
        self.top = drawing.top
        self.pins = []  # (net, x, y, row, "up" or "down")

    def tap(self, kind, net, x, row, y=0.0):
        self.top.add(gdstk.Reference(self.cells[f"gc_{kind}"], (x, y)))
        self.drawing.via(1, x + 0.5, y + 0.5)
        self.pins.append((net, x + 0.5, y + 0.5, row, "down"))
        return x + 1.0

    def mos(self, parts, cell_name, x, row):
        cell = self.cells[cell_name]
        active, fingers, strips = device_geometry(cell)
        left = x - active[0]
        self.top.add(gdstk.Reference(cell, (left, 0)))
        height = active[3]
        right = left + active[2]
        draw = self.drawing

        # end fingers beyond the parts' own are the dummies
        dummies = len(fingers) - sum(p["ng"] for p in parts) == 2
        if dummies:
            end_fingers, fingers = [fingers[0], fingers[-1]], fingers[1:-1]
            end_strips, strips = [strips[0], strips[-1]], strips[1:-1]

        # strips: sources even, drains odd and shared out between the parts
        sources = [left + s for s in strips[0::2]]
        drains = [left + s for s in strips[1::2]]
        owner = abba(*(p["ng"] // 2 for p in parts)) if len(parts) == 2 else [0] * len(drains)
        finger_owner = [owner[(k if k % 2 else k + 1) // 2] for k in range(len(fingers))]

        # gates, one contact row and M1 bar per gate net
        gate_nets = list(dict.fromkeys(parts[k]["gate"] for k in finger_owner))
        stub_x = right + 0.5
        for level, net in enumerate(gate_nets):
            gate_y = height + 0.45 + 0.6 * level
            mine = [f for f, k in zip(fingers, finger_owner) if parts[k]["gate"] == net]
            for x0, _, x1, y1 in mine:
                middle = left + (x0 + x1) / 2
                half = max(x1 - x0, 0.3) / 2
                draw.box("poly", middle - half, y1, middle + half, gate_y + 0.27)
                draw.square("cont", middle, gate_y, 0.16)
            first = left + (mine[0][0] + mine[0][2]) / 2
            draw.box("m1", first - 0.14, gate_y - 0.14, stub_x + 0.2, gate_y + 0.14)
            draw.via(1, stub_x, gate_y)
            self.pins.append((net, stub_x, gate_y, row, "up"))
            stub_x += 0.6

        # Dummy gates are contacted below the active and strapped in Metal1 to the outer
        # strip and the first source strip, so the dummy's three terminals are one net.
        if dummies:
            if len(strips) % 2 == 0:
                raise SystemExit(f"{cell_name}: no source strip next to the dummy fingers")
            for (x0, y0, x1, _), outer, inner in zip(end_fingers, end_strips, (strips[0], strips[-1])):
                middle = left + (x0 + x1) / 2
                half = max(x1 - x0, 0.3) / 2
                draw.box("poly", middle - half, -0.72, middle + half, y0)
                draw.square("cont", middle, -0.45, 0.16)
                draw.box("m1", left + min(outer, inner) - 0.08, -0.59, left + max(outer, inner) + 0.08, -0.31)
            sources = sorted(sources + [left + s for s in end_strips])

        # shared source below the active
        for s in sources:
            draw.box("m1", s - 0.08, -0.7, s + 0.08, 0.2)
            draw.via(1, s, -0.7, pad=0.31)
        draw.box("m2", sources[0] - 0.2, -0.85, sources[-1] + 0.2, -0.55)
        self.pins.append((parts[0]["source"], sources[0], -0.7, row, "down"))

        # Wide devices get taps underneath too, because the latch-up rule allows 20 um to the nearest tie.
        width = active[2] - active[0]
        if width > TAP_SPACING:
            count = math.ceil(width / TAP_SPACING)
            for k in range(count):
                tap_x = round(left + 1.0 + (width - 3.0) * (k + 0.5) / count, 2)
                self.tap(self.well_tap, self.well_net, tap_x, row, y=-2.2)

        # first drain net on a Metal2 bar at the top, the second on Metal3 lower down
        drain_nets = list(dict.fromkeys(parts[k]["drain"] for k in owner))
        for level, net in enumerate(drain_nets):
            mine = [d for d, k in zip(drains, owner) if parts[k]["drain"] == net]
            y = height - 0.155 - 0.6 * level
            for d in mine:
                draw.box("m1", d - 0.155, y - 0.155, d + 0.155, y + 0.155)
                draw.square("via1", d, y, VIA)
            if level == 0:
                draw.box("m2", mine[0] - 0.2, y - 0.15, mine[-1] + 0.2, y + 0.15)
                self.pins.append((net, mine[-1], y, row, "up"))
            else:
                for d in mine:
                    draw.via(2, d, y)
                draw.box("m3", mine[0] - 0.2, y - 0.15, stub_x + 0.25, y + 0.15)
                draw.via(2, stub_x, y)
                self.pins.append((net, stub_x, y, row, "up"))
                stub_x += 0.6
        return stub_x - 0.4, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    output_path = arguments.output.resolve()

    devices = read_devices(arguments.schematic)
    rows, spec, cell_names = elements(devices)
    library = build_pcells(spec, output_path.parent)

    placed = {name for _, row in rows for group in row for name in group}
    missing = {name for name, device in devices.items() if device["kind"] != "cmim"} - placed
    if missing or placed - set(devices):
        raise SystemExit(f"rows and schematic differ: {sorted(missing)} unplaced, {sorted(placed - set(devices))} unknown")

    top = gdstk.Cell(CELL)
    drawing = Drawing(top)

    # rows, each drawn at y = 0 and then moved
    row_cells, row_heights, row_widths = [], [], []
    for index, (kind, groups) in enumerate(rows):
        row = gdstk.Cell(f"gc_integrator_row{index}")
        placer = Placer(library, Drawing(row), kind)
        x, height = 0.0, 1.0
        for group in groups:
            for name in group:
                if devices[name]["bulk"] != ("VSS" if kind == "nmos" else "VDD") or devices[name]["kind"] != kind:
                    raise SystemExit(f"{name}: not a device of this row's well")
            x = placer.tap(placer.well_tap, placer.well_net, x, index) + 0.7
            x, device_height = placer.mos([devices[name] for name in group], cell_names[group], x, index)
            height = max(height, device_height)
            x += 0.9
        if kind == "pmos":
            Drawing(row).box("nwell", -0.6, -2.7, x, height + 0.9)
        row_cells.append((row, placer.pins))
        row_heights.append(height)
        row_widths.append(x)

    # channels: below each row for sources and taps, above it for drains and gates
    channels = []
    for index, (row, pins) in enumerate(row_cells):
        for side in ("down", "up"):
            nets = sorted({pin[0] for pin in pins if pin[4] == side}, key=track_rank)
            channels.append({"row": index, "side": side, "nets": nets})

    nets_in = {}
    for number, channel in enumerate(channels):
        for net in channel["nets"]:
            nets_in.setdefault(net, []).append(number)
    # VSS runs between the INM and FB columns as a shield, so they never run side by side
    columned = [net for net in sorted(nets_in, key=track_rank, reverse=True)
                if (len(nets_in[net]) > 1 or net in PORTS) and net not in ("INM", "VSS", "FB")]
    columned += ["INM", "VSS", "FB"]

    # vertical stacking
    y = 0.0
    row_origin, track_y = {}, {}
    for number, channel in enumerate(channels):
        if channel["side"] == "up":
            continue
        row = channel["row"]
        for k, net in enumerate(channel["nets"]):
            track_y[(number, net)] = y + 0.6 + k * TRACK_PITCH
        y += 0.6 + max(len(channel["nets"]) - 1, 0) * TRACK_PITCH + 0.6
        row_origin[row] = y + 2.8
        y = row_origin[row] + row_heights[row] + 1.3
        upper = channels[number + 1]
        for k, net in enumerate(upper["nets"]):
            track_y[(number + 1, net)] = y + 0.6 + k * TRACK_PITCH
        y += 0.6 + max(len(upper["nets"]) - 1, 0) * TRACK_PITCH + 0.6

    for index, (row, _) in enumerate(row_cells):
        top.add(gdstk.Reference(row, (0, row_origin[index])))

    # stubs from pins to tracks
    span = {}
    for index, (_, pins) in enumerate(row_cells):
        for net, x, y_pin, row, side in pins:
            number = 2 * row + (side == "up")
            y_track = track_y[(number, net)]
            y_pin += row_origin[row]
            if side == "down":
                drawing.box("m2", x - WIRE / 2, y_track - 0.2, x + WIRE / 2, y_pin + 0.15)
            else:
                drawing.box("m2", x - WIRE / 2, y_pin - 0.15, x + WIRE / 2, y_track + 0.2)
            drawing.square("via2", x, y_track, VIA)
            span.setdefault((number, net), []).append(x)

    # Metal4 columns: ports at the right edge with INM, VSS and FB last, inner nets on the free lane nearest their pins
    ports = [net for net in columned if net in PORTS]
    column_x0 = max(row_widths) + 1.5
    column_x = {net: column_x0 + k * TRACK_PITCH for k, net in enumerate(ports)}
    lanes = {}
    for net in [net for net in columned if net not in PORTS]:
        ys = [track_y[key] for key in track_y if key[1] == net]
        xs = sorted(x for (number, name), found in span.items() if name == net for x in found)
        wanted = xs[len(xs) // 2]
        for lane in sorted(range(int(max(row_widths) / TRACK_PITCH)), key=lambda k: abs(k * TRACK_PITCH + 0.4 - wanted)):
            taken = lanes.setdefault(lane, [])
            if all(max(ys) + 0.8 < y0 or min(ys) - 0.8 > y1 for y0, y1 in taken):
                taken.append((min(ys), max(ys)))
                column_x[net] = lane * TRACK_PITCH + 0.4
                break
        else:
            raise SystemExit(f"no Metal4 lane for {net}")
    for (number, net), xs in span.items():
        ends = xs + ([column_x[net]] if net in column_x else [])
        drawing.box("m3", min(ends) - 0.3, track_y[(number, net)] - WIRE / 2, max(ends) + 0.3, track_y[(number, net)] + WIRE / 2)
        if net in column_x:
            drawing.square("via3", column_x[net], track_y[(number, net)], VIA)

    # feedback capacitor array, top plates (INM) on TopMetal1, bottom plates (FB) on Metal5
    caps = [name for name, device in devices.items() if device["kind"] == "cmim"]
    units = [name for name in caps if (devices[name]["top"], devices[name]["bottom"]) == ("INM", "FB")]
    others = [name for name in caps if name not in units]
    unit_w = max(devices[name]["w"] for name in units)
    unit_l = max(devices[name]["l"] for name in units)
    pitch_x, pitch_y = unit_w + 2.28, unit_l + 2.28
    rows_cf = math.ceil(len(units) / CF_COLUMNS)
    in_row = [min(CF_COLUMNS, len(units) - r * CF_COLUMNS) for r in range(rows_cf)]
    if in_row[0] < 2:
        raise SystemExit("INM leaves the Cf array between its first two units, so it needs at least two")

    # The array is ringed by dummy units of the same size with both plates on VSS, so every
    # unit sees the same neighbours. LVS drops them as shorted capacitors.
    array_x = column_x["FB"] + 5.0 + pitch_x
    array_y = pitch_y
    left, right = array_x - pitch_x, array_x + CF_COLUMNS * pitch_x
    bottom, ceiling = array_y - pitch_y, array_y + rows_cf * pitch_y
    dummy_cell = library_cell(library, cell_names[(max(units, key=lambda name: devices[name]["w"] * devices[name]["l"]),)])
    for r in range(-1, rows_cf + 1):
        for c in range(-1, CF_COLUMNS + 1):
            if 0 <= r < rows_cf and 0 <= c < in_row[r]:
                cell = library_cell(library, cell_names[(units[r * CF_COLUMNS + c],)])
            else:
                cell = dummy_cell
            top.add(gdstk.Reference(cell, (array_x + c * pitch_x, array_y + r * pitch_y)))

    # dummies joined along the outer rows, the outer columns and any short row
    for y_row in (bottom, ceiling):
        drawing.box("m5", left - 0.6, y_row - 0.6, right + unit_w + 0.6, y_row + 0.4)
        drawing.box("tm1", left + unit_w / 2 - 1.0, y_row + unit_l / 2 - 1.0, right + unit_w / 2 + 1.0, y_row + unit_l / 2 + 1.0)
    for x in (left, right):
        drawing.box("m5", x - 0.6, bottom - 0.6, x + 0.4, ceiling + 0.4)
        drawing.box("tm1", x + unit_w / 2 - 1.0, bottom + unit_l / 2, x + unit_w / 2 + 1.0, ceiling + unit_l / 2)
    for r, count in enumerate(in_row):
        if count < CF_COLUMNS:
            x0, y_row = array_x + count * pitch_x, array_y + r * pitch_y
            drawing.box("m5", x0 - 0.6, y_row - 0.6, right + 0.4, y_row + 0.4)
            drawing.box("tm1", x0 + unit_w / 2 - 1.0, y_row + unit_l / 2 - 1.0, right + unit_w / 2, y_row + unit_l / 2 + 1.0)

    # Bottom plates joined by narrow Metal5 straps along each row's lower edge and one
    # column on the left, not by a full plane, so the TopMetal1 straps of INM cross no
    # FB metal between the units (a plane would add about 2 % of Cf from INM to FB).
    for r, count in enumerate(in_row):
        y_row = array_y + r * pitch_y
        drawing.box("m5", array_x - 0.6, y_row - 0.6, array_x + (count - 1) * pitch_x + unit_w + 0.6, y_row + 0.4)
        drawing.box("tm1", array_x + unit_w / 2 - 1.0, y_row + unit_l / 2 - 1.0, array_x + (count - 1) * pitch_x + unit_w / 2 + 1.0, y_row + unit_l / 2 + 1.0)
    drawing.box("m5", array_x - 0.6, array_y - 0.6, array_x + 0.4, array_y + (rows_cf - 1) * pitch_y + 0.4)
    drawing.box("tm1", array_x + unit_w / 2 - 1.0, array_y + unit_l / 2, array_x + unit_w / 2 + 1.0, array_y + (rows_cf - 1) * pitch_y + unit_l / 2)

    # heights for the Metal3 and Metal4 wires that leave the array to the left
    quiet_tracks = [track_y[key] for key in track_y if key[1] in ("INM", "VSS", "FB")]

    def free_height(candidates, taken, distance=1.2):
        found = next((y for y in candidates if all(abs(y - t) > distance for t in taken)), None)
        if found is None:
            raise SystemExit("no free height for a wire out of the Cf array")
        return found

    def heights(y_low, y_high):
        return [round(y_low + 0.1 * k, 2) for k in range(int(round((y_high - y_low) * 10)) + 1)]

    # INM leaves through the gap between the first two units of the lowest row: TopVia1 on a Metal5
    # island there, Metal4 down the gap, and Metal3 under the dummy row to the INM column.
    gap_x = array_x + (unit_w + pitch_x) / 2
    island_y = array_y + unit_l / 2
    y_inm = free_height(heights(bottom + 1.0, bottom + unit_l - 1.0) + [bottom - 1.5], quiet_tracks)
    drawing.square("m5", gap_x, island_y, 0.62)
    drawing.square("topvia1", gap_x, island_y, 0.42)
    drawing.via(4, gap_x, island_y)
    drawing.box("m4", gap_x - WIRE / 2, y_inm, gap_x + WIRE / 2, island_y)
    drawing.via(3, gap_x, y_inm)
    drawing.box("m3", column_x["INM"] - 0.25, y_inm - WIRE / 2, gap_x, y_inm + WIRE / 2)
    drawing.square("via3", column_x["INM"], y_inm, VIA)

    # dummy ring to VSS through a tab on the left, with both its metals on one via stack
    plates = [y for r in range(-1, rows_cf + 1) for y in heights(array_y + r * pitch_y + 1.4, array_y + r * pitch_y + unit_l - 1.4)]
    y_vss = free_height(plates, quiet_tracks + [y_inm])
    tab_x = left - 2.0
    drawing.box("m5", tab_x - 0.5, y_vss - 0.5, left, y_vss + 0.5)
    drawing.box("tm1", tab_x - 1.0, y_vss - 1.0, left + unit_w / 2, y_vss + 1.0)
    drawing.square("topvia1", tab_x, y_vss, 0.42)
    drawing.via(4, tab_x, y_vss)
    drawing.via(3, tab_x, y_vss)
    drawing.box("m3", column_x["VSS"] - 0.25, y_vss - WIRE / 2, tab_x, y_vss + WIRE / 2)
    drawing.square("via3", column_x["VSS"], y_vss, VIA)

    # FB on Metal4 under the dummy column, into the first unit's bottom plate, well away from INM
    rows_y = [y for r in range(rows_cf) for y in heights(array_y + r * pitch_y + 1.0, array_y + r * pitch_y + unit_l - 1.0)]
    y_fb = free_height([y for y in rows_y if abs(y - y_inm) > 3.0], [y_vss])
    drawing.box("m4", column_x["FB"] - WIRE / 2, y_fb - 0.4, array_x + 2.0, y_fb + 0.4)
    for dx in (0.0, 0.41, 0.82):
        drawing.square("via4", array_x + 0.8 + dx, y_fb, VIA)

    # other capacitors stacked above the array, each plate reached by Metal3 from its net's column
    straps = {"INM": [y_inm], "FB": [y_fb], "VSS": [y_vss]}
    busy = [track_y[key] for key in track_y if key[1] in column_x] + [y_inm, y_vss, y_fb]
    cap_y = ceiling + pitch_y + 3.0
    for name in others:
        device = devices[name]
        for net in (device["top"], device["bottom"]):
            if net not in column_x:
                raise SystemExit(f"{name}: {net} has no Metal4 column to reach the capacitor")
        cap_x = array_x + 4.0
        cell = library_cell(library, cell_names[(name,)])
        top.add(gdstk.Reference(cell, (cap_x, cap_y)))
        plate = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER["tm1"]][0]
        free = [round(cap_y + 1.0 + 0.1 * k, 2) for k in range(int((device["l"] - 2.0) * 10))]
        free = [y for y in free if all(abs(y - b) > 1.0 for b in busy)]
        if len(free) < 2 or free[-1] - free[0] < 2.0:
            raise SystemExit(f"{name}: no free Metal3 heights for its plates")
        y_top, y_bottom = free[0], free[-1]
        busy += [y_top, y_bottom]

        # top plate: TopMetal1 tab out to a TopVia1 on a Metal5 pad
        drawing.box("tm1", cap_x - 4.0, y_top - 1.0, cap_x + plate[0][0] + 1.0, y_top + 1.0)
        drawing.square("m5", cap_x - 3.0, y_top, 1.64)
        drawing.square("topvia1", cap_x - 3.0, y_top, 0.42)
        drawing.via(4, cap_x - 3.0, y_top)
        drawing.via(3, cap_x - 3.0, y_top)
        drawing.box("m3", column_x[device["top"]] - 0.25, y_top - WIRE / 2, cap_x - 3.0, y_top + WIRE / 2)
        drawing.square("via3", column_x[device["top"]], y_top, VIA)

        # bottom plate: Via4 in the Metal5 margin
        drawing.via(4, cap_x - 0.3, y_bottom, pad=0.39)
        drawing.via(3, cap_x - 0.3, y_bottom)
        drawing.box("m3", column_x[device["bottom"]] - 0.25, y_bottom - WIRE / 2, cap_x - 0.3, y_bottom + WIRE / 2)
        drawing.square("via3", column_x[device["bottom"]], y_bottom, VIA)
        for net, y in ((device["top"], y_top), (device["bottom"], y_bottom)):
            straps.setdefault(net, []).append(y)
        cap_y += device["l"] + 4.0

    # columns and port labels
    for net, x in column_x.items():
        ys = [track_y[key] for key in track_y if key[1] == net] + straps.get(net, [])
        y0, y1 = min(ys) - 0.25, max(ys) + 0.25
        # a column that meets a single track must still enclose its 0.6 um pin
        y0 = min(y0, y1 - 1.0)
        drawing.box("m4", x - WIRE / 2, y0, x + WIRE / 2, y1)
        if net in PORTS:
            drawing.box("m4_pin", x - WIRE / 2, y1 - 0.6, x + WIRE / 2, y1)
            top.add(gdstk.Label(net, (x, y1 - 0.3), layer=LAYER["m4_label"][0], texttype=LAYER["m4_label"][1]))
    unlabelled = set(PORTS) - set(column_x)
    if unlabelled:
        raise SystemExit(f"ports with no column: {sorted(unlabelled)}")

    output = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    output.add(top, *top.dependencies(True))
    output.write_gds(str(output_path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{output_path}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(devices)} devices")


def track_rank(net):
    if net in QUIET_FIRST:
        return (0, QUIET_FIRST.index(net), net)
    if net in PHASES_LAST:
        return (2, PHASES_LAST.index(net), net)
    return (1, 0, net)


def library_cell(library, name):
    return next(cell for cell in library.cells if cell.name == name)


if __name__ == "__main__":
    sys.exit(main())
