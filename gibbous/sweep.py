"""Code-sweep figures from the held output at codes 0 to 16."""

import os
import sys

import numpy as np

CODES = 17
STEP_AT_1V2 = 0.025


def ideal_step(vdd):
    return STEP_AT_1V2 * vdd / 1.2


def figures(vout, vdd):
    vout = np.asarray(vout, dtype=float)
    if vout.shape != (CODES,) or not np.all(np.isfinite(vout)):
        raise ValueError(f"expected {CODES} finite held samples, got {vout.shape}")
    codes = np.arange(CODES)
    slope, intercept = np.polyfit(codes, vout, 1)
    steps = np.diff(vout)
    average = (vout[-1] - vout[0]) / (CODES - 1)
    residual = vout - (slope * codes + intercept)
    span = abs(slope) * (CODES - 1)
    lsb = ideal_step(vdd)
    return {
        "step_error_pct": 100.0 * (slope - lsb) / lsb,
        "dnl_lsb": float(np.max(np.abs(steps - average)) / abs(average)),
        "min_step_lsb": float(np.min(steps) / lsb),
        "inl_pct": float(100.0 * np.max(np.abs(residual)) / span),
    }


def read_samples(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] != CODES:
        raise ValueError(f"{path}: expected {CODES} rows, found {data.shape[0]}")
    return data[:, -1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(read_samples(os.path.join(folder, "sweep_samples.txt")), vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
