import numpy as np
import pytest

from gibbous import inputs

VDD = 1.2
SWEEP = np.linspace(0, VDD, 2401)
SLOPE = 0.05


def gate(threshold, slope=SLOPE, inverting=True):
    """A logistic transfer curve that crosses VDD/2 at the threshold."""
    rising = VDD / (1 + np.exp(-(SWEEP - threshold) / slope))
    return VDD - rising if inverting else rising


def unity_levels(threshold, slope=SLOPE):
    # the logistic's gain is VDD/slope * p(1 - p) for p the output's share of VDD
    share = (1 + np.sqrt(1 - 4 * slope / VDD)) / 2
    offset = slope * np.log(share / (1 - share))
    return threshold - offset, threshold + offset


def write_sweep(folder, name, *outputs):
    np.savetxt(folder / name, np.column_stack([SWEEP, *outputs]))


def write_all(folder, clk=(0.55, 0.62), code=(0.5, 0.58), en=(0.45, 0.4), mode=0.6):
    write_sweep(folder, "inputs_clk.txt", gate(clk[0]), gate(clk[1]))
    write_sweep(folder, "inputs_code.txt", gate(code[0]), gate(code[1]))
    write_sweep(folder, "inputs_en.txt", gate(en[0], inverting=False), gate(en[1], inverting=False))
    write_sweep(folder, "inputs_mode.txt", gate(mode, inverting=False))


def test_known_answer():
    threshold, vil, vih = inputs.transfer_levels(SWEEP, gate(0.55))
    low, high = unity_levels(0.55)
    assert threshold == pytest.approx(0.55, abs=1e-4)
    assert vil == pytest.approx(low, abs=1e-3)
    assert vih == pytest.approx(high, abs=1e-3)


def test_non_inverting_gate():
    threshold, vil, vih = inputs.transfer_levels(SWEEP, gate(0.7, inverting=False))
    low, high = unity_levels(0.7)
    assert threshold == pytest.approx(0.7, abs=1e-4)
    assert (vil, vih) == pytest.approx((low, high), abs=1e-3)


def test_pin_levels_take_the_worst_gate_in_either_order(tmp_path):
    for clk in ((0.55, 0.62), (0.62, 0.55)):
        write_all(tmp_path, clk=clk)
        figures = inputs.input_figures(tmp_path)
        assert figures["clk_vth_v"] == pytest.approx(clk[0], abs=1e-4)
        assert figures["clk_sequencer_vth_v"] == pytest.approx(clk[1], abs=1e-4)
        assert figures["clk_vil_v"] == pytest.approx(unity_levels(0.55)[0], abs=1e-3)
        assert figures["clk_vih_v"] == pytest.approx(unity_levels(0.62)[1], abs=1e-3)


def test_steeper_gate_sets_neither_level_alone(tmp_path):
    # a steep gate with a high threshold against a shallow one with a low threshold
    write_all(tmp_path)
    write_sweep(tmp_path, "inputs_code.txt", gate(0.45, slope=0.06), gate(0.62, slope=0.02))
    figures = inputs.input_figures(tmp_path)
    assert figures["code_vil_v"] == pytest.approx(unity_levels(0.45, 0.06)[0], abs=1e-3)
    assert figures["code_vih_v"] == pytest.approx(unity_levels(0.62, 0.02)[1], abs=1e-3)


def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "inputs_mode.txt").unlink()
    with pytest.raises(OSError):
        inputs.input_figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_all(tmp_path)
    write_sweep(tmp_path, "inputs_clk.txt", gate(0.55))
    with pytest.raises(ValueError, match="columns"):
        inputs.input_figures(tmp_path)


def test_gate_that_does_not_switch_fails():
    with pytest.raises(ValueError, match="rail to rail"):
        inputs.transfer_levels(SWEEP, np.full(SWEEP.size, VDD))
    with pytest.raises(ValueError, match="rail to rail"):
        inputs.transfer_levels(SWEEP, 0.5 * gate(0.6))


def test_gate_that_switches_twice_fails():
    twice = np.where(SWEEP < 0.9, gate(0.4), VDD - gate(1.0))
    with pytest.raises(ValueError, match="2 times"):
        inputs.transfer_levels(SWEEP, twice)


def test_sweep_short_of_zero_fails():
    with pytest.raises(ValueError, match="0 V to VDD"):
        inputs.transfer_levels(SWEEP + 0.1, gate(0.6))
