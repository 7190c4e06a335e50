"""Settling at 500 kS/s: each read against the same conversion with its phase lengthened, less the leakage ramp."""

import os
import sys

import numpy as np

EDGE = 2e-9
PHASE = 1e-6
LENGTHENED = 4e-6
# Analog ground recovers from each integrate edge with a time constant near 0.9 us, which
# VINT carries about seven times over, so its ramp is fitted only from 6 us into the phase.
INTEGRATE_FIT_FROM = 6e-6
HOLD_FIT_FROM = 3e-6
FIT_GUARD = 20e-9
FIT_POINTS = 401
HOLD_READ = 20e-9
RANGE_BOTTOM = 0.17
RANGE_HEADROOM = 0.20
SIGNALS = ("clock", "vint", "vout", "cf_voltage", "cf_current")
# the bridge bench also writes BRG, whose kick the plates leave at the end of each reset half
BRIDGE_SIGNALS = SIGNALS + ("brg",)

# Lengthened phases in the order that each deck runs them. A history read follows
# conversions whose sensor is beyond the range at the named end.
BENCHES = {
    "settle": {
        "integrate": ("0_after_0", "16_after_0", "0_after_16"),
        "hold": ("16_after_0", "0_after_16"),
        "clipped": (None, None, None),
    },
    "history": {
        "integrate": ("after_low", "after_high"),
        "hold": (),
        "clipped": ("low", "high"),
    },
    "bridge_settle": {
        "integrate": ("16_after_0", "0_after_16"),
        "hold": ("16_after_0", "0_after_16"),
        "clipped": (None, None),
    },
}


def read_wave(path, signals=SIGNALS):
    """Columns of a wrdata file of the signals, each with its own time column."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(signals):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(signals)}")
    if data.shape[0] < 1000:
        raise ValueError(f"{path}: only {data.shape[0]} time points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: the signals do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    wave = {"time": time}
    for index, name in enumerate(signals):
        wave[name] = data[:, 2 * index + 1]
    return wave


def clock_edges(time, clock, vdd):
    """Start times of the CLK source's rising and falling edges."""
    high = clock > vdd / 2
    rises, falls = [], []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        before, after = clock[index] - vdd / 2, clock[index + 1] - vdd / 2
        crossing = time[index] + (time[index + 1] - time[index]) * before / (before - after)
        (rises if high[index + 1] else falls).append(crossing - EDGE / 2)
    return np.array(rises), np.array(falls)


def lengthened_phases(starts, ends):
    """(start, end) of every phase from a start edge to the next end edge that lasts over LENGTHENED."""
    phases = []
    for start in starts:
        later = ends[ends > start]
        if later.size and later[0] - start > LENGTHENED:
            phases.append((float(start), float(later[0])))
    return phases


def settled_error(time, wave, start, end, nominal, fit_from):
    """Reading at the nominal instant less the ramp fitted late in the lengthened phase, taken back to it.

    Returns the reading, the error, the ramp's slope in V/s, and how far apart the settled values
    from the two halves of the fit window lie, which stays small only if settling was over."""
    if not start < nominal < start + fit_from:
        raise ValueError(f"nominal instant {nominal * 1e6:.4g} us not ahead of its phase's ramp fit")
    if end - FIT_GUARD - (start + fit_from) < 0.5e-6:
        raise ValueError(f"phase from {start * 1e6:.4g} us too short for the ramp fit")
    if time[0] > start or time[-1] < end:
        raise ValueError(f"phase from {start * 1e6:.4g} us not within the run")
    grid = np.linspace(start + fit_from, end - FIT_GUARD, FIT_POINTS) - nominal
    values = np.interp(grid + nominal, time, wave)
    slope, settled = np.polyfit(grid, values, 1)
    middle = FIT_POINTS // 2
    early = np.polyfit(grid[:middle + 1], values[:middle + 1], 1)[1]
    late = np.polyfit(grid[middle:], values[middle:], 1)[1]
    reading = float(np.interp(nominal, time, wave))
    return reading, reading - float(settled), float(slope), float(early - late)


def capacitance(time, voltage, current):
    """Capacitance of the bench copy of Cf from its charge over the ramp; the source's current is negative."""
    swing = voltage[-1] - voltage[0]
    if swing < 0.5:
        raise ValueError(f"Cf ramp swings {swing:.3g} V")
    charge = -np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    value = charge / swing
    if not 0.5e-12 < value < 2e-12:
        raise ValueError(f"Cf of {value * 1e12:.4g} pF")
    return float(value)


