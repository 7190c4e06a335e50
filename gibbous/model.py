"""Real-number model from block runs at a corner, and its code transfer and bridge read against the macro's."""

import math
import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from gibbous import bridge

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "rtl" / "gibbous_cap_model.sv"
TOP_CELL = ROOT / "cells" / "gibbous_cap.spice"
MODEL_DECKS = ROOT / "benches" / "model"

SENSOR_PF = 3.2
SNS_PARASITIC_PF = 1.0
PROBE_HZ = 100e3
STEP_CODES = 16
CODES = 17
BALANCE_CODE = 8
LOWER_BITS = 4
IDEAL_STEP_AT_1V2 = 0.025
HALF_PERIOD_NS = 1000.0
RESIDUE_FLOOR = 1e-6
RINGING_LIMIT = -1e-4
NGSPICE_SECONDS = 1500
HOLD_PF = 4.0
HOLD_SWITCH_OHM = 2500
ICARUS_SECONDS = 120
BRIDGE_RS_KOHM = (15.0, 22.0, 34.0)
BRIDGE_PF = 5.0
IDLE_BRIDGE_KOHM = 22.0

# model parameter names, in the order of the model's parameter list
PARAMETERS = (
    "CF_FF",
    "UNIT_FF",
    "FIXED_FF",
    "FIXED_A_FF",
    "FIXED_B_FF",
    "ARRAY_FF",
    "OTA_INPUT_FF",
    "SNS_PARASITIC_FF",
    "OTA_GAIN",
    "AGNDQ_RATIO",
    "FOLLOWER_OFFSET_V",
    "OFFSET_V",
    "TAU_NS",
)

