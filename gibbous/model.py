"""Real-number model from block runs at a corner, and its code transfer and bridge read against the macro's."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gibbous import bridge

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "rtl" / "gibbous_cap_model.sv"
TOP_CELL = ROOT / "cells" / "gibbous_cap.spice"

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


def model_parameters(integrator, refarray, agnd, settle, vdd):
    """Model parameters from the figures of the four block runs."""
    unit = (refarray["agnd_code0_ff"] - refarray["agnd_code16_ff"]) / STEP_CODES
    if unit <= 0:
        raise ValueError("bit 4 adds no capacitance")
    fixed = refarray["agnd_reset_ff"] - refarray["agnd_code0_ff"]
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
    unit = (refarray["agnd_code0_ff"] - refarray["agnd_code16_ff"]) / STEP_CODES
    return [(refarray["agnd_code0_ff"] - refarray[f"agnd_bit{bit}_ff"]) / unit for bit in range(LOWER_BITS)]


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

def deck_head(title, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def integrator_deck(header, netlist, vdd, agndq, charge0, charge16):
    """Cf, the INM load and the open-loop gain between the outputs that two signal charges give."""
    return deck_head("gibbous-cap model: gc_integrator Cf, INM load and open-loop gain", header, netlist) + f"""
vdd vdd 0 {vdd}
vagndq agndq 0 {agndq}

* The open-loop input is tens of microvolts, far below the benches' reltol=1e-4 of a node.
.options reltol=1e-7 vntol=1e-10

* Cf from FB into INM, reset switch open
iibc ibc 0 10u
vinmc inmc 0 dc {agndq} ac 0
vfbc fbc 0 dc {agndq} ac 0
xcf vdd 0 vdd ibc agndq agndq inmc 0 vdd outc fbc gc_integrator

* open loop, OUT led back to INM through a level shift, so OUT sits near the level asked for
iibo ibo 0 10u
vshift inmo outo 0
xol vdd 0 vdd ibo agndq agndq inmo 0 vdd outo outo gc_integrator

.control
set num_threads=1
alter vfbc acmag=1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let cf_current = imag(i(vinmc))
let cf = abs(cf_current) / (2 * pi * {PROBE_HZ})
print cf_current
alter vfbc acmag=0
alter vinmc acmag=1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let inm_current = imag(i(vinmc))
print inm_current

* auto-zero, then the outputs of codes 0 and 16 with the 3.2 pF sensor
op
let diff_autozero = v(inmo) - v(agndq)
print diff_autozero
foreach c 0 16
  if $c eq 0
    let shift = {charge0} / ac1.cf
  else
    let shift = {charge16} / ac1.cf
  end
  alter vshift dc=$&shift
  op
  let out$c = v(outo)
  let diff$c = v(inmo) - v(agndq)
  print out$c diff$c
end
.endc
.end
"""


def refarray_deck(header, netlist, vdd):
    return deck_head("gibbous-cap model: gc_refarray plate capacitances", header, netlist) + f"""
vdd vdd 0 dc {vdd} ac 0
vagnd agnd 0 dc {vdd / 2} ac 0
vtop top 0 dc {vdd / 2} ac 0

* capacitive mode, with a balanced bridge from BTOP on BRG
vbridge bridge_en 0 0
vbrghold brg_hold 0 0
vbrg brg 0 dc {vdd / 2} ac 0
rbtop btop brg {IDLE_BRIDGE_KOHM:g}k

* integrate phase
vrstd rstd 0 0
vrstdb rstdb 0 {vdd}
vint int 0 {vdd}
vintb intb 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
xref vdd 0 agnd code0 code1 code2 code3 code4 rstd rstdb int intb bridge_en brg_hold top exc brg btop
+ gc_refarray

.control
set num_threads=1

* plates left on AGND at codes 0 and 16
alter vagnd acmag=1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let agnd_code0_current = imag(i(vtop))
print agnd_code0_current
alter vcode4 dc={vdd}
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let agnd_code16_current = imag(i(vtop))
print agnd_code16_current
alter vcode4 dc=0

* each lower bit alone
foreach bit 0 1 2 3
  alter vcode$bit dc={vdd}
  ac lin 1 {PROBE_HZ} {PROBE_HZ}
  let agnd_bit{{$bit}}_current = imag(i(vtop))
  print agnd_bit{{$bit}}_current
  alter vcode$bit dc=0
end

* reset phase, every plate on AGND
alter vrstd dc={vdd}
alter vrstdb dc=0
alter vint dc=0
alter vintb dc={vdd}
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let agnd_reset_current = imag(i(vtop))
print agnd_reset_current

* whole load on TOP
alter vagnd acmag=0
alter vtop acmag=1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let top_current = imag(i(vtop))
print top_current
alter vtop acmag=0