def figures(wave, vdd, bench):
    cases = BENCHES[bench]
    if bench == "bridge_settle" and "brg" not in wave:
        raise ValueError("the bridge record has no BRG waveform")
    time = wave["time"]
    rises, falls = clock_edges(time, wave["clock"], vdd)
    integrates = lengthened_phases(falls, rises)
    holds = lengthened_phases(rises, falls)
    if len(integrates) != len(cases["integrate"]) or len(holds) != len(cases["hold"]):
        raise ValueError(f"{len(integrates)} lengthened integrate and {len(holds)} lengthened hold halves, "
                         f"expected {len(cases['integrate'])} and {len(cases['hold'])}")
    feedback = capacitance(time, wave["cf_voltage"], wave["cf_current"])
    result = {"cf_pf": feedback * 1e12}
    errors, leaks, spreads, kicks = [], [], [], []

    for name, clipped, (fall, rise) in zip(cases["integrate"], cases["clipped"], integrates):
        level, error, slope, spread = settled_error(time, wave["vint"], fall, rise, fall + PHASE,
                                                    INTEGRATE_FIT_FROM)
        if clipped:
            held = float(np.interp(fall - HOLD_READ, time, wave["vout"]))
            beyond = held < RANGE_BOTTOM if clipped == "low" else held > vdd - RANGE_HEADROOM
            if not beyond:
                raise ValueError(f"{name}: the held sample before it is {held:.4g} V, not clipped {clipped}")
            if not RANGE_BOTTOM < level < vdd - RANGE_HEADROOM:
                raise ValueError(f"{name}: VINT ends integrate at {level:.4g} V, outside the range")
            result[f"vout_clipped_{clipped}_v"] = held
        # current into INM, which the OTA takes out through Cf
        leak = -feedback * slope
        result[f"vint_{name}_v"] = level
        result[f"error_{name}_uv"] = error * 1e6
        result[f"leak_inm_{name}_na"] = leak * 1e9
        errors.append(abs(error))
        leaks.append(abs(leak))
        spreads.append(abs(spread))

    hold_errors = []
    for name, (rise, fall) in zip(cases["hold"], holds):
        _, error, slope, spread = settled_error(time, wave["vout"], rise, fall, rise + PHASE - HOLD_READ,
                                                HOLD_FIT_FROM)
        result[f"hold_error_{name}_uv"] = error * 1e6
        # V/s reads as uV/us
        result[f"hold_drift_{name}_uv_per_us"] = slope
        hold_errors.append(abs(error))
        spreads.append(abs(spread))
        if bench == "bridge_settle":
            kick = bridge_kick(time, wave["brg"], rise, fall)
            result[f"brg_kick_{name}_uv"] = kick * 1e6
            kicks.append(abs(kick))

    worst = "recovery_error_uv" if bench == "history" else "error_uv"
    result[worst] = max(errors) * 1e6
    result["leak_inm_na"] = max(leaks) * 1e9
    result["fit_spread_uv"] = max(spreads) * 1e6
    if hold_errors:
        result["hold_error_uv"] = max(hold_errors) * 1e6
    if kicks:
        result["brg_kick_uv"] = max(kicks) * 1e6
    return result


def bridge_kick(time, brg, rise, fall):
    """BRG where a 500 kS/s reset half would end and the plates would be sampled, less BRG at the
    end of the same reset half lengthened, where it has settled with the plates on it."""
    if time[0] > rise or time[-1] < fall:
        raise ValueError(f"phase from {rise * 1e6:.4g} us not within the run")
    sampled = float(np.interp(rise + PHASE, time, brg))
    settled = float(np.interp(fall - FIT_GUARD, time, brg))
    return sampled - settled


def main(arguments):
    bench = arguments[0] if arguments else "settle"
    if bench not in BENCHES or len(arguments) > 1:
        raise ValueError(f"unknown arguments {arguments}")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    signals = BRIDGE_SIGNALS if bench == "bridge_settle" else SIGNALS
    wave = read_wave(os.path.join(folder, f"{bench}_wave.txt"), signals)
    for name, value in figures(wave, vdd, bench).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
