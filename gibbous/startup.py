"""Wake-up time: from EN rising to the first held sample that READY marks, which must be settled."""

import os
import sys

import numpy as np

TOLERANCE = 2e-3
PHASES = ("early", "late")
LOW = 0.1
HIGH = 0.9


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


def read_phase(folder, phase):
    """EN time, VDD, and the sample times, samples and READY levels of one phase's file."""
    name = f"startup_{phase}.txt"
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
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in startup_figures(folder).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
