import math

import numpy as np
import pytest

from gibbous import model

# Every comparison is relative, or absolute at a small share of the quantity, because the
# charges are about 0.24 pC and pytest.approx's default 1e-12 absolute floor would pass them
# doubled or with their sign swapped.
REL = 1e-6

VDD = 1.2
AGND = VDD / 2 + 1e-3
AGNDQ = VDD / 2
CF = 1200.0
UNIT = 50.0
FIXED = 2800.0
ARRAY = 87 * UNIT + 30.0
OTA_INPUT = 100.0
GAIN = 2000.0
OFFSET = 2e-3
RESIDUE0 = math.exp(-12)
RESIDUE16 = math.exp(-8)


def expected_charges():
    # sensor from AGND up to VDD, reference plates from AGND down to VSS
    sensor = 3.2e-12 * (VDD - AGND)
    return sensor - FIXED * 1e-15 * AGND, sensor - (FIXED + 16 * UNIT) * 1e-15 * AGND


def expected_loss():
    input_ff = 3200.0 + 1000.0 + ARRAY + OTA_INPUT
    return 1 / (1 + (1 + input_ff / CF) / GAIN)


def block_figures():
    integrator = {"cf_ff": CF, "inm_ff": CF + OTA_INPUT, "out0": VDD / 3, "out16": 2 * VDD / 3,
                  "diff0": (VDD / 6) / GAIN, "diff16": -(VDD / 6) / GAIN}
    refarray = {"agnd_code0_ff": 31 * UNIT, "agnd_code16_ff": 15 * UNIT,
                "agnd_reset_ff": (56 + 31) * UNIT, "top_ff": ARRAY}
    for bit in range(4):
        refarray[f"agnd_bit{bit}_ff"] = (31 - 2 ** bit) * UNIT
    agnd = {"agnd_v": AGND, "agndq_v": AGNDQ}

    # settled outputs that the model's own transfer gives with OFFSET on top
    settle = {}
    for code, charge, residue in zip((0, 16), expected_charges(), (RESIDUE0, RESIDUE16)):
        start = AGNDQ + 0.5e-3
        settled = AGNDQ + OFFSET - expected_loss() * charge / (CF * 1e-15)
        settle[f"start{code}"] = start
        settle[f"settled{code}"] = settled
        settle[f"sampled{code}"] = settled - residue * (settled - start)
    return integrator, refarray, agnd, settle


def test_capacitance_from_ac_current():
    current = 2 * math.pi * model.PROBE_HZ * 1.2215e-12
    assert model.capacitance_ff(current) == pytest.approx(1221.5, rel=REL)
    assert model.capacitance_ff(-current) == pytest.approx(1221.5, rel=REL)
    assert model.capacitance_ff(current, frequency=2 * model.PROBE_HZ) == pytest.approx(610.75, rel=REL)
    assert model.capacitance_ff(current, drive=0.5) == pytest.approx(2443.0, rel=REL)


def test_synthetic_ac_log_gives_cf(tmp_path):
    log = tmp_path / "integrator.log"
    current = 2 * math.pi * model.PROBE_HZ * 1.2e-12
    log.write_text(f"Circuit: integrator\ncf_current = {current:.10e}\ninm_current = -2.0e-6\n")
    figures = model.read_figures(log, ["cf_current", "inm_current"])
    assert model.capacitance_ff(figures["cf_current"]) == pytest.approx(1200.0, rel=REL)
    assert figures["inm_current"] == pytest.approx(-2.0e-6, rel=REL)


