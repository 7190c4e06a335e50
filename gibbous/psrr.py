"""Supply rejection at balance from three held samples across a VDD step up and back."""

import os

import numpy as np

from gibbous import post

HIGH = 0.9
# smallest VDD step that the figures can be taken from
SMALLEST_STEP = 1e-3


def read_samples(folder):
    """Time, VOUT, VDD, READY and AGND of each held sample."""
    name = "psrr_samples.txt"
    data = np.loadtxt(os.path.join(folder, name), ndmin=2)
    values = data[:, -1]
    if values.size != 15:
        raise ValueError(f"{name}: {values.size} values, expected time, VOUT, VDD, READY and AGND "
                         "of three samples")
    return tuple(values[column::5] for column in range(5))


def rejection_db(gain, ideal=0.5):
    """Rejection of the error from an ideal change per volt of VDD, VDD/2 tracking by default."""
    error = abs(gain - ideal)
    if error == 0:
        raise ValueError("the held output tracks its ideal exactly, which leaves no rejection to quote")
    return float(20 * np.log10(1 / error))


def supply_rejection(times, outputs, supplies, ready_levels):
    """Held-output change per volt of VDD for the step up, the step down and their mean.

    The mean takes the middle sample against the average of the outer two, so a linear drift
    of the held output across the run cancels.
    """
    columns = [np.asarray(column, dtype=float) for column in (times, outputs, supplies, ready_levels)]
    if any(column.shape != (3,) for column in columns):
        raise ValueError("three samples are needed: before the step, stepped and back")
    times, outputs, supplies, ready_levels = columns
    if not np.all(np.isfinite(np.concatenate(columns))):
        raise ValueError("a record is not a number")
    if np.any(np.diff(times) <= 0):
        raise ValueError("samples must be in time order")
    if np.any(supplies <= 0):
        raise ValueError("VDD is not up at every sample")
    if np.any(ready_levels < HIGH * supplies):
        index = int(np.argmax(ready_levels < HIGH * supplies))
        raise ValueError(f"READY is low at the sample at {times[index] * 1e6:.4g} us")

    return step_gains(outputs, supplies)


def step_gains(values, supplies):
    """Change per volt of VDD across the middle sample: the mean, the step up and the step down."""
    values = np.asarray(values, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    if not np.all(np.isfinite(np.concatenate([values, supplies]))):
        raise ValueError("a record is not a number")
    up = supplies[1] - supplies[0]
    down = supplies[1] - supplies[2]
    if min(abs(up), abs(down)) < SMALLEST_STEP:
        raise ValueError(f"VDD steps by {up * 1e3:.3g} mV and {down * 1e3:.3g} mV, too small to read")
    gain_up = (values[1] - values[0]) / up
    gain_down = (values[1] - values[2]) / down
    gain = (values[1] - (values[0] + values[2]) / 2) / (supplies[1] - (supplies[0] + supplies[2]) / 2)
    return float(gain), float(gain_up), float(gain_down)


def psrr_figures(folder):
    times, outputs, supplies, ready_levels, grounds = read_samples(folder)
    gain, gain_up, gain_down = supply_rejection(times, outputs, supplies, ready_levels)
    figures = {
        "dvout_dvdd": gain,
        "dvout_dvdd_up": gain_up,
        "dvout_dvdd_down": gain_down,
        "rejection_db": rejection_db(gain),
    }
    figures["rejection_worst_db"] = min(rejection_db(gain_up), rejection_db(gain_down))
    figures["agnd_dvdd"] = step_gains(grounds, supplies)[0]

    # Away from balance the ideal held output is AGND - (Cs - Cref) * AGND / Cf, in proportion
    # to VDD, so its ideal change per volt is VOUT / VDD. The bench's 3.2 pF is ideal, while
    # the reference units and Cf are MIM capacitors at the corner's cap setting, so code 8
    # balances only at tt.
    ratiometric = outputs[0] / supplies[0]
    figures["balance_offset_mv"] = (outputs[0] - grounds[0]) * 1e3
    figures["ratiometric_dvdd"] = ratiometric
    figures["ratiometric_rejection_db"] = rejection_db(gain, ratiometric)
    return figures


if __name__ == "__main__":
    post.run("psrr", psrr_figures)
