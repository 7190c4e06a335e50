"""Datasheet tables and plots from a signoff run of the macro and a characterisation run."""

import argparse
import glob
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPEC_RUN = ROOT / "build" / "signoff" / "gibbous_cap" / "spec"
CHARACTERIZE_RUN = ROOT / "build" / "characterize" / "spec"
LIMITS = ROOT / "signoff" / "gibbous_cap.limits.toml"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = 17
STEP_CODES = 16
SENSOR_PF = 3.2

# output range of the integrator and the hold buffer
OUTPUT_LOW_V = 0.17
OUTPUT_TOP_MARGIN_V = 0.20

# The ADC takes the sample that READY marks 20 ns before the CLK fall that follows READY.
SAMPLE_LEAD_S = 20e-9
HALF_PERIOD_S = 1e-6
IREF_A = 10e-6

DUTY = np.logspace(-6, 0, 61)


# reading runs

def read_corners(path=LIMITS):
    """Process, supply and temperature of each corner, from the configuration's limits."""
    with open(path, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise ValueError(f"{path}: no corner {', '.join(missing)}")
    return corners


def corner_label(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C)"


def read_figure(log, name):
    with open(log) as handle:
        found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+|nan|inf)\s*$", handle.read(), re.MULTILINE)
    if not found:
        raise ValueError(f"{log}: no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ValueError(f"{log}: {name} is {found[-1]}")
    return value


# A deck's own figures are in run.log, a post script's in post.log and a command bench's in command.log.
LOGS = ("run.log", "post.log", "command.log")


def read_any_figure(folder, name):
    logs = [Path(folder) / log for log in LOGS if (Path(folder) / log).is_file()]
    if not logs:
        raise ValueError(f"{folder}: no log")
    for log in logs:
        try:
            return read_figure(log, name)
        except ValueError as error:
            if "no " + name not in str(error):
                raise
    raise ValueError(f"{folder}: no {name} in {', '.join(log.name for log in logs)}")


def figure(run, bench, corner, name):
    return read_any_figure(Path(run) / bench / corner, name)


def sample_figures(run, bench, corner, name):
    """One figure from every mismatch sample of a bench, in sample order."""
    folders = glob.glob(str(Path(run) / bench / f"{corner}_sample_*"))
    if not folders:
        raise ValueError(f"{run}: no mismatch samples of {bench} at {corner}")
    folders.sort(key=lambda folder: int(folder.rsplit("_", 1)[1]))
    return np.array([read_any_figure(folder, name) for folder in folders])


def read_samples(path):
    values = np.loadtxt(path, ndmin=2)[:, -1]
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: expected {CODES} held samples")
    return values


def sweep_held(run, corner):
    return read_samples(Path(run) / "sweep" / corner / "sweep_samples.txt")


# figures a customer designs with

def linearity(held):
    """Code step in V, and INL and DNL of each code in LSB of the best-fit step."""
    held = np.asarray(held, dtype=float)
    if held.shape != (CODES,) or not np.all(np.isfinite(held)):
        raise ValueError(f"expected {CODES} finite held samples")
    codes = np.arange(CODES)
    step, intercept = np.polyfit(codes, held, 1)
    if step <= 0:
        raise ValueError("the held output does not rise with the code")
    inl = (held - (step * codes + intercept)) / step
    dnl = np.diff(held) / step - 1.0
    return step, inl, dnl


def sensor_range_pf(held, gain, vdd, code):
    """Sensor capacitances that keep the held output inside the output range at one code.

    gain is the sensor's conversion gain in V/pF (the same number as mV/fF), which follows Cf and
    not the nominal 50 fF unit."""
    if gain <= 0:
        raise ValueError(f"conversion gain {gain} is not positive")
    top = vdd - OUTPUT_TOP_MARGIN_V
    return SENSOR_PF + (held[code] - top) / gain, SENSOR_PF + (held[code] - OUTPUT_LOW_V) / gain


def offset_statistic(samples_mv):
    samples_mv = np.asarray(samples_mv, dtype=float)
    if samples_mv.size < 2:
        raise ValueError("an offset statistic needs at least two samples")
    return abs(samples_mv.mean()), samples_mv.std(ddof=1)


def awake(wake_charge, ready_delay, active, sleep):
    """Time awake and charge of one wake-up that ends once the ADC has taken the sample READY marks."""
    if wake_charge <= 0 or ready_delay <= 0 or active <= 0 or sleep < 0:
        raise ValueError(f"bad wake-up inputs: charge {wake_charge}, READY {ready_delay}, active {active}, "
                         f"sleep {sleep}")
    tail = HALF_PERIOD_S - SAMPLE_LEAD_S
    return ready_delay + tail, wake_charge + (active + IREF_A) * tail


def average_current(duty, on_time, on_charge, sleep):
    """Average current from VDD and IREF at each duty cycle, awake time over sample interval."""
    duty = np.asarray(duty, dtype=float)
    if np.any(duty <= 0) or np.any(duty > 1):
        raise ValueError("a duty cycle lies outside (0, 1]")
    interval = on_time / duty
    return on_charge / interval + sleep * (1.0 - duty)


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("datasheet: matplotlib is missing, and make datasheet draws its plots with it; "
                         "install it in the Python that make uses (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot_held_output(run, corners, target, run_name):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    codes = np.arange(CODES)
    for index, name in enumerate(CORNERS):
        colour = f"C{index}"
        vdd = corners[name]["vdd"]
        axes.plot(codes, sweep_held(run, name), marker="o", markersize=3, color=colour, label=corner_label(corners[name]))
        axes.axhline(vdd / 2, color=colour, linestyle=":", linewidth=0.8)
        axes.axhline(vdd - OUTPUT_TOP_MARGIN_V, color=colour, linestyle="--", linewidth=0.8)
    axes.axhline(OUTPUT_LOW_V, color="black", linestyle="--", linewidth=0.8)
    axes.text(9.0, OUTPUT_LOW_V - 0.05, "output range, bottom (0.17 V)", fontsize=7)
    axes.text(9.0, max(corner["vdd"] for corner in corners.values()) - OUTPUT_TOP_MARGIN_V + 0.02,
              "output range, top (VDD - 0.2 V, dashed)", fontsize=7)
    axes.text(10.5, min(corner["vdd"] for corner in corners.values()) / 2 - 0.05, "AGND = VDD/2 (dotted)", fontsize=7)
    axes.set_xlabel("CODE (reference 2.8 pF + CODE x 50 fF)")
    axes.set_ylabel("held VOUT (V)")
    axes.set_title(f"3.2 pF sensor, extracted core, sweep bench, {run_name}", fontsize=8)
    axes.set_ylim(0.0, max(corner["vdd"] for corner in corners.values()) + 0.05)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_linearity(run, corners, target, run_name):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    for name in CORNERS:
        _, inl, dnl = linearity(sweep_held(run, name))
        upper.plot(np.arange(CODES), inl, marker="o", markersize=3, label=corner_label(corners[name]))
        lower.plot(np.arange(1, CODES), dnl, marker="o", markersize=3)
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("CODE")
    upper.set_title(f"against each corner's best-fit line, sweep bench, {run_name}", fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def read_bridge(path):
    """Code, Rs in kohm and held sample of each bridge read."""
    from gibbous import bridge

    return bridge.read_samples(path)


def plot_bridge_output(run, corners, target, run_name):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, name in enumerate(CORNERS):
        codes, rs_kohm, held = read_bridge(Path(run) / "bridge" / name / "bridge_samples.txt")
        for code, marker in ((0, "o"), (16, "s")):
            chosen = codes == code
            if not np.any(chosen):
                raise ValueError(f"{name}: no bridge read at code {code}")
            label = f"{corner_label(corners[name])}, code {code}" if code == 0 else f"{name}, code {code}"
            axes.plot(rs_kohm[chosen], held[chosen], marker=marker, markersize=3, color=f"C{index}", label=label)
    axes.set_xlabel("Rs (kohm), Rr = 22 kohm")
    axes.set_ylabel("held VOUT (V)")
    axes.set_title(f"bridge mode, 5 pF on BRG, extracted core, bridge bench, {run_name}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def wake_inputs(spec_run, characterize_run, name):
    """Wake charge, READY delay of the same EN phase, and active and power-down current at one corner."""
    charge = figure(characterize_run, "startup", name, "wake_charge_nc") * 1e-9
    phases = {phase: figure(characterize_run, "startup", name, f"wake_charge_{phase}_nc") for phase in ("early", "late")}
    worse = max(phases, key=phases.get)
    ready = figure(characterize_run, "startup", name, f"ready_{worse}_us") * 1e-6
    active = figure(characterize_run, "supply", name, "active_ua") * 1e-6
    sleep = figure(characterize_run, "supply", name, "sleep_na") * 1e-9
    return charge, ready, active, sleep


def plot_average_current(spec_run, characterize_run, corners, target, run_name):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    rows = []
    on_times = []
    for name in CORNERS:
        charge, ready, active, sleep = wake_inputs(spec_run, characterize_run, name)
        on_time, on_charge = awake(charge, ready, active, sleep)
        on_times.append(on_time)
        axes.loglog(DUTY, average_current(DUTY, on_time, on_charge, sleep) * 1e6, label=corner_label(corners[name]))
        rows.append((name, charge, ready, on_time, on_charge, active, sleep))
    axes.set_xlabel("duty cycle (time awake / sample interval)")
    axes.set_ylabel("average current, VDD and IREF (uA)")
    axes.set_title(f"startup and supply benches, {run_name}", fontsize=8, y=-0.32)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)

    # second axis: the sample interval at the typical corner's awake time
    on_time = on_times[0]
    top = axes.secondary_xaxis("top", functions=(lambda duty: on_time / np.maximum(duty, 1e-12),
                                                  lambda interval: on_time / np.maximum(interval, 1e-12)))
    top.set_xlabel(f"sample interval (s), one sample per wake-up, {on_time * 1e6:.2f} us awake (tt)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return rows


TIMING_TRACES = (("v(en)", "EN"), ("v(clk)", "CLK"), ("v(xdut.xcore.rst)", "RST"), ("v(xdut.xcore.int)", "INT"),
                 ("v(xdut.xcore.she)", "SHE"), ("v(ready)", "READY"), ("v(vout)", "VOUT"))


def read_timing(path):
    """Time and the named columns of the timing bench's diagram file."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise ValueError(f"{path}: expected a header and at least 100 rows of {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a point is not a number")
    columns = dict(zip(names, data.T))
    missing = [name for name, _ in TIMING_TRACES if name not in columns] + [name for name in ("time",)
                                                                           if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return columns


def plot_timing(characterize_run, corners, target, run_name, corner="tt"):
    plt = pyplot()
    columns = read_timing(Path(characterize_run) / "timing" / corner / "timing_diagram.txt")
    time_us = columns["time"] * 1e6
    vdd = corners[corner]["vdd"]
    figure, axes = plt.subplots(len(TIMING_TRACES), 1, figsize=(6.5, 5.2), dpi=100, sharex=True)
    for (column, label), ax in zip(TIMING_TRACES, axes):
        analog = label == "VOUT"
        ax.plot(time_us, columns[column], linewidth=0.9, color="C3" if analog else "C0")
        ax.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        ax.set_yticks([0.2, 0.6, 1.0] if analog else [])
        ax.set_ylim((0.0, vdd) if analog else (-0.1 * vdd, 1.1 * vdd))
        ax.grid(True, axis="x", alpha=0.3)
        ax.tick_params(labelsize=7)
    axes[-1].set_xlabel(f"time (us), timing bench at {corner_label(corners[corner])}, held codes 0, 16 and 0, "
                        f"{run_name}", fontsize=8)
    figure.tight_layout(h_pad=0.1)
    figure.savefig(target)
    plt.close(figure)


# tables

def spread(values):
    values = [value for value in values if value is not None]
    return min(values), max(values)


def number(value, digits=3):
    if value is None:
        return ""
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for position, cell in enumerate(row):
            lines.append(f"   {'*' if position == 0 else ' '} - {cell}")
    return "\n".join(lines) + "\n"


def characteristic(name, conditions, values, unit, source, digits=3, typical=None):
    """One row: minimum, typical and maximum over the corners."""
    low, high = spread(values.values())
    typical = values.get("tt") if typical is None else typical
    return [name, conditions, number(low, digits), number(typical, digits), number(high, digits), unit, source]


# Rows read straight from one figure at each corner: label, conditions, run, bench, figure, scale, unit
FIGURE_ROWS = (
    ("noise, input-referred", "per sample, .noise estimate of each frozen state", "spec", "noise", "input_ff", 1.0,
     "fF rms"),
    ("noise at VOUT", "per sample, as above", "spec", "noise", "total_uv", 1e-3, "mV rms"),
    ("settling at the end of integrate", "500 kS/s, worst of three code transitions", "spec", "settle", "error_uv",
     1.0, "uV"),
    ("wake-up to the first sample within 2 mV", "EN to READY's sample, worse EN phase", "spec", "startup",
     "time_us", 1.0, "us"),
    ("active current, VDD", "converting at 500 kS/s", "characterize", "supply", "active_ua", 1.0, "uA"),
    ("power-down current, VDD and IREF", "EN low, worse of CLK running and stopped", "characterize", "supply",
     "sleep_na", 1.0, "nA"),
    ("wake-up charge, VDD and IREF", "EN to READY, worse EN phase", "characterize", "startup", "wake_charge_nc",
     1.0, "nC"),
    ("held output per volt of a VDD step", "code 8, 20 mV step in 100 ns, the conversion after it",
     "characterize", "psrr", "dvout_dvdd", 1.0, "V/V"),
    ("supply step rejection", "as above, error from the ratiometric change", "characterize", "psrr",
     "ratiometric_rejection_db", 1.0, "dB"),
    ("IREF pin voltage", "10 uA into IREF, awake", "characterize", "inputs", "iref_v", 1.0, "V"),
    ("IREF headroom left to the current source", "VDD minus the IREF pin voltage", "characterize", "inputs",
     "iref_headroom_v", 1.0, "V"),
)


def electrical_rows(spec_run, characterize_run, corners, names):
    spec, characterize = names
    rows = []
    vdd = {name: corners[name]["vdd"] for name in CORNERS}

    held = {name: sweep_held(spec_run, name) for name in CORNERS}
    fits = {name: linearity(held[name]) for name in CORNERS}
    cf = {name: figure(spec_run, "model", name, "cf_ff") for name in CORNERS}
    agnd = {name: figure(spec_run, "model", name, "agnd_v") for name in CORNERS}
    gain = {name: 1e3 * (vdd[name] - agnd[name]) / cf[name] for name in CORNERS}
    rows.append(characteristic("conversion gain, sensor to VOUT", "(VDD - AGND)/Cf, Cf from the block run",
                               gain, "mV/fF", f"model bench block runs, {spec}"))
    rows.append(characteristic("code step", "3.2 pF sensor, best-fit slope over 17 codes",
                               {name: 1e3 * fits[name][0] for name in CORNERS}, "mV", f"sweep, {spec}"))
    rows.append(characteristic("code step error against 25 mV x VDD/1.2 V", "",
                               {name: figure(spec_run, "sweep", name, "step_error_pct") for name in CORNERS},
                               "%", f"sweep, {spec}"))
    rows.append(characteristic("held output at code 0", "3.2 pF sensor",
                               {name: held[name][0] for name in CORNERS}, "V", f"sweep, {spec}"))
    rows.append(characteristic("held output at code 16", "3.2 pF sensor",
                               {name: held[name][-1] for name in CORNERS}, "V", f"sweep, {spec}"))
    for code in (0, 8, 16):
        ranges = {name: sensor_range_pf(held[name], gain[name], vdd[name], code) for name in CORNERS}
        rows.append([f"readable sensor at code {code}", "VOUT inside the output range, 0.17 V to VDD - 0.2 V, at every corner",
                     number(max(low for low, _ in ranges.values())), "",
                     number(min(high for _, high in ranges.values())), "pF", f"sweep, {spec}"])
    rows.append(characteristic("INL", "17 codes, largest, share of span",
                               {name: figure(spec_run, "sweep", name, "inl_pct") for name in CORNERS},
                               "%", f"sweep, {spec}", digits=2))
    rows.append(characteristic("INL", "17 codes, largest magnitude",
                               {name: float(np.max(np.abs(fits[name][1]))) for name in CORNERS},
                               "LSB", f"sweep, {spec}", digits=2))
    rows.append(characteristic("DNL", "16 steps, largest magnitude",
                               {name: float(np.max(np.abs(fits[name][2]))) for name in CORNERS},
                               "LSB", f"sweep, {spec}", digits=2))

    mean, sigma = offset_statistic(sample_figures(spec_run, "offset", "tt", "offset_mv"))
    rows.append(["offset at balance, mean magnitude", "code 8, 3.2 pF sensor, 30 mismatch samples, tt",
                 "", number(mean), "", "mV", f"offset, {spec}"])
    rows.append(["offset at balance, sigma", "as above", "", number(sigma), "", "mV", f"offset, {spec}"])
    for label, conditions, run, bench, figure_name, scale, unit in FIGURE_ROWS:
        folder, run_name = (spec_run, spec) if run == "spec" else (characterize_run, characterize)
        rows.append(characteristic(label, conditions,
                                   {name: scale * figure(folder, bench, name, figure_name) for name in CORNERS},
                                   unit, f"{bench}, {run_name}"))
    for pin in ("clk", "code", "en", "mode"):
        for level, conditions in (("vil", "lowest input where a gate it drives has a gain of -1"),
                                  ("vth", "the first gate's output crosses VDD/2"),
                                  ("vih", "highest input where a gate it drives has a gain of -1")):
            rows.append(characteristic(f"{pin.upper()} input, {level.upper()}", conditions,
                                       {name: figure(characterize_run, "inputs", name, f"{pin}_{level}_v")
                                        for name in CORNERS},
                                       "V", f"inputs, {characterize}"))
    return rows


TIMING = (
    ("VOUT valid after the CLK rise", "vout_valid_ns", "within 0.5 mV of the value 20 ns before the CLK fall, worst hold"),
    ("VOUT held after the CLK fall", "vout_held_ns", "still within 0.5 mV, so VOUT must be taken before the fall"),
    ("RST rise after the CLK rise", "clk_rise_to_rst_rise_ns", "reset starts once INT and SHE have fallen"),
    ("SHE fall after the CLK rise", "clk_rise_to_she_fall_ns", ""),
    ("INT fall after the CLK rise", "clk_rise_to_int_fall_ns", ""),
    ("RST fall after the CLK fall", "clk_fall_to_rst_fall_ns", ""),
    ("INT rise after the CLK fall", "clk_fall_to_int_rise_ns", "integrate starts"),
    ("READY after the CLK rise", "ready_after_clk_ns", ""),
    ("READY fall after EN falls", "ready_fall_ns", ""),
    ("supply current settled after EN falls", "powerdown_ns", "within 1 uA of its power-down level"),
)


def timing_rows(spec_run, characterize_run, names):
    spec, characterize = names
    rows = []
    ready = {name: [figure(characterize_run, "startup", name, f"ready_{phase}_us") for phase in ("early", "late")]
             for name in CORNERS}
    rows.append(["READY after EN rises", "either EN phase against CLK",
                 number(min(min(pair) for pair in ready.values())), number(max(ready["tt"])),
                 number(max(max(pair) for pair in ready.values())), "us", f"startup, {characterize}"])
    for label, figure_name, conditions in TIMING:
        values = {name: figure(characterize_run, "timing", name, figure_name) for name in CORNERS}
        rows.append(characteristic(label, conditions, values, "ns", f"timing, {characterize}"))

    rows.append(characteristic("held sample moved by a CODE change 100 ns after the CLK rise", "codes 0 to 16",
                               {name: figure(spec_run, "code_timing", name, "change_error_uv") for name in CORNERS},
                               "uV", f"code_timing, {spec}"))
    late = {name: max(figure(characterize_run, "code_late", name, f"{which}_50ns_uv") for which in ("held", "next"))
            for name in CORNERS}
    rows.append(characteristic("held samples moved by a CODE change 50 ns before the CLK fall",
                               "codes 0 to 16, the sample held and the next", late, "uV",
                               f"code_late, {characterize}"))
    return rows


def area_rows():
    from gibbous import area

    circuits = area.read_subcircuits(sorted(area.CELLS.glob("*.spice")))
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set, so the standard cells' sizes cannot be read")
    standard_cells = area.read_standard_cells(Path(os.environ["PDK_ROOT"]) / area.LEF)
    factor, rows = area.block_areas(circuits, standard_cells, area.read_drawn(area.GDS))
    table = [[block, f"{mim / 1e6:.4f}", f"{block_area / 1e6:.4f}", "drawn" if drawn else "estimate"]
             for block, _, mim, block_area, drawn in rows]
    table.append(["total", "", f"{sum(row[3] for row in rows) / 1e6:.3f}", ""])
    return factor, table


GENERATED = ".. Generated by python3 -m gibbous.datasheet (make datasheet); edit the generator, not this file.\n\n"
CHARACTERISTIC_HEADER = ["quantity", "conditions", "min", "typ (tt)", "max", "unit", "run"]
CHARACTERISTIC_WIDTHS = [22, 26, 8, 8, 8, 7, 21]


def write_tables(spec_run, characterize_run, corners, names, current_rows, folder):
    """The datasheet's generated tables, one file for each section that includes one."""
    spec, characterize = names
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tables = {}
    tables["electrical"] = list_table("", CHARACTERISTIC_HEADER,
                                      electrical_rows(spec_run, characterize_run, corners, names),
                                      widths=CHARACTERISTIC_WIDTHS)
    tables["timing"] = list_table("", CHARACTERISTIC_HEADER, timing_rows(spec_run, characterize_run, names),
                                  widths=CHARACTERISTIC_WIDTHS)

    rows = []
    for name, charge, ready, on_time, on_charge, active, sleep in current_rows:
        points = [average_current(on_time / interval, on_time, on_charge, sleep) for interval in (1e-3, 1.0)]
        rows.append([name, *(number(value) for value in (charge * 1e9, ready * 1e6, on_time * 1e6, on_charge * 1e9,
                                                         sleep * 1e9, points[0] * 1e6, points[1] * 1e6))])
    tables["current"] = (list_table("", ["corner", "wake charge, EN to READY (nC)", "READY after EN (us)",
                                         "time awake (us)", "charge per wake-up (nC)", "power-down (nA)",
                                         "average at 1 ms (uA)", "average at 1 s (uA)"], rows)
                         + f"\nWake charge and READY delay from startup, active and power-down currents from "
                           f"supply, both in {characterize}.\n")

    factor, table = area_rows()
    tables["area"] = (list_table("", ["block", "MIM at the drawn pitch (mm2)", "area (mm2)", "source"], table)
                      + f"\nThe drawn core's transistors take {factor:.1f} times their own footprint once placed "
                        "and routed, and the estimate applies that factor to the transistors of the blocks not "
                        "yet drawn (make area).\n")
    for name, text in tables.items():
        (folder / f"{name}.rst").write_text(GENERATED + text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=SPEC_RUN, help="spec folder of a signoff run")
    parser.add_argument("--spec-name", default="the last signoff run")
    parser.add_argument("--characterize", type=Path, default=CHARACTERIZE_RUN, help="make characterize's folder")
    parser.add_argument("--characterize-name", default="the last make characterize")
    parser.add_argument("--doc", type=Path, default=DOC)
    arguments = parser.parse_args(argv)
    pyplot()
    for folder in (arguments.spec, arguments.characterize):
        if not folder.is_dir():
            raise ValueError(f"{folder}: no such run folder")

    corners = read_corners()
    names = (arguments.spec_name, arguments.characterize_name)
    plot_held_output(arguments.spec, corners, arguments.doc / "held_output.png", arguments.spec_name)
    plot_linearity(arguments.spec, corners, arguments.doc / "linearity.png", arguments.spec_name)
    plot_bridge_output(arguments.spec, corners, arguments.doc / "bridge_output.png", arguments.spec_name)
    plot_timing(arguments.characterize, corners, arguments.doc / "timing.png", arguments.characterize_name)
    current_rows = plot_average_current(arguments.spec, arguments.characterize, corners,
                                        arguments.doc / "supply_current.png", arguments.characterize_name)
    write_tables(arguments.spec, arguments.characterize, corners, names, current_rows, arguments.doc / "tables")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