def test_parameters_from_block_figures():
    parameters = model.model_parameters(*block_figures(), VDD)
    assert parameters["CF_FF"] == pytest.approx(CF, rel=REL)
    assert parameters["UNIT_FF"] == pytest.approx(UNIT, rel=REL)
    assert parameters["FIXED_FF"] == pytest.approx(FIXED, rel=REL)
    assert parameters["ARRAY_FF"] == pytest.approx(ARRAY, rel=REL)
    assert parameters["OTA_INPUT_FF"] == pytest.approx(OTA_INPUT, rel=REL)
    assert parameters["SNS_PARASITIC_FF"] == pytest.approx(1000.0, rel=REL)
    assert parameters["OTA_GAIN"] == pytest.approx(GAIN, rel=REL)
    assert parameters["AGNDQ_RATIO"] == pytest.approx(0.5, rel=REL)
    assert parameters["FOLLOWER_OFFSET_V"] == pytest.approx(1e-3, rel=REL)
    assert parameters["OFFSET_V"] == pytest.approx(OFFSET, rel=REL)
    residue = (RESIDUE0 + RESIDUE16) / 2
    assert parameters["TAU_NS"] == pytest.approx(1000.0 / math.log(1 / residue), rel=REL)


def test_offset_follows_the_settled_outputs():
    integrator, refarray, agnd, settle = block_figures()
    for code in (0, 16):
        settle[f"settled{code}"] += 1e-3
        settle[f"sampled{code}"] += 1e-3
    parameters = model.model_parameters(integrator, refarray, agnd, settle, VDD)
    assert parameters["OFFSET_V"] == pytest.approx(OFFSET + 1e-3, rel=REL)


def test_missing_block_figure_fails():
    for index, name in ((1, "agnd_code16_ff"), (3, "settled16"), (0, "out16")):
        figures = list(block_figures())
        del figures[index][name]
        with pytest.raises(KeyError):
            model.model_parameters(*figures, VDD)


def test_empty_bit_fails():
    integrator, refarray, agnd, settle = block_figures()
    refarray["agnd_code16_ff"] = refarray["agnd_code0_ff"]
    with pytest.raises(ValueError):
        model.model_parameters(integrator, refarray, agnd, settle, VDD)


def test_bit_units_show_the_drawn_weights():
    _, refarray, _, _ = block_figures()
    assert model.bit_units(refarray) == pytest.approx([1.0, 2.0, 4.0, 8.0], rel=REL)
    refarray["agnd_bit3_ff"] -= UNIT
    assert model.bit_units(refarray)[3] == pytest.approx(9.0, rel=REL)
    del refarray["agnd_bit2_ff"]
    with pytest.raises(KeyError):
        model.bit_units(refarray)


def test_chord_gain():
    assert model.chord_gain(0.4, 0.8, 1e-4, -1e-4) == pytest.approx(2000.0, rel=REL)
    assert model.chord_gain(0.8, 0.4, -1e-4, 1e-4) == pytest.approx(2000.0, rel=REL)
    assert model.chord_gain(0.4, 0.6, 1e-4, -1e-4) == pytest.approx(1000.0, rel=REL)
    with pytest.raises(ValueError):
        model.chord_gain(0.4, 0.8, 1e-4, 1e-4)


def test_closed_loop_loss():
    # 1 + 9600/1200 = 9 over a gain of 900 loses 1 %
    assert model.closed_loop_loss(900.0, 1200.0, 9600.0) == pytest.approx(1 / 1.01, rel=REL)
    assert model.closed_loop_loss(1e15, 1200.0, 9600.0) == pytest.approx(1.0, rel=REL)
    assert model.closed_loop_loss(450.0, 1200.0, 9600.0) == pytest.approx(1 / 1.02, rel=REL)


def test_settling_time_constant():
    assert model.settle_tau_ns(math.exp(-10)) == pytest.approx(100.0, rel=REL)
    assert model.settle_tau_ns(math.exp(-5)) == pytest.approx(200.0, rel=REL)
    for residue in (0.0, -1e-3, 1.0):
        with pytest.raises(ValueError):
            model.settle_tau_ns(residue)


def test_step_residue_of_rising_and_falling_steps():
    assert model.step_residue(0.6, 0.7998, 0.8) == pytest.approx(1e-3, rel=REL)
    assert model.step_residue(0.6, 0.4002, 0.4) == pytest.approx(1e-3, rel=REL)
    assert model.step_residue(0.6, 0.8002, 0.8) == pytest.approx(-1e-3, rel=REL)
    with pytest.raises(ValueError):
        model.step_residue(0.6, 0.6, 0.6)


