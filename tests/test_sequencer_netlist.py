import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "gc_sequencer.spice"
PORTS = "CLK EN MODE BIAS_EN AGND_EN HOLD READY BRIDGE_EN BRG_HOLD VDD VSS".split()


def test_netlist_matches_the_rtl(tmp_path):
    output = tmp_path / "gc_sequencer.spice"
    subprocess.run([sys.executable, str(ROOT / "rtl" / "seq" / "netlist.py"), str(output)],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    assert output.read_text() == NETLIST.read_text(), "cells/gc_sequencer.spice is stale: run make sequencer-netlist"


def test_port_order():
    headers = [line.split() for line in NETLIST.read_text().splitlines()
               if line.lower().startswith(".subckt gc_sequencer ")]
    assert len(headers) == 1
    assert headers[0][2:] == PORTS


def test_every_instance_has_its_subcircuit():
    defined = {}
    instances = []
    inside = None
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1]
            defined[inside] = len(fields) - 2
        elif fields[0].lower() == ".ends":
            inside = None
        elif inside == "gc_sequencer":
            instances.append(fields)
    for fields in instances:
        assert fields[-1] in defined, fields[0]
        assert len(fields) - 2 == defined[fields[-1]], fields[0]
    assert sum(fields[-1] == "sg13g2_dlygate4sd3_1" for fields in instances) == 8
