#!/usr/bin/env python3
"""Write cells/gc_refarray.spice: the unit-capacitor reference array and its plate switches."""

import sys
from pathlib import Path

UNIT = "w=5.72u l=5.72u"  # 50 fF: 1.5 fF/um2 area plus 0.04 fF/um edge
FIXED_UNITS = 56
BIT_UNITS = [1, 2, 4, 8, 16]

# plate switch widths by group: (AGND NMOS, AGND PMOS, VSS NMOS), in um
SWITCHES = {
    "fixed": (4.0, 8.0, 2.5),
    0: (0.3, 0.6, 0.3),
    1: (0.3, 0.6, 0.3),
    2: (0.3, 0.6, 0.3),
    3: (0.6, 1.2, 0.4),
    4: (1.2, 2.4, 0.8),
}

HEADER = """\
* gc_refarray: 2.8 pF fixed plus 5-bit binary array of 50 fF cap_cmim units, and the EXC driver
* written by tools/gen_refarray.py, edit that script instead
.subckt gc_refarray VDD VSS AGND CODE0 CODE1 CODE2 CODE3 CODE4 RSTD RSTDB INT INTB TOP EXC
"""

EXCITATION = """
* sensor excitation: AGND in reset, VDD in integrate
* 3.2 pF settles in a few ns through about 1 kohm
xexc_p EXC INTB VDD VDD sg13_lv_pmos w=4u l=0.13u
xexc_agn EXC RSTD AGND VSS sg13_lv_nmos w=4u l=0.13u
xexc_agp EXC RSTDB AGND VDD sg13_lv_pmos w=8u l=0.13u

* wire loads of the array
xwtop TOP VSS cparasitic c=30f
xwexc EXC VSS cparasitic c=20f
.ends gc_refarray
"""


def units(plate, count, first):
    lines = []
    for index in range(count):
        lines.append(f"xc{first + index} TOP {plate} cap_cmim {UNIT}")
    return lines


def switches(plate, agnd_on, agnd_off, vss_on, sizes):
    wn, wp, wv = sizes
    return [
        f"xs{plate}_an {plate} {agnd_on} AGND VSS sg13_lv_nmos w={wn}u l=0.13u",
        f"xs{plate}_ap {plate} {agnd_off} AGND VDD sg13_lv_pmos w={wp}u l=0.13u",
        f"xs{plate}_v {plate} {vss_on} VSS VSS sg13_lv_nmos w={wv}u l=0.13u",
    ]


def bit_logic(bit):
    # AGND switch closed in reset or when the bit is clear; VSS switch only in integrate with the bit set
    code = f"CODE{bit}"
    return [
        f"xl{bit}_ip CODEB{bit} {code} VDD VDD sg13_lv_pmos w=0.3u l=0.13u",
        f"xl{bit}_in CODEB{bit} {code} VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
        f"xl{bit}_ap1 AON{bit} RSTDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u",
        f"xl{bit}_ap2 AON{bit} {code} VDD VDD sg13_lv_pmos w=0.3u l=0.13u",
        f"xl{bit}_an1 AON{bit} RSTDB AMID{bit} VSS sg13_lv_nmos w=0.3u l=0.13u",
        f"xl{bit}_an2 AMID{bit} {code} VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
        f"xl{bit}_bp AOFF{bit} AON{bit} VDD VDD sg13_lv_pmos w=0.6u l=0.13u",
        f"xl{bit}_bn AOFF{bit} AON{bit} VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
        f"xl{bit}_vp1 VMID{bit} INTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u",
        f"xl{bit}_vp2 VON{bit} CODEB{bit} VMID{bit} VDD sg13_lv_pmos w=0.6u l=0.13u",
        f"xl{bit}_vn1 VON{bit} INTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
        f"xl{bit}_vn2 VON{bit} CODEB{bit} VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
    ]


def netlist():
    lines = [HEADER]
    lines.append("* fixed part, switched every conversion")
    lines += units("PF", FIXED_UNITS, 0)
    lines += switches("PF", "RSTD", "RSTDB", "INT", SWITCHES["fixed"])
    first = FIXED_UNITS
    for bit, count in enumerate(BIT_UNITS):
        lines.append("")
        lines.append(f"* bit {bit}, {count} unit{'s' if count > 1 else ''}")
        lines += units(f"PB{bit}", count, first)
        first += count
        lines += bit_logic(bit)
        lines += switches(f"PB{bit}", f"AON{bit}", f"AOFF{bit}", f"VON{bit}", SWITCHES[bit])
    lines.append(EXCITATION)
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells" / "gc_refarray.spice"
    target.write_text(netlist())
