"""Input thresholds and unity-gain levels of the first gates behind CLK, CODE, EN and MODE."""

import os

import numpy as np

from gibbous import post

# pin, file, and a figure prefix for each gate output in the file's columns after the sweep
PINS = (
    ("clk", "inputs_clk.txt", ("clk", "clk_sequencer")),
    ("code", "inputs_code.txt", ("code", "code_nand")),
    ("en", "inputs_en.txt", ("en", "en_delay")),
    ("mode", "inputs_mode.txt", ("mode",)),
)
# an output must reach within this share of VDD of each rail over the sweep
RAIL = 0.1


def transfer_levels(inputs, outputs):
    """Threshold, VIL and VIH of one gate from its DC transfer curve.

    The threshold is the input at which the output crosses mid-supply (half the input sweep's
    top, which is VDD). VIL and VIH are the lowest and highest inputs at which the magnitude of
    the gain is unity, with the gain above unity between them.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if not (inputs.ndim == 1 and inputs.shape == outputs.shape and inputs.size >= 5):
        raise ValueError("input and output must be two equal lists of five or more")
    if not np.all(np.isfinite(np.concatenate([inputs, outputs]))):
        raise ValueError("a point is not a number")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the sweep must rise")
    supply = inputs[-1]
    if supply <= 0 or inputs[0] != 0:
        raise ValueError("the sweep must run from 0 V to VDD")
    if outputs.min() > RAIL * supply or outputs.max() < (1 - RAIL) * supply:
        raise ValueError(f"the output runs from {outputs[0]:.3g} V to {outputs[-1]:.3g} V, not rail to rail")

    above = outputs > supply / 2
    turns = np.nonzero(above[1:] != above[:-1])[0]
    if turns.size != 1:
        raise ValueError(f"the output crosses mid-supply {turns.size} times")
    i = turns[0]
    threshold = inputs[i] + (supply / 2 - outputs[i]) / (outputs[i + 1] - outputs[i]) * (inputs[i + 1] - inputs[i])

    gain = np.abs(np.diff(outputs) / np.diff(inputs))
    middles = (inputs[1:] + inputs[:-1]) / 2
    steep = np.nonzero(gain > 1)[0]
    if steep.size == 0:
        raise ValueError("the gain never reaches unity")
    first, last = steep[0], steep[-1]
    if first == 0 or last == gain.size - 1:
        raise ValueError("the gain is above unity at an end of the sweep")
    vil = np.interp(1, [gain[first - 1], gain[first]], [middles[first - 1], middles[first]])
    vih = np.interp(1, [gain[last + 1], gain[last]], [middles[last + 1], middles[last]])
    return float(threshold), float(vil), float(vih)


def read_sweep(folder, name, outputs):
    """Sweep and output columns of one file written with a single scale."""
    data = np.loadtxt(os.path.join(folder, name), ndmin=2)
    if data.shape[1] != outputs + 1:
        raise ValueError(f"{name}: {data.shape[1]} columns, expected the sweep and {outputs} outputs")
    return data[:, 0], data[:, 1:].T


def input_figures(folder):
    figures = {}
    for pin, name, gates in PINS:
        sweep, columns = read_sweep(folder, name, len(gates))
        lows, highs = [], []
        for gate, column in zip(gates, columns):
            try:
                threshold, vil, vih = transfer_levels(sweep, column)
            except ValueError as problem:
                raise ValueError(f"{name}, {gate}: {problem}") from problem
            figures[f"{gate}_vth_v"] = threshold
            figures[f"{gate}_gate_vil_v"] = vil
            figures[f"{gate}_gate_vih_v"] = vih
            lows.append(vil)
            highs.append(vih)
        # a level is safe for the pin only if every gate behind it reads it alike
        figures[f"{pin}_vil_v"] = min(lows)
        figures[f"{pin}_vih_v"] = max(highs)
    return figures


if __name__ == "__main__":
    post.run("inputs", input_figures)
