"""Wake-up time: from EN rising to the first held sample within 2 mV of settled."""

import os
import sys

import numpy as np

TOLERANCE = 2e-3
PHASES = ("early", "late")


def wake_time(enable_time, sample_times, samples, tolerance=TOLERANCE):
    """Seconds from EN to the first held sample within tolerance of the last one."""
    sample_times = np.asarray(sample_times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if sample_times.shape != samples.shape or samples.size < 2:
        raise ValueError("sample times and samples must be two equal lists of two or more")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(sample_times))):
        raise ValueError("a sample is not a number")
    if np.any(np.diff(sample_times) <= 0) or sample_times[0] <= enable_time:
        raise ValueError("samples must follow EN in time order")
    settled = samples[-1]
    inside = np.abs(samples[:-1] - settled) <= tolerance
    if not np.any(inside):
        raise ValueError("no sample before the last one is within tolerance")
    return float(sample_times[np.argmax(inside)] - enable_time)


def read_phase(folder, phase):
    data = np.loadtxt(os.path.join(folder, f"startup_{phase}.txt"), ndmin=2)
    if data.shape[0] < 3:
        raise ValueError(f"startup_{phase}.txt: too few rows")
    values = data[:, -1]
    return values[0], values[1::2], values[2::2]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = {}
    for phase in PHASES:
        enable_time, sample_times, samples = read_phase(folder, phase)
        times[phase] = wake_time(enable_time, sample_times, samples)
        print(f"time_{phase}_us = {times[phase] * 1e6:.4g}")
    print(f"time_us = {max(times.values()) * 1e6:.4g}")
    print(f"time_best_us = {min(times.values()) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