* bridge mode, reset: both fixed halves on BRG
alter vbridge dc={vdd}
alter vbrg acmag=1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let bridge_fixed_current = imag(i(vtop))
print bridge_fixed_current
alter vbrg acmag=0

* bridge mode, integrate: half A alone on VDD
alter vrstd dc=0
alter vrstdb dc={vdd}
alter vint dc={vdd}
alter vintb dc=0
alter vdd acmag=1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let half_a_current = imag(i(vtop))
print half_a_current
.endc
.end
"""


def agnd_deck(header, netlist, vdd):
    return deck_head("gibbous-cap model: gc_agnd and gc_bias operating point", header, netlist) + f"""
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
xbias vdd 0 iref en ib_ota ib_agnd ib_sh gc_bias
xagnd vdd 0 en ib_agnd agnd agnd agndq gc_agnd

* stand-ins for the OTA and buffer bias diodes
rota vdd ib_ota 60k
rsh vdd ib_sh 60k

* The starved one-shot and the follower loop need these guesses to converge directly.
.nodeset v(xagnd.tmr)={vdd} v(xagnd.predb)={vdd} v(ib_agnd)={vdd - 0.6}
.nodeset v(agnd)={vdd / 2} v(agndq)={vdd / 2}
.nodeset v(xagnd.o1)={vdd - 0.62} v(xagnd.mir)={vdd - 0.62} v(xagnd.tail)=0.3
.nodeset v(xagnd.nbias)=0.45 v(xagnd.nbf)=0.45

.control
set num_threads=1
op
let agnd_v = v(agnd)
let agndq_v = v(agndq)
print agnd_v agndq_v
.endc
.end
"""


def settle_deck(header, netlist, vdd, agnd, agndq, unit_ff, fixed_ff, array_ff, previous0, previous16):
    # RST falls at 1 us and the plates step 15 ns later, as INT rises in the macro.
    # The held sample is taken at 2 us, one integrate half after the RST fall.
    return deck_head("gibbous-cap model: gc_integrator settling with its loads", header, netlist) + f"""
.param code=0
.param unit={unit_ff}f fixed={fixed_ff}f array={array_ff}f
.param selected={{fixed + code*unit}}
.param previous={{{previous0} + ({previous16} - {previous0}) * code / {STEP_CODES}}}

vdd vdd 0 {vdd}
vagndq agndq 0 {agndq}
vagnd agnd 0 {agnd}
iib ib 0 10u
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.002u {vdd})
vexc exc 0 pwl(0 {agnd} 1.015u {agnd} 1.017u {vdd})
vplate plate 0 pwl(0 {agnd} 1.015u {agnd} 1.017u 0)
xint vdd 0 vdd ib agndq agndq inm rst rstb vint vint gc_integrator

* sensor, pin parasitic, reference array and wire
csensor inm exc {SENSOR_PF}p
cpar inm 0 {SNS_PARASITIC_PF}p
cselected inm plate {{selected}}
crest inm agnd {{array - selected}}
cwire vint 0 25f

* Hold capacitor. The macro's flip-around hold brings it back from VOUT still charged, so it
* holds the previous sample until the RST fall and joins VINT as INT rises. Here that sample
* is the neighbouring code's (code 1 before code 0, code 15 before code 16), as in a sweep
* through the codes. Its buffer side stays on AGNDQ. The switches are bench parts, at about
* the on-resistance of the hold's input switch at mid-rail.
.model holdswitch sw vt={vdd / 2} vh=0 ron={HOLD_SWITCH_OHM} roff=1e12
vprevious previous 0 {{previous}}
vkeep keep 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vjoin join 0 pwl(0 0 1.015u 0 1.017u {vdd})
skeep previous hold keep 0 holdswitch
sjoin hold vint join 0 holdswitch
chold hold agndq {{{HOLD_PF}p*cap_cpara}}

.control
set num_threads=1
foreach c 0 16
  alterparam code=$c
  reset
  tran 2n 4u
  meas tran start find v(vint) at=1.014u
  meas tran sample find v(vint) at=2u
  meas tran late find v(vint) at=3u
  meas tran last find v(vint) at=4u
  * INM leakage ramps VINT by up to 0.5 mV/us when hot, so the settled value at the
  * sample is taken back along the ramp from 3 and 4 us.
  let start$c = start
  let sampled$c = sample
  let settled$c = 2 * late - last
  print start$c sampled$c settled$c
end
.endc
.end
"""


def top_cell():
    return "".join(line for line in TOP_CELL.read_text().splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def macro_supplies(vdd):
    """Supplies, bias, CLK and EN of a macro deck, with its wake from the unpowered macro."""
    return f"""
* Supplies and bias. VDD comes up from 0 V in 1 ns, as in the macro benches, so the operating
* point is the unpowered macro.
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
* IREF floats in power-down, because gc_bias opens its entry switch; the 1 Gohm path holds
* it at the source's rail.
rbench vbench irefm 1g
* A pin's 1 pF on the bench node: without it the slow_cold deck stopped at the HOLD release with
* 'timestep too small' at this node.
cbench irefm 0 1p