def test_settling_residue_of_both_codes():
    assert model.settle_residue(2e-4, 0.0) == pytest.approx(1e-4, rel=REL)
    assert model.settle_residue(1e-6, -5e-6) == pytest.approx(model.RESIDUE_FLOOR, rel=REL)
    with pytest.raises(ValueError):
        model.settle_residue(-1e-3, -1e-3)


def test_gain_error_of_two_known_steps():
    assert model.gain_error_pct(0.0255, 0.025) == pytest.approx(2.0, rel=REL)
    assert model.gain_error_pct(0.024, 0.025) == pytest.approx(-4.0, rel=REL)
    assert model.gain_error_pct(0.025, 0.025) == pytest.approx(0.0, abs=1e-9)
    assert model.gain_error_pct(0.05, 0.025) == pytest.approx(100.0, rel=REL)


def test_zero_transistor_step_fails():
    with pytest.raises(ValueError):
        model.gain_error_pct(0.025, 0.0)
    with pytest.raises(ValueError):
        model.gain_error_pct(float("nan"), 0.025)


def test_code_step():
    assert model.code_step({0: 0.4, 8: 0.6, 16: 0.8}) == pytest.approx(0.025, rel=REL)
    assert model.code_step({0: 0.8, 8: 0.6, 16: 0.4}) == pytest.approx(-0.025, rel=REL)
    with pytest.raises(KeyError):
        model.code_step({0: 0.4, 8: 0.6})


def test_transfer_slope_is_least_squares_over_17_codes():
    codes = np.arange(17)
    assert model.transfer_slope(0.4 + 0.025 * codes) == pytest.approx(0.025, rel=REL)
    assert model.transfer_slope(0.8 - 0.025 * codes) == pytest.approx(-0.025, rel=REL)
    # a bow symmetric about code 8 leaves the slope alone, while the end points alone would not
    bowed = 0.4 + 0.025 * codes + 1e-3 * (codes - 8) ** 2 / 64
    assert model.transfer_slope(bowed) == pytest.approx(0.025, rel=REL)
    # codes 8 to 15 one unit high move the slope by 28/408 of a unit
    raised = 0.4 + 0.025 * codes + 0.025 * ((codes >= 8) & (codes < 16))
    assert model.transfer_slope(raised) == pytest.approx(0.025 * (1 + 28 / 408), rel=REL)


def test_transfer_slope_needs_17_finite_samples():
    with pytest.raises(ValueError):
        model.transfer_slope(0.4 + 0.025 * np.arange(16))
    held = 0.4 + 0.025 * np.arange(17)
    held[5] = np.nan
    with pytest.raises(ValueError):
        model.transfer_slope(held)


def test_code8_error_is_a_magnitude_in_mv():
    transistors = list(0.4 + 0.025 * np.arange(17))
    higher = list(transistors)
    higher[8] += 1.5e-3
    lower = list(transistors)
    lower[8] -= 1.5e-3
    assert model.code8_error_mv(higher, transistors) == pytest.approx(1.5, rel=REL)
    assert model.code8_error_mv(lower, transistors) == pytest.approx(1.5, rel=REL)
    assert model.code8_error_mv(transistors, higher) == pytest.approx(1.5, rel=REL)
    # only code 8 counts
    shifted = list(transistors)
    shifted[7] += 0.1
    shifted[9] += 0.1
    assert model.code8_error_mv(shifted, transistors) == pytest.approx(0.0, abs=1e-9)


def test_code8_error_needs_every_sample():
    transistors = list(0.4 + 0.025 * np.arange(17))
    with pytest.raises(ValueError):
        model.code8_error_mv(transistors[:9], transistors)
    broken = list(transistors)
    broken[8] = float("nan")
    with pytest.raises(ValueError):
        model.code8_error_mv(broken, transistors)


