#!/usr/bin/env python3
"""Writes cells/gc_sequencer.spice from rtl/gc_sequencer.sv, synthesised onto the kit's typical cells."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = "rtl/gc_sequencer.sv"
TOP = "gc_sequencer"
PORTS = ["CLK", "EN", "MODE", "BIAS_EN", "AGND_EN", "HOLD", "READY", "BRIDGE_EN", "BRG_HOLD", "VDD", "VSS"]
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
COMMAND = "make sequencer-netlist (python3 rtl/seq/netlist.py)"


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not folder.is_dir():
        raise RuntimeError(f"no standard-cell library at {folder}")
    return folder


def synthesise(kit, work):
    """Same recipe as the reset test, written out as JSON for the port names of each instance."""
    liberty = kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    output = work / "gc_sequencer_synth.json"
    script = f"""
        read_liberty -lib {liberty}
        read_verilog -sv {SOURCE}
        synth -flatten -top {TOP}
        dfflibmap -liberty {liberty}
        abc -liberty {liberty}
        opt_clean
        write_json {output}"""
    environment = dict(os.environ, TMPDIR="/tmp")
    log = work / "synth.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=ROOT, env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed, see {log}\n{result.stderr}")
    return json.loads(output.read_text())["modules"][TOP]


def kit_subcircuits(kit):
    """Name -> (ports, text) of every .subckt in the kit's SPICE netlist."""
    subcircuits = {}
    lines = (kit / "spice" / "sg13g2_stdcell.spice").read_text().splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".subckt":
            start = index
            while not lines[index].lower().startswith(".ends"):
                index += 1
            subcircuits[fields[1]] = (fields[2:], "\n".join(lines[start:index + 1]))
        index += 1
    return subcircuits


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("].", "_").replace("[", "").replace("]", ""))


def net_names(module):
    """SPICE name of every bit: ports first, then named wires, then numbered ones."""
    names = {}
    for port, data in module["ports"].items():
        (bit,) = data["bits"]
        names[bit] = port
    for wire, data in sorted(module["netnames"].items()):
        if data["hide_name"]:
            continue
        bits = data["bits"]
        for offset, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(wire if len(bits) == 1 else f"{wire}{offset}")
    used = set(names.values())
    count = 0
    for data in module["cells"].values():
        for bits in data["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    count += 1
                    names[bit] = f"net{count}"
    if len(set(names.values())) != len(names) or used & set(SUPPLIES):
        raise RuntimeError("two nets of the synthesised sequencer map to one SPICE name")
    return names


def instance_lines(module, subcircuits):
    names = net_names(module)
    lines = []
    types = set()
    count = 0
    for name, data in module["cells"].items():
        cell = data["type"]
        if cell not in subcircuits:
            raise RuntimeError(f"{cell} has no subcircuit in the kit's SPICE netlist")
        if data["hide_name"]:
            count += 1
            instance = f"xg{count}"
        else:
            instance = "x" + spice_name(name)
        nodes = []
        for pin in subcircuits[cell][0]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in data["connections"]:
                raise RuntimeError(f"{name}: pin {pin} of {cell} is not connected")
            (bit,) = data["connections"][pin]
            nodes.append(CONSTANTS[bit] if isinstance(bit, str) else names[bit])
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        types.add(cell)
    return lines, sorted(types)


def netlist(module, subcircuits):
    if sorted(module["ports"]) != sorted(port for port in PORTS if port not in SUPPLIES):
        raise RuntimeError(f"{TOP} ports {sorted(module['ports'])} differ from {PORTS}")
    instances, types = instance_lines(module, subcircuits)
    parts = [
        f"* {TOP}: generated from {SOURCE} by {COMMAND}; do not edit",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *instances,
        f".ends {TOP}",
        "",
        "* kit standard cells, copied from sg13g2_stdcell.spice",
    ]
    for cell in types:
        parts += [subcircuits[cell][1], ""]
    return "\n".join(parts)


def main(arguments):
    if len(arguments) > 1:
        raise ValueError("usage: netlist.py [OUTPUT]")
    target = Path(arguments[0]).resolve() if arguments else ROOT / "cells" / f"{TOP}.spice"
    kit = kit_folder()
    work = ROOT / "build" / "seq" / "netlist"
    work.mkdir(parents=True, exist_ok=True)
    module = synthesise(kit, work)
    target.write_text(netlist(module, kit_subcircuits(kit)))
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)
