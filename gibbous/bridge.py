"""Bridge-mode figures: gain and linearity over the windows of codes 0 and 16."""

import os
import sys

import numpy as np

FIXED_UNITS = 56
FEEDBACK_UNITS = 24
IDEAL_GAIN = FIXED_UNITS / FEEDBACK_UNITS
REFERENCE_KOHM = 22.0
WINDOW_CODES = (0, 16)
MIN_POINTS = 3
# a window whose output moves less than this is a dead read, not a figure
MIN_SPAN_V = 1e-6


def bridge_voltage(vdd, rs_kohm, rr_kohm=REFERENCE_KOHM):
    """Midpoint of the half-bridge, Rs from the top at VDD and Rr to VSS."""
    return vdd * rr_kohm / (np.asarray(rs_kohm, dtype=float) + rr_kohm)


def window_figures(vbrg, held):
    """Slope of the held output against VBRG, and its largest residual as a share of the span."""
    vbrg = np.asarray(vbrg, dtype=float)
    held = np.asarray(held, dtype=float)
    if vbrg.shape != held.shape or vbrg.ndim != 1 or vbrg.size < MIN_POINTS:
        raise ValueError(f"a window needs {MIN_POINTS} or more points, got {vbrg.size}")
    if np.ptp(vbrg) <= 0:
        raise ValueError("the window's bridge voltages do not move")
    slope, intercept = np.polyfit(vbrg, held, 1)
    residual = held - (slope * vbrg + intercept)
    span = abs(slope) * np.ptp(vbrg)
    if span < MIN_SPAN_V:
        raise ValueError("the held output does not move over the window")
    return float(slope), float(100.0 * np.max(np.abs(residual)) / span)


def figures(codes, rs_kohm, held, vdd):
    codes = np.asarray(codes, dtype=float)
    rs_kohm = np.asarray(rs_kohm, dtype=float)
    held = np.asarray(held, dtype=float)
    if not (codes.shape == rs_kohm.shape == held.shape) or codes.ndim != 1:
        raise ValueError("codes, Rs and held samples must be three equal lists")
    if not np.all(np.isfinite(np.concatenate([codes, rs_kohm, held, [vdd]]))):
        raise ValueError("a record is not a number")
    if vdd <= 0 or np.any(rs_kohm <= 0):
        raise ValueError("VDD and every Rs must be positive")
    if not np.all(np.isin(codes, WINDOW_CODES)):
        raise ValueError(f"codes other than {WINDOW_CODES} in the record")
    vbrg = bridge_voltage(vdd, rs_kohm)

    result = {}
    errors = []
    nonlinearities = []
    for code in WINDOW_CODES:
        chosen = codes == code
        try:
            slope, inl = window_figures(vbrg[chosen], held[chosen])
        except ValueError as problem:
            raise ValueError(f"code {code}: {problem}") from problem
        error = 100.0 * (slope / IDEAL_GAIN - 1)
        result[f"gain_code{code}"] = slope
        result[f"gain_error_code{code}_pct"] = error
        result[f"inl_code{code}_pct"] = inl
        errors.append(error)
        nonlinearities.append(inl)

    # the worse window, with its sign
    result["gain_error_pct"] = max(errors, key=abs)
    result["inl_pct"] = max(nonlinearities)

    balanced = (codes == 0) & np.isclose(rs_kohm, REFERENCE_KOHM)
    if np.any(balanced):
        result["balance_offset_mv"] = float(1e3 * (held[balanced][0] - vdd / 2))
    return result


def read_samples(path):
    """Code, Rs and held sample of each read, from ngspice's wrdata columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 2 * MIN_POINTS:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected index and value for code, Rs and held sample")
    return data[:, 1], data[:, 3], data[:, 5]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, rs_kohm, held = read_samples(os.path.join(folder, "bridge_samples.txt"))
    for name, value in figures(codes, rs_kohm, held, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"bridge: {error}", file=sys.stderr)
        sys.exit(1)
