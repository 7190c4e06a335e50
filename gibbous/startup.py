"""Wake-up time to the first held sample that READY marks, and the settling of analog ground after EN."""

import os
import sys

import numpy as np

TOLERANCE = 2e-3
PHASES = ("early", "late")
LOW = 0.1
HIGH = 0.9

GROUND_TOLERANCE = 0.3e-3
GROUND_NETS = ("agnd", "agndq")
# half ends are read this long before each RST edge, ahead of the plate and switch kicks
LEAD = 20e-9


def wake_time(enable_time, supply, sample_times, samples, ready_levels, tolerance=TOLERANCE):
    """Seconds from EN to the first sample with READY high, and that sample less the last one."""
    sample_times = np.asarray(sample_times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    ready_levels = np.asarray(ready_levels, dtype=float)
    if not (sample_times.ndim == 1 and sample_times.shape == samples.shape == ready_levels.shape
            and samples.size >= 2):
        raise ValueError("sample times, samples and READY levels must be three equal lists of two or more")
    columns = np.concatenate([sample_times, samples, ready_levels, [enable_time, supply]])
    if not np.all(np.isfinite(columns)):
        raise ValueError("a record is not a number")
    if supply <= 0:
        raise ValueError(f"VDD of {supply} V")
    if np.any(np.diff(sample_times) <= 0) or sample_times[0] <= enable_time:
        raise ValueError("samples must follow EN in time order")

    # READY is read 20 ns before a CLK fall and switches only at a rise, so it sits at a rail
    high = ready_levels > HIGH * supply
    low = ready_levels < LOW * supply
    between = ~(high | low)
    if np.any(between):
        index = np.argmax(between)
        raise ValueError(f"READY at {ready_levels[index]:.3g} V at {sample_times[index] * 1e6:.4g} us, "
                         "between its levels")
    if not np.any(high):
        raise ValueError("READY never rises")
    first = int(np.argmax(high))
    if not np.all(high[first:]):
        index = first + int(np.argmax(~high[first:]))
        raise ValueError(f"READY falls again before {sample_times[index] * 1e6:.4g} us")
    if first == samples.size - 1:
        raise ValueError("READY rises only at the last sample, which leaves no settled value to compare")

    error = samples[first] - samples[-1]
    if abs(error) > tolerance:
        raise ValueError(f"the first sample that READY marks, at {sample_times[first] * 1e6:.4g} us, "
                         f"is {error * 1e3:.3g} mV from settled")
    return float(sample_times[first] - enable_time), float(error)


def edges(times, signal, threshold):
    """Times at which a signal crosses a threshold, and +1 for a rise or -1 for a fall."""
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    crossings = times[index] + fraction * (times[index + 1] - times[index])
    return crossings, np.where(above[index + 1], 1, -1)


def checked_waves(enable_time, supply, times, *waves):
    """Time and waveforms as arrays, of equal length, finite, in time order and around EN."""
    times = np.asarray(times, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if not (times.ndim == 1 and times.size >= 2 and all(wave.shape == times.shape for wave in waves)):
        raise ValueError(f"times and {len(waves)} waveforms must be equal lists of two or more")
    if not np.all(np.isfinite(np.concatenate([times, *waves, [enable_time, supply]]))):
        raise ValueError("a waveform point is not a number")
    if supply <= 0:
        raise ValueError(f"VDD of {supply} V")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    if not times[0] <= enable_time < times[-1]:
        raise ValueError("EN is outside the waveform")
    return times, *waves


def ground_settling(enable_time, supply, times, values, reset, tolerance=GROUND_TOLERANCE, lead=LEAD):
    """Seconds from EN until one analog-ground net stays within tolerance of its final value.

    Up to the end of the first auto-zero (the first RST fall after EN) every time point counts.
    After it the plates kick the net at each phase edge, so we judge only the end of each half,
    just before each RST edge. The final value is the mean of the last two half ends, and the
    drift is that less the mean of the two before. Also returns the final value, the drift and
    the seconds from EN to the end of the first auto-zero.
    """
    times, values, reset = checked_waves(enable_time, supply, times, values, reset)
    crossings, directions = edges(times, reset, supply / 2)
    after = crossings > enable_time
    crossings, directions = crossings[after], directions[after]
    falls = np.nonzero(directions < 0)[0]
    if falls.size == 0:
        raise ValueError("RST never falls after EN")
    first = falls[0]
    ends = crossings[first + 1:] - lead
    if ends.size < 4:
        raise ValueError(f"{ends.size} half ends after the first auto-zero, at least 4 needed")
    samples = np.interp(ends, times, values)
    final = samples[-2:].mean()
    drift = final - samples[-4:-2].mean()
    if abs(drift) > tolerance / 3:
        raise ValueError(f"drifts by {drift * 1e6:.3g} uV in the last conversion")

    autozero = crossings[first] - lead
    quiet = (times >= enable_time) & (times <= autozero)
    quiet_times = np.append(times[quiet], autozero)
    quiet_error = np.abs(np.append(values[quiet], np.interp(autozero, times, values)) - final)
    if quiet_error[0] <= tolerance:
        raise ValueError("already settled at EN, though the bench starts it discharged")

    outside = np.nonzero(np.abs(samples - final) > tolerance)[0]
    if outside.size:
        settled = ends[outside[-1] + 1]
    else:
        last = np.nonzero(quiet_error > tolerance)[0][-1]
        if last == quiet_error.size - 1:
            settled = ends[0]
        else:
            high, low = quiet_error[last], quiet_error[last + 1]
            step = quiet_times[last + 1] - quiet_times[last]
            settled = quiet_times[last] + (high - tolerance) / (high - low) * step
    return float(settled - enable_time), float(final), float(drift), float(autozero - enable_time)


def read_waves(folder, phase, kind, columns):
    """Time and the named columns of one phase's waveform file, startup_PHASE_KIND.txt."""
    name = f"startup_{phase}_{kind}.txt"
    data = np.loadtxt(os.path.join(folder, name), ndmin=2)
    if data.shape[1] != len(columns) + 1 or data.shape[0] < 2:
        raise ValueError(f"{name}: {data.shape[1]} columns, expected time, {', '.join(columns[:-1])} and "
                         f"{columns[-1]}")
    return tuple(data.T)


def read_ground(folder, phase):
    return read_waves(folder, phase, "ground", ("AGND", "AGNDQ", "RST"))


def read_supply(folder, phase):
    """Time, the currents of the VDD and IREF sources, and READY."""
    return read_waves(folder, phase, "supply", ("VDD current", "IREF current", "READY"))


def wake_charge(enable_time, supply, times, vdd_current, iref_current, ready):
    """Seconds from EN to READY's rise through VDD/2, and the charge drawn from VDD plus the
    charge into IREF over that time.

    The currents are signed as ngspice gives those of the bench's sources, so the VDD source's
    is negative while it supplies the macro and the IREF source's positive while it feeds the pin.
    """
    times, vdd_current, iref_current, ready = checked_waves(enable_time, supply, times, vdd_current, iref_current,
                                                            ready)
    if np.interp(enable_time, times, ready) > supply / 2:
        raise ValueError("READY is already high at EN")

    crossings, directions = edges(times, ready, supply / 2)
    rises = crossings[(directions > 0) & (crossings > enable_time)]
    if rises.size == 0:
        raise ValueError("READY never rises after EN")
    rise = rises[0]

    inside = (times > enable_time) & (times < rise)
    grid = np.concatenate([[enable_time], times[inside], [rise]])
    current = np.interp(grid, times, iref_current - vdd_current)
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid))
    return float(rise - enable_time), float(charge)


