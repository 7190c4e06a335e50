"""Input-referred noise of one held sample, estimated from .noise runs of each phase."""

import os
import sys

import numpy as np

SENSOR = 3.2e-12
SENSOR_PARASITIC = 1e-12
ARRAY = 87 * 50e-15
FEEDBACK = 1.2e-12
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def input_noise_ff(reset_sns, integrate_vint, sample_vout, vdd, cap_scale=1.0):
    """rms input noise in fF from the three rms voltages in V.

    The noise frozen on SNS when RST opens reaches VINT times Cin/Cf; the integrate-phase
    noise on VINT and the noise sampled onto the hold capacitor add at VOUT unchanged.
    """
    values = np.array([reset_sns, integrate_vint, sample_vout, vdd, cap_scale], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[:3] < 0) or vdd <= 0 or cap_scale <= 0:
        raise ValueError(f"bad noise inputs {values}")
    feedback = FEEDBACK * cap_scale
    input_cap = SENSOR + SENSOR_PARASITIC + ARRAY * cap_scale
    output = np.sqrt((reset_sns * input_cap / feedback) ** 2 + integrate_vint ** 2 + sample_vout ** 2)
    gain = (vdd / 2) / feedback
    return float(output / gain * 1e15)


def cap_scale_from_environment(environment):
    cap = environment.get("SIGNOFF_CAP")
    if cap is None:
        if environment.get("SIGNOFF_PROCESS") != "tt":
            raise ValueError("SIGNOFF_CAP is not set at a corner other than typical")
        cap = "typ"
    if cap not in CAP_SCALE:
        raise ValueError(f"unknown capacitor corner {cap}")
    return CAP_SCALE[cap]


def read_sigmas(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] != 3:
        raise ValueError(f"{path}: expected 3 rows, found {data.shape[0]}")
    return data[:, -1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    reset_sns, integrate_vint, sample_vout = read_sigmas(os.path.join(folder, "noise_sigmas.txt"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    scale = cap_scale_from_environment(os.environ)
    print(f"input_ff = {input_noise_ff(reset_sns, integrate_vint, sample_vout, vdd, scale):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