* a 4 us wake, then conversion k from the reset half that starts at 4 us + 2 us * k
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k
"""


def macro_loads():
    return f"""
csensor exc sns {SENSOR_PF}p
cpar sns 0 {SNS_PARASITIC_PF}p
cadc vout 0 2p
cready ready 0 50f

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap
"""


def macro_deck(header, netlist, vdd):
    # one measure of its own for each code, so a measure that fails leaves no stale value
    measures = "".join(f"meas tran held{code} find v(vout) at={held_time_us(code):.2f}u\n"
                       for code in range(CODES))
    return (deck_head("gibbous-cap model: macro at codes 0 to 16 after a wake", header, netlist) + top_cell()
            + macro_supplies(vdd) + f"""
* CODE moves 200 ns into the reset half, while the previous code's sample is held
vcode0 c0s 0 pulse(0 {vdd} 6.2u 2n 2n {{2u-2n}} 4u)
vcode1 c1s 0 pulse(0 {vdd} 8.2u 2n 2n {{4u-2n}} 8u)
vcode2 c2s 0 pulse(0 {vdd} 12.2u 2n 2n {{8u-2n}} 16u)
vcode3 c3s 0 pulse(0 {vdd} 20.2u 2n 2n {{16u-2n}} 32u)
vcode4 c4s 0 pulse(0 {vdd} 36.2u 2n 2n {{32u-2n}} 64u)
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k

* idle half-bridge on the board, MODE low
rmode mode 0 1k
rbridge_s btop brg {IDLE_BRIDGE_KOHM:g}k
rbridge_r brg 0 {bridge.REFERENCE_KOHM:g}k
cbrg brg 0 {BRIDGE_PF:g}p
""" + macro_loads() + f"""
* The step is held to 1 ns: with the bit-4 fault planted, the fast_hot run stopped at the first
* CLK rise on a timestep too small at the IREF bench node, and both circuits converge this way.
.tran 2n {held_time_us(CODES - 1) + 0.02:.2f}u 0 1n
.save v(vout)

.control
set num_threads=1
run
* held samples 20 ns before the CLK fall that ends each hold
{measures}.endc
.end
""")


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
    measures = "".join(f"meas tran bridge_held{index} find v(vout) at={bridge_held_time_us(index):.2f}u\n"
                       f"meas tran bridge_brg{index} find v(brg) at={bridge_fall_us(index) - 0.02:.2f}u\n"
                       for index in range(len(rs_kohm)))
    return (deck_head("gibbous-cap model: macro in the bridge mode at code 0 after a wake", header, netlist)
            + top_cell() + macro_supplies(vdd) + f"""
* bridge mode from the wake, code 0
vmode modes 0 pwl(0 0 1n {vdd})
rmode modes mode 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k

* Rs from BTOP to BRG, in kohm as a node voltage, so it can move between conversions while
* the fixed halves are off BRG. Rr is fixed.
vrs rs 0 pwl({bridge_schedule(rs_kohm)})
bsensor btop brg i=(v(btop)-v(brg))/(v(rs)*1k)
rbridge_r brg 0 {bridge.REFERENCE_KOHM:g}k
cbrg brg 0 {BRIDGE_PF:g}p
""" + macro_loads() + f"""
.tran 2n {bridge_held_time_us(len(rs_kohm) - 1) + 0.02:.2f}u 0 1n
.save v(vout) v(brg)

.control
set num_threads=1
run
* each point's BRG as the fixed halves leave it, and its held sample 20 ns before the CLK fall
{measures}.endc
.end
""")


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
    connections = ", ".join(f".{name}({name})" for name in PARAMETERS)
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
    body = "\n".join(steps)
    return f"""`timescale 1ns / 1ps

module model_tb;
  `include "model_parameters.svh"

  logic clk = 1'b1;
  logic en = 1'b1;
  logic [4:0] code = 5'd0;
  real vdd = 1.2;
  real cs = 3.2e-12;
  logic bridge = 1'b0;
  real vbrg = 0.0;
  real vout;

  gibbous_cap_model #({connections}) dut (
      .CLK(clk), .EN(en), .BRIDGE(bridge), .CODE(code), .VDD(vdd), .CS(cs), .VBRG(vbrg), .VOUT(vout));

  always #{HALF_PERIOD_NS:g} clk = ~clk;

  // each point is set in the reset half and read 20 ns before the CLK fall that ends its hold
  initial begin
    #200;
{body}
    $finish;
  end
endmodule
"""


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
    unit = (refarray["agnd_code0_ff"] - refarray["agnd_code16_ff"]) / STEP_CODES
    fixed = refarray["agnd_reset_ff"] - refarray["agnd_code0_ff"]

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
