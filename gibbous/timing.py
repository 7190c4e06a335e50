"""Timing figures of one wake, three held samples and a power-down, from the macro's waveforms."""

import os

import numpy as np

from gibbous import post
from gibbous.startup import edges

COLUMNS = ("time", "clk", "en", "rst", "int", "she", "vout", "ready", "supply_ua", "vdd")
VECTORS = ("time", "v(clk)", "v(en)", "v(xdut.xcore.rst)", "v(xdut.xcore.int)", "v(xdut.xcore.she)",
           "v(vout)", "v(ready)", "supply_ua", "v(vdd)")
EDGES_FILE = "timing_edges.txt"
DIAGRAM_FILE = "timing_diagram.txt"

# VOUT counts as steady within this of its value at the read instant
TOLERANCE = 0.5e-3
# the ADC reads VOUT this long before the CLK fall
LEAD = 20e-9
# a phase edge must follow its CLK edge within this
PHASE_WINDOW = 100e-9
# clock edges this close to EN's fall are left to the power-down figures
EN_MARGIN = 100e-9
POWERDOWN_UA = 1.0
# points this far before and after a CLK edge are left out of the power-down current
EDGE_GUARD = 20e-9
SPIKE_GUARD = 50e-9
# the power-down current is the mean of the run's last 100 ns, which must agree within
# 0.1 uA with the mean 500 ns earlier
FLOOR_SPAN = 100e-9
SETTLE_SPAN = 500e-9
SETTLED_UA = 0.1

# phase edges that follow each CLK edge, as (net, direction) for a rise and for a fall
PHASES_AFTER_RISE = (("she", -1), ("int", -1), ("rst", 1))
PHASES_AFTER_FALL = (("rst", -1), ("int", 1), ("she", 1))


def read_waves(folder, name=EDGES_FILE):
    """Columns of a waveform file written with its vector names on the first line."""
    path = os.path.join(folder, name)
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(header) != len(COLUMNS) or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{name}: {data.shape[1]} columns, expected {len(COLUMNS)}")
    if tuple(header) != VECTORS:
        raise ValueError(f"{name}: columns {' '.join(header)}, expected {' '.join(VECTORS)}")
    if data.shape[0] < 2:
        raise ValueError(f"{name}: fewer than two time points")
    waves = dict(zip(COLUMNS, data.T))
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name}: a point is not a number")
    if np.any(np.diff(waves["time"]) <= 0):
        raise ValueError(f"{name}: times must rise")
    return waves


def edge_times(times, signal, threshold, direction):
    found, directions = edges(times, signal, threshold)
    return found[directions == direction]


def first_after(candidates, time, window=np.inf):
    later = candidates[(candidates > time) & (candidates <= time + window)]
    if later.size == 0:
        return None
    return float(later[0])


def exit_time(times, values, reference, start, stop, tolerance=TOLERANCE, last=False):
    """First (or last) time in [start, stop] at which |values - reference| crosses the tolerance.

    With last=False, the first time the error grows past the tolerance after start; with
    last=True, the last time it falls back within the tolerance before stop. None if it never
    crosses.
    """
    inside = (times >= start) & (times <= stop)
    span_times = times[inside]
    error = np.abs(values[inside] - reference)
    if span_times.size < 2:
        raise ValueError(f"fewer than two points from {start * 1e6:.4g} us to {stop * 1e6:.4g} us")
    outside = error > tolerance
    if last:
        if outside[-1]:
            raise ValueError(f"VOUT is still {error[-1] * 1e3:.3g} mV away at {stop * 1e6:.4g} us")
        index = np.nonzero(outside)[0]
        if index.size == 0:
            return None
        i = index[-1]
    else:
        if outside[0]:
            raise ValueError(f"VOUT is already {error[0] * 1e3:.3g} mV away at {start * 1e6:.4g} us")
        index = np.nonzero(outside)[0]
        if index.size == 0:
            return None
        i = index[0] - 1
    high, low = (error[i], error[i + 1]) if last else (error[i + 1], error[i])
    fraction = (high - tolerance) / (high - low) if last else (tolerance - low) / (high - low)
    return float(span_times[i] + fraction * (span_times[i + 1] - span_times[i]))


def held_output_times(times, vout, rises, falls, enable_fall, tolerance=TOLERANCE, lead=LEAD):
    """VOUT valid after each CLK rise and held after each CLK fall, in seconds.

    A hold runs from a CLK rise to the next fall. VOUT is valid from the last time it enters
    the tolerance around its value at the read instant (lead before the fall), and held until
    it first leaves it after that instant. Holds count up to EN's fall, and a hold's time after
    the fall counts only if EN stays high until the next CLK rise.
    """
    valid, held = [], []
    for rise in rises:
        fall = first_after(falls, rise)
        if fall is None or fall > enable_fall:
            continue
        read = fall - lead
        reference = float(np.interp(read, times, vout))
        entered = exit_time(times, vout, reference, rise, read, tolerance, last=True)
        valid.append(0.0 if entered is None else entered - rise)
        next_rise = first_after(rises, fall)
        if next_rise is None or next_rise > enable_fall:
            continue
        left = exit_time(times, vout, reference, read, next_rise, tolerance)
        if left is None:
            raise ValueError(f"VOUT stays within {tolerance * 1e3:.3g} mV through the low half "
                             f"after {fall * 1e6:.4g} us")
        held.append(left - fall)
    if not valid or not held:
        raise ValueError("no whole hold between READY's rise and EN's fall")
    return valid, held


