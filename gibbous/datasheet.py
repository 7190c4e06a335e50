"""Datasheet plots from the last signoff run: held output against code and against the bridge's Rs, and average current against sample interval."""

import os
import re
import sys

import numpy as np

RUN = os.path.join("build", "signoff", "gibbous_cap", "spec")
CORNERS = ("tt", "slow_cold", "fast_hot")
CURRENT_CORNERS = ("tt", "fast_hot")

# From EN to the first sample that READY marks, at the worst phase of EN against CLK
WAKE_SECONDS = 8e-6

# The AGND precharge divider draws about 240 uA for 1.5 us at each wake-up
# (gc_agnd one-block bench, schematic), on top of the converting current.
PRECHARGE_COULOMBS = 240e-6 * 1.5e-6

# The supply bench's active figure is VDD alone, so the reference current into IREF
# is added for the time awake. In power-down the sleep figure already holds IREF.
REFERENCE_AMPS = 10e-6

INTERVALS = np.logspace(np.log10(20e-6), 0, 61)


def average_current(active, sleep, interval, wake=WAKE_SECONDS, precharge=PRECHARGE_COULOMBS,
                    reference=REFERENCE_AMPS):
    """Average current in A from VDD and IREF when the macro wakes, takes one sample and sleeps again every interval."""
    interval = np.asarray(interval, dtype=float)
    if active <= 0 or sleep < 0 or reference < 0 or np.any(interval < wake):
        raise ValueError(f"bad current inputs: active {active}, sleep {sleep}, reference {reference}, "
                         f"shortest interval {interval.min()}")
    on_charge = (active + reference) * wake + precharge
    return sleep + (on_charge - sleep * wake) / interval


def read_figure(log, name):
    with open(log) as handle:
        found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", handle.read(), re.MULTILINE)
    if not found:
        raise ValueError(f"{log}: no {name}")
    return float(found[-1])


def read_samples(path):
    values = np.loadtxt(path, ndmin=2)[:, -1]
    if values.shape != (17,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: expected 17 held samples")
    return values


def plot_held_output(run, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        held = read_samples(os.path.join(run, "sweep", corner, "sweep_samples.txt"))
        axes.plot(np.arange(17), held, marker="o", markersize=3, label=corner)
    axes.set_xlabel("CODE (reference 2.8 pF + CODE x 50 fF)")
    axes.set_ylabel("held VOUT (V)")
    axes.set_title("3.2 pF sensor, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def read_bridge(path):
    """Code, Rs in kohm and held sample of each bridge read."""
    from gibbous import bridge

    return bridge.read_samples(path)


def plot_bridge_output(run, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        codes, rs_kohm, held = read_bridge(os.path.join(run, "bridge", corner, "bridge_samples.txt"))
        for code, marker in ((0, "o"), (16, "s")):
            chosen = codes == code
            if not np.any(chosen):
                raise ValueError(f"{corner}: no bridge read at code {code}")
            axes.plot(rs_kohm[chosen], held[chosen], marker=marker, markersize=3, color=colour,
                      label=f"{corner}, code {code}")
    axes.set_xlabel("Rs (kohm), Rr = 22 kohm")
    axes.set_ylabel("held VOUT (V)")
    axes.set_title("bridge mode, 5 pF on BRG, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_supply_current(run, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    rows = []
    for corner in CURRENT_CORNERS:
        log = os.path.join(run, "supply", corner, "run.log")
        active = read_figure(log, "active_ua") * 1e-6
        sleep = read_figure(log, "sleep_na") * 1e-9
        current = average_current(active, sleep, INTERVALS)
        axes.loglog(INTERVALS, current * 1e6, label=corner)
        rows.append((corner, active, sleep, average_current(active, sleep, [20e-6, 1e-3, 1.0])))
    axes.set_xlabel("sample interval (s)")
    axes.set_ylabel("average current, VDD and IREF (uA)")
    axes.set_title("one sample per wake-up")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return rows


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else RUN
    plot_held_output(run, os.path.join("doc", "held_output.png"))
    plot_bridge_output(run, os.path.join("doc", "bridge_output.png"))
    for corner, active, sleep, points in plot_supply_current(run, os.path.join("doc", "supply_current.png")):
        print(f"{corner}: active {active * 1e6:.1f} uA plus {REFERENCE_AMPS * 1e6:.0f} uA into IREF, "
              f"sleep {sleep * 1e9:.1f} nA, average at 20 us, 1 ms, 1 s: "
              + ", ".join(f"{value * 1e6:.4g} uA" for value in points))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