ERROR = re.compile(r"^\s*(Error|Fatal)\b", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# result parsing

def read_figures(path, names):
    """The last value printed as 'name = number' for each name, all finite."""
    found = {}
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            match = FIGURE.match(line)
            if match and match.group(1).lower() in names:
                found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{path}: no value for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    return values


def capacitance_ff(current_imag, frequency=PROBE_HZ, drive=1.0):
    """Capacitance from the imaginary part of an .ac current at a 1 V drive."""
    return 1e15 * abs(current_imag) / (2 * math.pi * frequency * drive)


# parameters from the block figures

def chord_gain(first_out, second_out, first_diff, second_diff):
    """Open-loop gain between two output levels, from the input differences that hold them."""
    span = abs(first_diff - second_diff)
    if span <= 0:
        raise ValueError("the open-loop runs give no input change over the output range")
    return abs(second_out - first_out) / span


def settle_tau_ns(fraction, window_ns=HALF_PERIOD_NS):
    """Time constant whose exponential leaves this fraction of the step after the window."""
    if not 0 < fraction < 1:
        raise ValueError(f"settling residue {fraction:.3g} of the step does not fit an exponential")
    return window_ns / math.log(1 / fraction)


def step_residue(start, sampled, settled):
    """Share of the integrator's step still to go at the sample."""
    if settled == start:
        raise ValueError("the integrator output does not move in the settling run")
    return (settled - sampled) / (settled - start)


def settle_residue(residue0, residue16):
    """Share of the step left at the sample, averaged over codes 0 and 16 as the code step sees it."""
    residue = (residue0 + residue16) / 2
    if residue < RINGING_LIMIT:
        raise ValueError(f"the integrator overshoots by {-residue:.3g} of its step at the sample")
    # An exponential cannot overshoot, so a small overshoot or a residue under 1 ppm is taken
    # as 1 ppm, which moves the code step by no more than that.
    return max(residue, RESIDUE_FLOOR)


def closed_loop_loss(gain, cf_ff, input_ff):
    """Share of the ideal output step that an OTA of finite gain reaches, as the model takes it."""
    return 1 / (1 + (1 + input_ff / cf_ff) / gain)


def fixed_halves(refarray):
    """Fixed halves A and B in the bridge mode: A stepped alone, B the rest of what BRG sees in reset."""
    half_a = refarray["half_a_ff"]
    return half_a, refarray["bridge_fixed_ff"] - half_a


def array_units(refarray):
    """The refarray figures with the unit capacitance, from bit 4, and the fixed part added."""
    unit = (refarray["agnd_code0_ff"] - refarray["agnd_code16_ff"]) / STEP_CODES
    if unit <= 0:
        raise ValueError("bit 4 adds no capacitance")
    return {**refarray, "unit_ff": unit, "fixed_ff": refarray["agnd_reset_ff"] - refarray["agnd_code0_ff"]}


def model_parameters(integrator, refarray, agnd, settle, vdd):
    """Model parameters from the figures of the four block runs, the refarray's with array_units."""
    unit = refarray["unit_ff"]
    fixed = refarray["fixed_ff"]
    half_a, half_b = fixed_halves(refarray)
    cf = integrator["cf_ff"]
    ota_input = integrator["inm_ff"] - cf
    gain = chord_gain(integrator["out0"], integrator["out16"], integrator["diff0"], integrator["diff16"])
    residue = settle_residue(*(step_residue(settle[f"start{code}"], settle[f"sampled{code}"],
                                            settle[f"settled{code}"]) for code in (0, STEP_CODES)))

    # The output offset is what the settled outputs keep beyond the model's own transfer, because
    # the level right after the RST fall is still moving with the reset switch's charge.
    input_ff = 1000 * SENSOR_PF + 1000 * SNS_PARASITIC_PF + refarray["top_ff"] + ota_input
    loss = closed_loop_loss(gain, cf, input_ff)
    charges = signal_charges(vdd, agnd["agnd_v"], unit, fixed)
    offsets = [settle[f"settled{code}"] - agnd["agndq_v"] + loss * charge / (cf * 1e-15)
               for code, charge in zip((0, STEP_CODES), charges)]

    return {
        "CF_FF": cf,
        "UNIT_FF": unit,
        "FIXED_FF": fixed,
        "FIXED_A_FF": half_a,
        "FIXED_B_FF": half_b,
        "ARRAY_FF": refarray["top_ff"],
        "OTA_INPUT_FF": ota_input,
        "SNS_PARASITIC_FF": 1000 * SNS_PARASITIC_PF,
        "OTA_GAIN": gain,
        "AGNDQ_RATIO": agnd["agndq_v"] / vdd,
        "FOLLOWER_OFFSET_V": agnd["agnd_v"] - agnd["agndq_v"],
        "OFFSET_V": sum(offsets) / len(offsets),
        "TAU_NS": settle_tau_ns(residue),
    }


def gain_error_pct(model_step, transistor_step):
    if transistor_step == 0 or not (math.isfinite(model_step) and math.isfinite(transistor_step)):
        raise ValueError("the transistor-level step is zero or not a number")
    return 100.0 * (model_step / transistor_step - 1)


def code_step(held):
    """Output change per code from the held samples of codes 0 and 16."""
    return (held[16] - held[0]) / STEP_CODES


def transfer_slope(held):
    """Least-squares output change per code over codes 0 to 16."""
    held = np.asarray(held, dtype=float)
    if held.shape != (CODES,) or not np.all(np.isfinite(held)):
        raise ValueError(f"expected {CODES} finite held samples, got {held.shape}")
    slope, _ = np.polyfit(np.arange(CODES), held, 1)
    return float(slope)


def code8_error_mv(model_held, transistor_held):
    """Magnitude of the model's code-8 level minus the transistors', in mV."""
    if len(model_held) != CODES or len(transistor_held) != CODES:
        raise ValueError(f"expected {CODES} held samples from each side")
    difference = model_held[BALANCE_CODE] - transistor_held[BALANCE_CODE]
    if not math.isfinite(difference):
        raise ValueError("the code-8 levels are not numbers")
    return 1e3 * abs(difference)


def bridge_gain_figures(vdd, rs_kohm, model_held, transistor_held):
    """Slopes of the model's and the transistors' held outputs against the ideal bridge midpoint."""
    if not len(rs_kohm) == len(model_held) == len(transistor_held):
        raise ValueError(f"{len(rs_kohm)} bridge resistors against {len(model_held)} model and "
                         f"{len(transistor_held)} transistor-level samples")
    values = np.asarray([vdd, *rs_kohm, *model_held, *transistor_held], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a bridge read is not a number")
    vbrg = bridge.bridge_voltage(vdd, rs_kohm)
    model_slope, _ = bridge.window_figures(vbrg, model_held)
    transistor_slope, _ = bridge.window_figures(vbrg, transistor_held)
    figures = {
        "bridge_gain_error_pct": gain_error_pct(model_slope, transistor_slope),
        "model_bridge_gain": model_slope,
        "transistor_bridge_gain": transistor_slope,
    }

    balanced = np.flatnonzero(np.isclose(rs_kohm, bridge.REFERENCE_KOHM))
    if balanced.size:
        figures["model_bridge_balance_mv"] = 1e3 * (model_held[balanced[0]] - vdd / 2)
        figures["transistor_bridge_balance_mv"] = 1e3 * (transistor_held[balanced[0]] - vdd / 2)
    return figures


def bit_units(refarray):
    """Capacitance of each lower bit in units of bit 4's unit, as the array is drawn."""
    return [(refarray["agnd_code0_ff"] - refarray[f"agnd_bit{bit}_ff"]) / refarray["unit_ff"]
            for bit in range(LOWER_BITS)]


def ideal_levels(agndq, charges, cf_ff):
    """Integrator outputs that the signal charges of codes 0 and 16 give on Cf."""
    return tuple(agndq - charge / (cf_ff * 1e-15) for charge in charges)


def neighbour_levels(level0, level16):
    """Levels of codes 1 and 15, the samples held before codes 0 and 16 in a sweep."""
    step = (level16 - level0) / STEP_CODES
    return level0 + step, level16 - step


# parameter file

def write_parameters(parameters, path):
    lines = [f"localparam real {name} = {parameters[name]:.9g};" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    pattern = re.compile(r"^localparam real (\w+) = (\S+);$")
    parameters = {}
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        parameters[match.group(1)] = float(match.group(2))
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return parameters


# decks

class DeckTemplate(string.Template):
    """Fills ${name} alone, because ngspice's control language keeps $name and $&name for its own."""
    pattern = r"""
    \$(?:
      (?P<escaped>(?!))|
      (?P<named>(?!))|
      \{(?P<braced>[a-z_][a-z0-9_]*)\}|
      (?P<invalid>(?!))
    )
    """


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def fill(name, **fields):
    """A deck or bench of benches/model with its fields filled in. An .include of a file beside it
    is inlined, because the deck runs in the corner's own folder."""
    lines = []
    for line in (MODEL_DECKS / name).read_text().splitlines(keepends=True):
        match = INCLUDE.match(line)
        if match and (MODEL_DECKS / match.group(1)).is_file():
            lines.append((MODEL_DECKS / match.group(1)).read_text())
        else:
            lines.append(line)
    return DeckTemplate("".join(lines)).substitute(fields)


def integrator_deck(header, netlist, vdd, agndq, charge0, charge16):
    """Cf, the INM load and the open-loop gain between the outputs that two signal charges give."""
    return fill("integrator.sp", header=header, netlist=netlist, vdd=vdd, agndq=agndq, probe_hz=PROBE_HZ,
                charge0=charge0, charge16=charge16)


def refarray_deck(header, netlist, vdd):
    return fill("refarray.sp", header=header, netlist=netlist, vdd=vdd, half_vdd=vdd / 2,
                bridge_kohm=f"{IDLE_BRIDGE_KOHM:g}", probe_hz=PROBE_HZ)


def agnd_deck(header, netlist, vdd):
    return fill("agnd.sp", header=header, netlist=netlist, vdd=vdd, half_vdd=vdd / 2, bias_guess=vdd - 0.6,
                mirror_guess=vdd - 0.62)


def settle_deck(header, netlist, vdd, agnd, agndq, unit_ff, fixed_ff, array_ff, previous0, previous16):
    return fill("settle.sp", header=header, netlist=netlist, vdd=vdd, half_vdd=vdd / 2, agnd=agnd, agndq=agndq,
                unit_ff=unit_ff, fixed_ff=fixed_ff, array_ff=array_ff, previous0=previous0,
                previous16=previous16, step_codes=STEP_CODES, sensor_pf=SENSOR_PF,
                parasitic_pf=SNS_PARASITIC_PF, switch_ohm=HOLD_SWITCH_OHM, hold_pf=HOLD_PF)


def top_cell():
    return "".join(line for line in TOP_CELL.read_text().splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def macro_fields(header, netlist, vdd):
    """Fields that both macro decks fill, the top cell inlined with the kit's and the cells' netlists."""
    return {"header": header, "netlist": netlist, "top_cell": top_cell().rstrip("\n"), "vdd": vdd,
            "sensor_pf": SENSOR_PF, "parasitic_pf": SNS_PARASITIC_PF,
            "reference_kohm": f"{bridge.REFERENCE_KOHM:g}", "bridge_pf": f"{BRIDGE_PF:g}"}


def macro_deck(header, netlist, vdd):
    # one measure of its own for each code, so a measure that fails leaves no stale value
    measures = "\n".join(f"meas tran held{code} find v(vout) at={held_time_us(code):.2f}u" for code in range(CODES))
    return fill("macro.sp", **macro_fields(header, netlist, vdd), idle_kohm=f"{IDLE_BRIDGE_KOHM:g}",
                stop_us=f"{held_time_us(CODES - 1) + 0.02:.2f}", measures=measures)


def held_time_us(conversion):
    return 6.98 + 2 * conversion


def bridge_held_time_us(index):
    """Read of bridge point k, from conversion k + 1, because the first after the wake is not read."""
    return held_time_us(index + 1)


def bridge_fall_us(index):
    """CLK fall at which the fixed halves leave BRG with bridge point k."""
    return 7.0 + 2 * index


def bridge_schedule(rs_kohm=BRIDGE_RS_KOHM):
    """Rs in kohm as PWL points, each value from 200 ns into the integrate half before its sampling."""
    points = [f"0 {rs_kohm[0]:g}"]
    for index in range(1, len(rs_kohm)):
        step = bridge_fall_us(index) - 2 + 0.2
        points.append(f"{step:.3f}u {rs_kohm[index - 1]:g} {step + 0.002:.3f}u {rs_kohm[index]:g}")
    return " ".join(points)


def bridge_deck(header, netlist, vdd, rs_kohm=BRIDGE_RS_KOHM):
    measures = "\n".join(f"meas tran bridge_held{index} find v(vout) at={bridge_held_time_us(index):.2f}u\n"
                         f"meas tran bridge_brg{index} find v(brg) at={bridge_fall_us(index) - 0.02:.2f}u"
                         for index in range(len(rs_kohm)))
    return fill("bridge.sp", **macro_fields(header, netlist, vdd), rs_schedule=bridge_schedule(rs_kohm),
                stop_us=f"{bridge_held_time_us(len(rs_kohm) - 1) + 0.02:.2f}", measures=measures)


# simulators

def run_ngspice(name, text, folder, names):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS)
    check_log(log, result.returncode)
    return read_figures(log, names)


def check_log(log, returncode):
    """A deck fails on a non-zero exit or on any error that ngspice reports and carries on past."""
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}, see {log}")
    for line in Path(log).read_text(errors="replace").splitlines():
        if ERROR.match(line):
            raise RuntimeError(f"{log}: {line.strip()}")


def model_testbench(points):
    """Icarus bench that holds one conversion per (vdd, code, sensor pF) point, or per
    (vdd, code, sensor pF, bridge midpoint) point in the bridge mode."""
    steps = []
    for index, point in enumerate(points):
        vdd, code, sensor_pf, *midpoint = point
        if len(midpoint) > 1:
            raise ValueError(f"model point {point} has more than four values")
        mode = "1'b1" if midpoint else "1'b0"
        steps.append("\n".join([
            f"    vdd = {float(vdd):.9g};",
            f"    code = 5'd{int(code)};",
            f"    cs = {float(sensor_pf):.9g}e-12;",
            f"    bridge = {mode};",
            f"    vbrg = {float(midpoint[0]) if midpoint else 0.0:.9g};",
            "    @(posedge clk);",
            "    #980;",
            f"    $display(\"held %0d %.9e\", {index}, vout);",
        ]))
    return fill("model_tb.sv", parameters=", ".join(f".{name}({name})" for name in PARAMETERS),
                half_period_ns=f"{HALF_PERIOD_NS:g}", points="\n".join(steps))


def parse_held(text, count):
    held = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == "held":
            if len(parts) != 3:
                raise ValueError(f"unreadable model output {line!r}")
            held[int(parts[1])] = float(parts[2])
    if sorted(held) != list(range(count)) or not all(math.isfinite(v) for v in held.values()):
        raise ValueError(f"expected {count} finite held samples from the model, got {len(held)}")
    return [held[index] for index in range(count)]


def run_model(parameters, points, folder):
    folder = Path(folder)
    write_parameters(parameters, folder / "model_parameters.svh")
    (folder / "model_tb.sv").write_text(model_testbench(points))
    build = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model_tb.vvp"),
             str(folder / "model_tb.sv"), str(MODEL_SOURCE)]
    for command in (build, ["vvp", "-n", str(folder / "model_tb.vvp")]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=ICARUS_SECONDS)
        with open(folder / "model_tb.log", "a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()}")
    return parse_held(result.stdout, len(points))


# bench

def signal_charges(vdd, agnd, unit_ff, fixed_ff):
    """Charge onto Cf at codes 0 and 16 with the 3.2 pF sensor, in coulombs."""
    sensor = SENSOR_PF * 1e-12 * (vdd - agnd)
    return tuple(sensor - (fixed_ff + code * unit_ff) * 1e-15 * agnd for code in (0, STEP_CODES))


def bridge_points(vdd, rs_kohm=BRIDGE_RS_KOHM):
    """Model points of the code-0 bridge reads, with the midpoint that the resistors give at this VDD."""
    return [(vdd, 0, SENSOR_PF, float(midpoint)) for midpoint in bridge.bridge_voltage(vdd, rs_kohm)]


def model_points(vdd):
    """Codes 0 to 16 with the 3.2 pF sensor, then the code-0 bridge reads, all at the corner's VDD."""
    return [(vdd, code, SENSOR_PF) for code in range(CODES)] + bridge_points(vdd)


def block_parameters(header, netlist, vdd, folder):
    names = (["agnd_code0", "agnd_code16", "agnd_reset", "top", "bridge_fixed", "half_a"]
             + [f"agnd_bit{bit}" for bit in range(LOWER_BITS)])
    refarray = run_ngspice("refarray", refarray_deck(header, netlist, vdd), folder,
                           [f"{name}_current" for name in names])
    for name in names:
        refarray[f"{name}_ff"] = capacitance_ff(refarray[f"{name}_current"])
    refarray = array_units(refarray)
    unit, fixed = refarray["unit_ff"], refarray["fixed_ff"]

    agnd = run_ngspice("agnd", agnd_deck(header, netlist, vdd), folder, ["agnd_v", "agndq_v"])

    # the open-loop gain is taken over the outputs that codes 0 and 16 reach at this corner
    charges = signal_charges(vdd, agnd["agnd_v"], unit, fixed)
    integrator = run_ngspice("integrator", integrator_deck(header, netlist, vdd, agnd["agndq_v"], *charges),
                             folder, ["cf_current", "inm_current", "diff_autozero", "out0", "diff0",
                                      "out16", "diff16"])
    integrator["cf_ff"] = capacitance_ff(integrator["cf_current"])
    integrator["inm_ff"] = capacitance_ff(integrator["inm_current"])

    # each code's settling starts with the hold capacitor at its neighbour's level
    previous = neighbour_levels(*ideal_levels(agnd["agndq_v"], charges, integrator["cf_ff"]))
    settle = run_ngspice("settle", settle_deck(header, netlist, vdd, agnd["agnd_v"], agnd["agndq_v"],
                                               unit, fixed, refarray["top_ff"], *previous),
                         folder, [f"{name}{code}" for code in (0, STEP_CODES)
                                  for name in ("start", "sampled", "settled")])

    return model_parameters(integrator, refarray, agnd, settle, vdd), integrator, bit_units(refarray)


def macro_reads(folder):
    """Held samples of the macro deck at codes 0 to 16 and of the bridge deck at its points."""
    folder = Path(folder)
    macro = read_figures(folder / "macro.log", [f"held{code}" for code in range(CODES)])
    names = [f"bridge_held{index}" for index in range(len(BRIDGE_RS_KOHM))]
    bridge_read = read_figures(folder / "bridge.log", names)
    return [macro[f"held{code}"] for code in range(CODES)], [bridge_read[name] for name in names]


def corner_figures(vdd, parameters, integrator, units, held, transistor_held, transistor_bridge):
    """Printed figures of a corner. held is the model's output at model_points(vdd), and the
    transistor lists are the macro decks' reads in the same order."""
    if len(held) != CODES + len(BRIDGE_RS_KOHM):
        raise ValueError(f"{len(held)} held samples from the model, expected {CODES + len(BRIDGE_RS_KOHM)}")
    if len(transistor_held) != CODES:
        raise ValueError(f"{len(transistor_held)} held samples from the macro deck, expected {CODES}")
    if len(units) != LOWER_BITS:
        raise ValueError(f"{len(units)} lower bits, expected {LOWER_BITS}")
    model_held = held[:CODES]
    bridge_figures = bridge_gain_figures(vdd, BRIDGE_RS_KOHM, held[CODES:], transistor_bridge)

    model_slope = transfer_slope(model_held)
    transistor_slope = transfer_slope(transistor_held)
    model_step = code_step(dict(enumerate(model_held)))

    figures = {
        "gain_error_pct": gain_error_pct(model_slope, transistor_slope),
        "code8_error_mv": code8_error_mv(model_held, transistor_held),
        "model_step_error_pct": gain_error_pct(model_step, IDEAL_STEP_AT_1V2 * vdd / 1.2),
        "model_slope_mv": 1e3 * model_slope,
        "transistor_slope_mv": 1e3 * transistor_slope,
        "model_code8_offset_mv": 1e3 * (model_held[BALANCE_CODE] - vdd / 2),
        "transistor_code8_offset_mv": 1e3 * (transistor_held[BALANCE_CODE] - vdd / 2),
        "cf_ff": parameters["CF_FF"],
        "unit_ff": parameters["UNIT_FF"],
        "fixed_ff": parameters["FIXED_FF"],
        "array_ff": parameters["ARRAY_FF"],
        "ota_input_ff": parameters["OTA_INPUT_FF"],
        "ota_gain_db": 20 * math.log10(parameters["OTA_GAIN"]),
        "ota_offset_mv": 1e3 * integrator["diff_autozero"],
        "agnd_v": vdd * parameters["AGNDQ_RATIO"] + parameters["FOLLOWER_OFFSET_V"],
        "agndq_v": vdd * parameters["AGNDQ_RATIO"],
        "offset_mv": 1e3 * parameters["OFFSET_V"],
        "tau_ns": parameters["TAU_NS"],
        **bridge_figures,
        "fixed_a_ff": parameters["FIXED_A_FF"],
        "fixed_b_ff": parameters["FIXED_B_FF"],
    }
    for bit, count in enumerate(units):
        figures[f"bit{bit}_units"] = count
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # both macro decks run alongside the block decks
    decks = {"macro": macro_deck(header, netlist, vdd), "bridge": bridge_deck(header, netlist, vdd)}
    macros = {}
    try:
        for name, text in decks.items():
            (folder / f"{name}.sp").write_text(text)
            with open(folder / f"{name}.log", "w") as output:
                macros[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                                stderr=subprocess.STDOUT)
        parameters, integrator, units = block_parameters(header, netlist, vdd, folder)
        held = run_model(parameters, model_points(vdd), folder)
        returned = {name: process.wait(timeout=NGSPICE_SECONDS) for name, process in macros.items()}
    finally:
        for process in macros.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    for name, code_returned in returned.items():
        check_log(folder / f"{name}.log", code_returned)

    transistor_held, transistor_bridge = macro_reads(folder)
    figures = corner_figures(vdd, parameters, integrator, units, held, transistor_held, transistor_bridge)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