def test_ideal_levels_of_codes_0_and_16():
    low, high = model.ideal_levels(0.6, (0.24e-12, -0.24e-12), 1200.0)
    assert low == pytest.approx(0.4, rel=REL)
    assert high == pytest.approx(0.8, rel=REL)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_figures(tmp_path / "absent.log", ["held0"])


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "macro.log"
    log.write_text("held0 = 4.0e-01\nheld8 = 6.0e-01\n")
    with pytest.raises(ValueError, match="held16"):
        model.read_figures(log, ["held0", "held8", "held16"])


@pytest.mark.parametrize("value", ["failed", "nan", "1.2.3"])
def test_garbled_figure_fails(tmp_path, value):
    log = tmp_path / "macro.log"
    log.write_text(f"held0 = {value}\n")
    with pytest.raises(ValueError):
        model.read_figures(log, ["held0"])


def test_last_value_counts(tmp_path):
    log = tmp_path / "settle.log"
    log.write_text("residue0 = 1e-3\nresidue0 = 2e-3\n")
    assert model.read_figures(log, ["residue0"])["residue0"] == pytest.approx(2e-3, rel=REL)


def test_parameter_file_round_trip(tmp_path):
    parameters = model.model_parameters(*block_figures(), VDD)
    path = tmp_path / "model_parameters.svh"
    model.write_parameters(parameters, path)
    again = model.read_parameters(path)
    for name in model.PARAMETERS:
        assert again[name] == pytest.approx(parameters[name], rel=1e-8)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.svh"
    path.write_text("localparam real CF_FF = 1200;\n")
    with pytest.raises(ValueError, match="missing"):
        model.read_parameters(path)
    path.write_text("localparam real CF_FF = ;\n")
    with pytest.raises(ValueError):
        model.read_parameters(path)
    with pytest.raises(OSError):
        model.read_parameters(tmp_path / "absent.svh")


def test_held_samples_parse():
    text = "held 0 4.0e-01\nheld 1 6.0e-01\nheld 2 -8.0e-01\nmodel_tb.sv:40: $finish called\n"
    assert model.parse_held(text, 3) == pytest.approx([0.4, 0.6, -0.8], rel=REL)


@pytest.mark.parametrize("text", ["held 0 4.0e-01\n", "held 0 4.0e-01\nheld 1 x\n", "held 0\nheld 1 0.6\n",
                                  "held 0 nan\nheld 1 0.6\n"])
def test_short_or_garbled_model_output_fails(text):
    with pytest.raises(ValueError):
        model.parse_held(text, 2)


def test_model_testbench_lists_every_point():
    bench = model.model_testbench([(1.2, 0, 3.2), (1.14, 16, 3.2)])
    assert bench.count("$display") == 2
    assert "code = 5'd16;" in bench
    for name in model.PARAMETERS:
        assert f".{name}({name})" in bench


def test_macro_deck_reads_every_code_once():
    deck = model.macro_deck("header.spice", "cells.spice", 1.2)
    for code in range(17):
        assert deck.count(f"meas tran held{code} ") == 1
        assert f"at={6.98 + 2 * code:.2f}u" in deck
    assert ".tran 2n 39.00u 0 1n" in deck


def test_neighbour_levels_of_codes_0_and_16():
    assert model.neighbour_levels(0.4, 0.8) == pytest.approx((0.425, 0.775), rel=REL)
    assert model.neighbour_levels(0.8, 0.4) == pytest.approx((0.775, 0.425), rel=REL)


def test_settle_deck_starts_the_hold_capacitor_at_the_neighbouring_code():
    deck = model.settle_deck("header.spice", "cells.spice", 1.2, 0.6, 0.6, 50.0, 2800.0, 4380.0, 0.425, 0.775)
    # code 0 starts from the code-1 level and code 16 from the code-15 level
    assert ".param previous={0.425 + (0.775 - 0.425) * code / 16}" in deck
    assert "chold hold agndq {4.0p*cap_cpara}" in deck
    assert "vjoin join 0 pwl(0 0 1.015u 0 1.017u 1.2)" in deck