def first_marked_sample(sample_times, samples, ready_levels, supply):
    """Time and value of the first sample that READY marks, however far from settled."""
    sample_times = np.asarray(sample_times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    ready_levels = np.asarray(ready_levels, dtype=float)
    if not (sample_times.shape == samples.shape == ready_levels.shape and samples.size >= 1):
        raise ValueError("sample times, samples and READY levels must be three equal lists")
    if not np.all(np.isfinite(np.concatenate([sample_times, samples, ready_levels, [supply]]))):
        raise ValueError("a record is not a number")
    high = ready_levels > HIGH * supply
    between = ~high & (ready_levels >= LOW * supply)
    if np.any(between):
        index = int(np.argmax(between))
        raise ValueError(f"READY at {ready_levels[index]:.3g} V at {sample_times[index] * 1e6:.4g} us, "
                         "between its levels")
    if not np.any(high):
        raise ValueError("READY never rises")
    first = int(np.argmax(high))
    return float(sample_times[first]), float(samples[first])


def read_phase(folder, phase, prefix="startup"):
    """EN time, VDD, and the sample times, samples and READY levels of one phase's file."""
    name = f"{prefix}_{phase}.txt"
    data = np.loadtxt(os.path.join(folder, name), ndmin=2)
    values = data[:, -1]
    if values.size < 8 or (values.size - 2) % 3:
        raise ValueError(f"{name}: {values.size} values, expected EN time, VDD and three for each of "
                         "two or more samples")
    return values[0], values[1], values[2::3], values[3::3], values[4::3]


def startup_figures(folder):
    figures = {}
    for phase in PHASES:
        try:
            seconds, error = wake_time(*read_phase(folder, phase))
        except ValueError as problem:
            raise ValueError(f"EN {phase}: {problem}") from problem
        figures[f"time_{phase}_us"] = seconds * 1e6
        figures[f"error_{phase}_mv"] = error * 1e3
    times = [figures[f"time_{phase}_us"] for phase in PHASES]
    figures["time_us"] = max(times)
    figures["time_best_us"] = min(times)

    for phase in PHASES:
        enable_time, supply = read_phase(folder, phase)[:2]
        times, *nets, reset = read_ground(folder, phase)
        for net, values in zip(GROUND_NETS, nets):
            try:
                seconds, final, drift, autozero = ground_settling(enable_time, supply, times, values, reset)
            except ValueError as problem:
                raise ValueError(f"EN {phase}, {net.upper()}: {problem}") from problem
            figures[f"{net}_settle_{phase}_us"] = seconds * 1e6
            figures[f"{net}_final_{phase}_v"] = final
            figures[f"{net}_drift_{phase}_uv"] = drift * 1e6
        figures[f"autozero_{phase}_us"] = autozero * 1e6
    for net in GROUND_NETS:
        figures[f"{net}_settle_us"] = max(figures[f"{net}_settle_{phase}_us"] for phase in PHASES)

    for phase in PHASES:
        enable_time, supply = read_phase(folder, phase)[:2]
        try:
            seconds, charge = wake_charge(enable_time, supply, *read_supply(folder, phase))
        except ValueError as problem:
            raise ValueError(f"EN {phase}, wake charge: {problem}") from problem
        figures[f"ready_{phase}_us"] = seconds * 1e6
        figures[f"wake_charge_{phase}_nc"] = charge * 1e9
    figures["wake_charge_nc"] = max(figures[f"wake_charge_{phase}_nc"] for phase in PHASES)
    return figures


def bridge_figures(folder):
    """Wake-up with the bridge connected at both EN phases, and the first marked sample with BRG open."""
    figures = {}
    for phase in PHASES:
        try:
            seconds, error = wake_time(*read_phase(folder, phase, "bridge_startup"))
        except ValueError as problem:
            raise ValueError(f"bridge, EN {phase}: {problem}") from problem
        figures[f"time_{phase}_us"] = seconds * 1e6
        figures[f"error_{phase}_mv"] = error * 1e3
    figures["time_us"] = max(figures[f"time_{phase}_us"] for phase in PHASES)

    enable_time, supply, *record = read_phase(folder, "open", "bridge_startup")
    try:
        when, value = first_marked_sample(*record, supply)
    except ValueError as problem:
        raise ValueError(f"bridge, BRG open: {problem}") from problem
    figures["open_time_us"] = (when - enable_time) * 1e6
    figures["open_vout_v"] = value
    return figures


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if arguments == ["bridge"]:
        figures = bridge_figures(folder)
    elif not arguments:
        figures = startup_figures(folder)
    else:
        raise ValueError(f"unknown arguments {arguments}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
