#!/usr/bin/env python3
"""Picture of the gc_integrator layout for the documents, drawn by KLayout in the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

import gc_integrator as drawn

ROOT = Path(__file__).resolve().parent.parent
LAYERS_IN_KIT = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# layers shown: front end, metals and MIM
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
PORT_LABEL = (50, 25)
NOTE = db.LayerInfo(1000, 0)
TEXT_SIZE = 1.6
LINE_PITCH = 2.4
SCALE_BAR_UM = 20.0


def note(cell, layer, text, x, y, rotated=False):
    orientation = db.DTrans.R90 if rotated else db.DTrans.R0
    cell.shapes(layer).insert(db.DText(text, db.DTrans(orientation, db.DVector(x, y)), TEXT_SIZE, -1))


def annotate(layout, top):
    """Names for the devices, the Cf array and the ports, on a layer of their own."""
    outline = top.dbbox()
    port_layer = layout.find_layer(*PORT_LABEL)
    ports = [(shape.dtext.string, shape.dtext.x, shape.dtext.y) for shape in top.shapes(port_layer).each(db.Shapes.STexts)]
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                cell.shapes(index).erase(shape)
    layer = layout.layer(NOTE)

    # devices, in the order the rows place them
    devices = drawn.read_devices(drawn.SCHEMATIC)
    rows, _, _ = drawn.elements(devices)
    rows_at = {inst.cell.name: inst.dcplx_trans for inst in top.each_inst()}
    for index, (_, groups) in enumerate(rows):
        row = layout.cell(f"gc_integrator_row{index}")
        placed = sorted((inst for inst in row.each_inst() if "tap" not in inst.cell.name), key=lambda inst: inst.dcplx_trans.disp.x)
        for group, inst in zip(groups, placed):
            box = inst.dbbox().transformed(rows_at[row.name])
            note(top, layer, "/".join(group), box.center().x + TEXT_SIZE / 2, box.top + 0.4, rotated=True)

    # Cf array, framed inside its dummy ring
    boxes = [inst.dbbox() for inst in top.each_inst() if inst.cell.name.startswith("gc_cmim")]
    array, inner = db.DBox(), db.DBox()
    for box in boxes:
        array += box
    for box in boxes:
        if array.left < box.left and box.right < array.right and array.bottom < box.bottom and box.top < array.top:
            inner += box
    pitch = min(box.left - array.left for box in boxes if box.left > array.left)
    frame = inner.enlarged((pitch - boxes[0].width()) / 2, (pitch - boxes[0].width()) / 2)
    for side in (db.DBox(frame.left, frame.bottom, frame.right, frame.bottom), db.DBox(frame.left, frame.top, frame.right, frame.top),
                 db.DBox(frame.left, frame.bottom, frame.left, frame.top), db.DBox(frame.right, frame.bottom, frame.right, frame.top)):
        top.shapes(layer).insert(side.enlarged(0.1, 0.1))
    units = sum((device["kind"], device.get("top"), device.get("bottom")) == ("cmim", "INM", "FB") for device in devices.values())
    note(top, layer, "dummy ring, plates on VSS", array.left, array.top + 1.0)
    note(top, layer, f"Cf, {units} units from INM to FB", array.left, array.top + 1.0 + LINE_PITCH)

    # Port names are stacked above the layout, the leftmost highest, each on a leader from its pin,
    # because the columns are only one track apart.
    ceiling = top.dbbox().top + 1.0
    for level, (name, x, y) in enumerate(sorted(ports, key=lambda port: -port[1])):
        y_text = ceiling + level * LINE_PITCH
        top.shapes(layer).insert(db.DBox(x - 0.06, y, x + 0.06, y_text + 0.6))
        note(top, layer, name, x + 0.3, y_text)

    # scale bar and outline size below the layout
    y_bar = outline.bottom - 3.0
    top.shapes(layer).insert(db.DBox(outline.left, y_bar, outline.left + SCALE_BAR_UM, y_bar + 0.4))
    for x in (outline.left, outline.left + SCALE_BAR_UM):
        top.shapes(layer).insert(db.DBox(x - 0.1, y_bar - 0.6, x + 0.1, y_bar + 1.0))
    note(top, layer, f"{SCALE_BAR_UM:g} um", outline.left + SCALE_BAR_UM + 1.0, y_bar - 0.6)
    note(top, layer, f"gc_integrator, {outline.width():.1f} x {outline.height():.1f} um", outline.left + SCALE_BAR_UM + 14.0,
         y_bar - 0.6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=drawn.OUTPUT)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "gc_integrator_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()

    view = lay.LayoutView(True)
    view.load_layout(str(arguments.gds), True)
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    annotate(layout, top)

    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / LAYERS_IN_KIT))
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
        # Metal5, MIM and TopMetal1 cover the Cf array, so only their outlines are drawn
        if source in {(67, 0), (36, 0), (126, 0)}:
            layer.dither_pattern = 1
    marks = lay.LayerPropertiesNode()
    marks.source = f"{NOTE.layer}/{NOTE.datatype}"
    marks.fill_color = marks.frame_color = 0x000000
    marks.dither_pattern = 0
    view.insert_layer(view.end_layers(), marks)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-lazy-rendering", "false")
    view.max_hier()

    box = top.dbbox().enlarged(2.0, 2.0)
    height = round(arguments.width * box.height() / box.width())
    view.zoom_box(box)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.output), arguments.width, height)
    print(f"{arguments.output}: {arguments.width} x {height}, {arguments.output.stat().st_size // 1024} KB")


if __name__ == "__main__":
    main()