def ideal_parameters(**changes):
    parameters = {"CF_FF": 1200.0, "UNIT_FF": 50.0, "FIXED_FF": 2800.0, "ARRAY_FF": 4350.0,
                  "OTA_INPUT_FF": 0.0, "SNS_PARASITIC_FF": 1000.0, "OTA_GAIN": 1e12,
                  "AGNDQ_RATIO": 0.5, "FOLLOWER_OFFSET_V": 0.0, "OFFSET_V": 0.0, "TAU_NS": 1.0}
    parameters.update(changes)
    return parameters


def test_model_follows_the_transfer_equation(tmp_path):
    held = model.run_model(ideal_parameters(), [(1.2, 0, 3.2), (1.2, 8, 3.2), (1.2, 16, 3.2), (1.26, 16, 3.0)],
                           tmp_path)
    assert held[:3] == pytest.approx([0.4, 0.6, 0.8], abs=1e-9)
    assert held[3] == pytest.approx(0.63 + (0.6e-12 * 0.63 / 1.2e-12), abs=1e-9)


def test_model_finite_gain_and_settling(tmp_path):
    gain = 1000.0
    loss = 1 / (1 + (1 + (3200 + 1000 + 4350) / 1200) / gain)
    residue = math.exp(-1000 / 200)
    held = model.run_model(ideal_parameters(OTA_GAIN=gain, TAU_NS=200.0, OFFSET_V=2e-3),
                           [(1.2, 0, 3.2), (1.2, 16, 3.2)], tmp_path)
    assert held[0] == pytest.approx(0.602 - 0.2 * loss * (1 - residue), abs=1e-9)
    assert model.code_step({0: held[0], 16: held[1]}) == pytest.approx(0.025 * loss * (1 - residue), rel=1e-9)


def test_signal_charges_of_codes_0_and_16():
    charge0, charge16 = model.signal_charges(1.2, 0.6, 50.0, 2800.0)
    assert charge0 == pytest.approx(0.24e-12, rel=REL)
    assert charge16 == pytest.approx(-0.24e-12, rel=REL)
    charge0, charge16 = model.signal_charges(1.2, 0.6, 100.0, 2800.0)
    assert charge16 == pytest.approx(-0.72e-12, rel=REL)


def test_ngspice_error_in_log_fails(tmp_path):
    log = tmp_path / "integrator.log"
    log.write_text("cf_current = 7.67e-07\nError: RHS \"2.4e-13 / cf\" invalid\n")
    with pytest.raises(RuntimeError, match="RHS"):
        model.check_log(log, 0)
    log.write_text("cf_current = 7.67e-07\n")
    model.check_log(log, 0)
    with pytest.raises(RuntimeError):
        model.check_log(log, 1)


def test_model_testbench_takes_numpy_supplies():
    bench = model.model_testbench([(np.float64(1.14), np.int64(8), np.float64(3.2))])
    assert "vdd = 1.14;" in bench
    assert "code = 5'd8;" in bench
    assert "cs = 3.2e-12;" in bench


def test_records_ideal_output_and_supply_ratio():
    from gibbous import model_records

    assert model_records.ideal_output(1.2, 0) == pytest.approx(0.4, rel=REL)
    assert model_records.ideal_output(1.2, 16) == pytest.approx(0.8, rel=REL)
    assert model_records.ideal_output(1.2, 0, sensor_pf=3.0) == pytest.approx(0.5, rel=REL)
    supplies = [1.14, 1.2, 1.26]
    assert model_records.supply_ratio(supplies, [vdd / 2 for vdd in supplies]) == pytest.approx(0.5, rel=REL)
    assert model_records.supply_ratio(supplies, [1 - vdd for vdd in supplies]) == pytest.approx(-1.0, rel=REL)


def test_records_need_every_corner(tmp_path):
    from gibbous import model_records

    assert set(model_records.corners()) == {"tt", "slow_cold", "fast_hot"}
    with pytest.raises(OSError):
        model_records.main([str(tmp_path)])