def phase_delays(times, waves, threshold, rises, falls, window=PHASE_WINDOW):
    """Largest delay from a CLK edge to each phase edge that follows it, by phase edge name."""
    delays = {}
    for clock_edges, phases, clock_name in ((rises, PHASES_AFTER_RISE, "rise"),
                                            (falls, PHASES_AFTER_FALL, "fall")):
        if clock_edges.size == 0:
            raise ValueError(f"no CLK {clock_name} while the phases run")
        for net, direction in phases:
            edges = edge_times(times, waves[net], threshold, direction)
            name = f"clk_{clock_name}_to_{net}_{'rise' if direction > 0 else 'fall'}_ns"
            found = []
            for clock in clock_edges:
                edge = first_after(edges, clock, window)
                if edge is None:
                    raise ValueError(f"{net.upper()} has no {'rise' if direction > 0 else 'fall'} "
                                     f"within {window * 1e9:.3g} ns of the CLK {clock_name} at "
                                     f"{clock * 1e6:.4g} us")
                found.append(edge - clock)
            delays[name] = max(found) * 1e9
    return delays


def powerdown_time(times, supply_ua, enable_fall, clock_edges, limit=POWERDOWN_UA):
    """Seconds from EN's fall until the VDD current stays within the limit of its final level.

    The final level is the mean over the last FLOOR_SPAN of the run, and it must agree with the
    mean one SETTLE_SPAN earlier. Points near each CLK edge are left out, because the
    sequencer's clock input draws a short spike there. Returns the time and the final level.
    """
    near_edge = np.zeros(times.size, dtype=bool)
    for edge in clock_edges:
        near_edge |= (times >= edge - EDGE_GUARD) & (times <= edge + SPIKE_GUARD)
    kept = (times >= enable_fall) & ~near_edge
    span_times, current = times[kept], supply_ua[kept]
    end = times[-1]
    last = span_times >= end - FLOOR_SPAN
    before = (span_times >= end - SETTLE_SPAN - FLOOR_SPAN) & (span_times < end - SETTLE_SPAN)
    if not (last.any() and before.any()):
        raise ValueError("the run ends too soon after EN's fall to find the power-down current")
    floor = float(current[last].mean())
    drift = floor - float(current[before].mean())
    if abs(drift) > SETTLED_UA:
        raise ValueError(f"the power-down current still moves by {drift:.3g} uA in the last "
                         f"{SETTLE_SPAN * 1e9:.3g} ns")
    excess = current - floor
    above = excess > limit
    if not above[0]:
        raise ValueError(f"VDD current is already within {limit:.3g} uA of its final level when EN falls")
    i = np.nonzero(above)[0][-1]
    fraction = (excess[i] - limit) / (excess[i] - excess[i + 1])
    return float(span_times[i] + fraction * (span_times[i + 1] - span_times[i]) - enable_fall), floor


def timing_figures(waves):
    times = waves["time"]
    supply = float(np.median(waves["vdd"]))
    if supply <= 0:
        raise ValueError(f"VDD of {supply} V")
    threshold = supply / 2

    en_rises = edge_times(times, waves["en"], threshold, 1)
    en_falls = edge_times(times, waves["en"], threshold, -1)
    if en_rises.size != 1 or en_falls.size != 1 or en_falls[0] < en_rises[0]:
        raise ValueError(f"EN rises {en_rises.size} and falls {en_falls.size} times, expected once each")
    enable_rise, enable_fall = float(en_rises[0]), float(en_falls[0])
    ready_rises = edge_times(times, waves["ready"], threshold, 1)
    ready_falls = edge_times(times, waves["ready"], threshold, -1)
    if ready_rises.size != 1 or not enable_rise < ready_rises[0] < enable_fall:
        raise ValueError(f"READY rises {ready_rises.size} times, expected once while EN is high")
    ready_rise = float(ready_rises[0])
    ready_fall = first_after(ready_falls, enable_fall, 1e-6)
    if ready_fall is None:
        raise ValueError("READY does not fall within 1 us of EN's fall")

    clock_rises = edge_times(times, waves["clk"], threshold, 1)
    clock_falls = edge_times(times, waves["clk"], threshold, -1)
    ready_clock = clock_rises[clock_rises < ready_rise]
    if ready_clock.size == 0:
        raise ValueError("no CLK rise before READY's")
    first_rise = float(ready_clock[-1])
    rises = clock_rises[(clock_rises >= first_rise) & (clock_rises < enable_fall - EN_MARGIN)]
    falls = clock_falls[(clock_falls >= first_rise) & (clock_falls < enable_fall - EN_MARGIN)]

    figures = {
        "ready_after_en_us": (ready_rise - enable_rise) * 1e6,
        "ready_after_clk_ns": (ready_rise - first_rise) * 1e9,
        "ready_fall_ns": (ready_fall - enable_fall) * 1e9,
    }
    valid, held = held_output_times(times, waves["vout"], rises, clock_falls, enable_fall)
    figures["vout_valid_ns"] = max(valid) * 1e9
    figures["vout_held_ns"] = min(held) * 1e9
    figures.update(phase_delays(times, waves, threshold, rises, falls))

    seconds, floor = powerdown_time(times, waves["supply_ua"], enable_fall,
                                    np.concatenate([clock_rises, clock_falls]))
    figures["powerdown_ns"] = seconds * 1e9
    figures["powerdown_floor_ua"] = floor
    return figures


def folder_figures(folder):
    # the diagram file is the run's other product and must be there and whole
    figures = {"diagram_points": read_waves(folder, DIAGRAM_FILE)["time"].size}
    figures.update(timing_figures(read_waves(folder)))
    return figures


if __name__ == "__main__":
    post.run("timing", folder_figures)
