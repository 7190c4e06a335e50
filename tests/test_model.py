import math
import re
import subprocess
from pathlib import Path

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
HALF_A = 1402.0
HALF_B = 1396.0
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
                "agnd_reset_ff": (56 + 31) * UNIT, "top_ff": ARRAY,
                "bridge_fixed_ff": HALF_A + HALF_B, "half_a_ff": HALF_A}
    for bit in range(4):
        refarray[f"agnd_bit{bit}_ff"] = (31 - 2 ** bit) * UNIT
    refarray = model.array_units(refarray)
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
    assert parameters["FIXED_A_FF"] == pytest.approx(HALF_A, rel=REL)
    assert parameters["FIXED_B_FF"] == pytest.approx(HALF_B, rel=REL)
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
    for index, name in ((1, "unit_ff"), (1, "fixed_ff"), (3, "settled16"), (0, "out16"), (1, "half_a_ff"),
                        (1, "bridge_fixed_ff")):
        figures = list(block_figures())
        del figures[index][name]
        with pytest.raises(KeyError):
            model.model_parameters(*figures, VDD)
    for name in ("agnd_code0_ff", "agnd_code16_ff", "agnd_reset_ff"):
        refarray = dict(block_figures()[1])
        del refarray[name]
        with pytest.raises(KeyError):
            model.array_units(refarray)


def test_array_units_of_unequal_figures():
    refarray = {"agnd_code0_ff": 1600.0, "agnd_code16_ff": 792.0, "agnd_reset_ff": 4410.0}
    units = model.array_units(refarray)
    assert units["unit_ff"] == pytest.approx(50.5, rel=REL)
    assert units["fixed_ff"] == pytest.approx(2810.0, rel=REL)
    assert "unit_ff" not in refarray


def test_empty_bit_fails():
    _, refarray, _, _ = block_figures()
    for code16 in (refarray["agnd_code0_ff"], refarray["agnd_code0_ff"] + UNIT):
        with pytest.raises(ValueError, match="bit 4"):
            model.array_units({**refarray, "agnd_code16_ff": code16})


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
    assert ".tran 2n 39.00u" in deck.splitlines()


TOP_INSTANCE = "xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap"


def test_macro_deck_has_the_idle_bridge():
    deck = model.macro_deck("header.spice", "cells.spice", 1.2)
    assert deck.count(TOP_INSTANCE) == 1
    for line in ("rmode mode 0 1k", "rbridge_s btop brg 22k", "rbridge_r brg 0 22k", "cbrg brg 0 5p"):
        assert line in deck.splitlines()
    assert "vmode" not in deck


def test_bridge_deck_reads_three_ratios_in_the_bridge_mode():
    deck = model.bridge_deck("header.spice", "cells.spice", 1.14)
    lines = deck.splitlines()
    assert deck.count(TOP_INSTANCE) == 1
    assert "vmode modes 0 pwl(0 0 1n 1.14)" in lines
    assert "rmode modes mode 1k" in lines
    for bit in range(5):
        assert f"rc{bit} code{bit} 0 1k" in lines
    assert "vrs rs 0 pwl(0 15 7.200u 15 7.202u 22 9.200u 22 9.202u 34)" in lines
    assert "bsensor btop brg i=(v(btop)-v(brg))/(v(rs)*1k)" in lines
    assert "rbridge_r brg 0 22k" in lines
    assert "cbrg brg 0 5p" in lines
    # the first conversion after the wake is not read
    for index, at in enumerate(("8.98", "10.98", "12.98")):
        assert deck.count(f"meas tran bridge_held{index} ") == 1
        assert f"meas tran bridge_held{index} find v(vout) at={at}u" in lines
    assert "meas tran bridge_held3 " not in deck
    assert ".tran 2n 13.00u" in lines


def test_bridge_schedule_steps_in_the_integrate_half_before_each_sampling():
    # conversion k + 1 samples BRG at the CLK fall at 7 us + 2 us * k
    assert model.bridge_schedule((10, 20, 30, 40)) == \
        "0 10 7.200u 10 7.202u 20 9.200u 20 9.202u 30 11.200u 30 11.202u 40"
    assert model.bridge_schedule((34, 15)) == "0 34 7.200u 34 7.202u 15"
    assert [model.bridge_fall_us(index) for index in range(3)] == pytest.approx([7.0, 9.0, 11.0], rel=REL)


def test_refarray_deck_follows_the_array_ports():
    deck = model.refarray_deck("header.spice", "cells.spice", 1.2)
    lines = deck.splitlines()
    instance = lines.index("xref vdd 0 agnd code0 code1 code2 code3 code4 rstd rstdb int intb bridge_en brg_hold "
                           "top exc brg btop")
    assert lines[instance + 1] == "+ gc_refarray"
    # capacitive mode with BRG and BTOP held for the existing measurements
    for line in ("vbridge bridge_en 0 0", "vbrghold brg_hold 0 0", "vbrg brg 0 dc 0.6 ac 0",
                 "rbtop btop brg 22k", "vdd vdd 0 dc 1.2 ac 0"):
        assert line in lines
    # the bridge mode is set only after the capacitive measurements
    assert lines.index("print top_current") < lines.index("alter vbridge dc=1.2")
    assert lines.index("alter vbridge dc=1.2") < lines.index("print bridge_fixed_current")
    assert lines.index("alter vdd acmag=1") < lines.index("print half_a_current")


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
    parameters = {"CF_FF": 1200.0, "UNIT_FF": 50.0, "FIXED_FF": 2800.0, "FIXED_A_FF": 1400.0,
                  "FIXED_B_FF": 1400.0, "ARRAY_FF": 4350.0,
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


def test_fixed_halves_of_unequal_size():
    assert model.fixed_halves({"bridge_fixed_ff": 2800.0, "half_a_ff": 1500.0}) == pytest.approx((1500.0, 1300.0),
                                                                                                rel=REL)
    assert model.fixed_halves({"bridge_fixed_ff": 2800.0, "half_a_ff": 1300.0}) == pytest.approx((1300.0, 1500.0),
                                                                                                rel=REL)
    for name in ("bridge_fixed_ff", "half_a_ff"):
        figures = {"bridge_fixed_ff": 2800.0, "half_a_ff": 1400.0}
        del figures[name]
        with pytest.raises(KeyError):
            model.fixed_halves(figures)


BRIDGE_RS = (15.0, 22.0, 34.0)


def bridge_held(gain, vdd=1.2, rs=BRIDGE_RS, offset=0.0):
    return list(vdd / 2 + offset + gain * (np.asarray(model.bridge.bridge_voltage(vdd, rs)) - vdd / 2))


def test_bridge_gain_of_unequal_slopes_in_both_orders():
    figures = model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(2.346), bridge_held(2.3, offset=3e-3))
    assert figures["model_bridge_gain"] == pytest.approx(2.346, rel=REL)
    assert figures["transistor_bridge_gain"] == pytest.approx(2.3, rel=REL)
    assert figures["bridge_gain_error_pct"] == pytest.approx(2.0, rel=REL)
    assert figures["model_bridge_balance_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["transistor_bridge_balance_mv"] == pytest.approx(3.0, rel=REL)
    figures = model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(2.3), bridge_held(2.346))
    assert figures["bridge_gain_error_pct"] == pytest.approx(100 * (2.3 / 2.346 - 1), rel=REL)


def test_bridge_gain_takes_the_midpoint_at_the_corner_supply():
    figures = model.bridge_gain_figures(1.26, BRIDGE_RS, bridge_held(2.3, vdd=1.26), bridge_held(2.3, vdd=1.26))
    assert figures["bridge_gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_bridge_gain"] == pytest.approx(2.3, rel=REL)
    # a model read at 1.2 V against the slope taken at 1.26 V is 1.2/1.26 of the gain
    figures = model.bridge_gain_figures(1.26, BRIDGE_RS, bridge_held(2.3, vdd=1.2), bridge_held(2.3, vdd=1.26))
    assert figures["bridge_gain_error_pct"] == pytest.approx(100 * (1.2 / 1.26 - 1), rel=REL)


def test_bridge_gain_catches_a_doubled_model():
    figures = model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(4.6), bridge_held(2.3))
    assert figures["bridge_gain_error_pct"] == pytest.approx(100.0, rel=REL)
    figures = model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(-2.3), bridge_held(2.3))
    assert figures["bridge_gain_error_pct"] == pytest.approx(-200.0, rel=REL)


def test_bridge_gain_needs_every_read():
    with pytest.raises(ValueError):
        model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(2.3)[:2], bridge_held(2.3))
    with pytest.raises(ValueError):
        model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(2.3), bridge_held(2.3)[1:])
    broken = bridge_held(2.3)
    broken[1] = float("nan")
    with pytest.raises(ValueError):
        model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(2.3), broken)
    # a dead transistor-level read
    with pytest.raises(ValueError):
        model.bridge_gain_figures(1.2, BRIDGE_RS, bridge_held(2.3), [0.6, 0.6, 0.6])
    with pytest.raises(ValueError):
        model.bridge_gain_figures(1.2, BRIDGE_RS[:2], bridge_held(2.3, rs=BRIDGE_RS[:2]),
                                  bridge_held(2.3, rs=BRIDGE_RS[:2]))


def test_bridge_points_follow_the_corner_supply():
    points = model.bridge_points(1.26)
    assert [point[:3] for point in points] == [(1.26, 0, 3.2)] * 3
    assert [point[3] for point in points] == pytest.approx([1.26 * 22 / 37, 0.63, 1.26 * 22 / 56], rel=REL)


def test_model_testbench_sets_the_mode_of_each_point():
    bench = model.model_testbench([(1.2, 8, 3.2), (1.2, 0, 3.2, 0.7135)])
    steps = bench.split("@(posedge clk);")
    assert "bridge = 1'b0;" in steps[0] and "vbrg = 0;" in steps[0]
    assert "bridge = 1'b1;" in steps[1] and "vbrg = 0.7135;" in steps[1]
    assert ".BRIDGE(bridge)" in bench and ".VBRG(vbrg)" in bench
    with pytest.raises(ValueError):
        model.model_testbench([(1.2, 0, 3.2, 0.6, 0.6)])


def test_model_follows_the_bridge_equation(tmp_path):
    # VINT = AGNDQ + Cfix/Cf * (VBRG - VDD/2) + CODE * 50 fF * AGND / Cf, with ideal parts
    points = [(1.2, 0, 3.2, vbrg) for vbrg in (0.45, 0.6, 0.75)] + [(1.2, 8, 3.2, 0.6), (1.26, 0, 3.2, 0.5)]
    held = model.run_model(ideal_parameters(), points, tmp_path)
    gain = 2800 / 1200
    assert held[:3] == pytest.approx([0.6 - 0.15 * gain, 0.6, 0.6 + 0.15 * gain], abs=1e-9)
    assert held[3] == pytest.approx(0.6 + 400 * 0.6 / 1200, abs=1e-9)
    assert held[4] == pytest.approx(0.63 + gain * (0.5 - 0.63), abs=1e-9)


def test_model_bridge_halves_step_to_opposite_rails(tmp_path):
    # half A of 1500 fF from VBRG up to VDD and half B of 1300 fF down to VSS
    held = model.run_model(ideal_parameters(FIXED_A_FF=1500.0, FIXED_B_FF=1300.0),
                           [(1.2, 0, 3.2, 0.6), (1.2, 0, 3.2, 0.3)], tmp_path)
    for vbrg, value in zip((0.6, 0.3), held):
        charge = 1500e-15 * (1.2 - vbrg) - 1300e-15 * vbrg
        assert value == pytest.approx(0.6 - charge / 1200e-15, abs=1e-9)


def test_model_bridge_has_the_capacitive_loss_and_settling(tmp_path):
    gain = 1000.0
    loss = 1 / (1 + (1 + (3200 + 1000 + 4350) / 1200) / gain)
    residue = math.exp(-1000 / 200)
    held = model.run_model(ideal_parameters(OTA_GAIN=gain, TAU_NS=200.0),
                           [(1.2, 0, 3.2, 0.5), (1.2, 0, 3.2, 0.7)], tmp_path)
    ideal_step = 0.2 * 2800 / 1200
    assert held[1] - held[0] == pytest.approx(ideal_step * loss * (1 - residue), rel=1e-9)


def test_capacitive_points_ignore_the_bridge_midpoint(tmp_path):
    # a bridge point between capacitive ones leaves them as they were
    held = model.run_model(ideal_parameters(), [(1.2, 0, 3.2), (1.2, 0, 3.2, 0.75), (1.2, 16, 3.2)], tmp_path)
    assert held[0] == pytest.approx(0.4, abs=1e-9)
    assert held[2] == pytest.approx(0.8, abs=1e-9)


def test_unconnected_bridge_ports_keep_the_capacitive_model(tmp_path):
    # as the sequencer bench instantiates it, without BRIDGE and VBRG
    points = [(1.2, 0, 3.2), (1.2, 8, 3.2), (1.2, 16, 3.2)]
    bench = model.model_testbench(points)
    assert bench.count(".BRIDGE(bridge), ") == 1 and bench.count(".VBRG(vbrg), ") == 1
    bench = bench.replace(".BRIDGE(bridge), ", "").replace(".VBRG(vbrg), ", "")
    model.write_parameters(ideal_parameters(), tmp_path / "model_parameters.svh")
    (tmp_path / "model_tb.sv").write_text(bench)
    build = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "tb.vvp"),
                            str(tmp_path / "model_tb.sv"), str(model.MODEL_SOURCE)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert model.parse_held(run.stdout, 3) == pytest.approx([0.4, 0.6, 0.8], abs=1e-9)


# corner figures at 1.14 V

CASES = Path(__file__).parent / "cases" / "model"
LOW_VDD = 1.14
CODE_INDEX = np.arange(17)
PLANTED_PARAMETERS = {"CF_FF": 1187.5, "UNIT_FF": 49.6, "FIXED_FF": 2791.0, "FIXED_A_FF": 1401.0,
                      "FIXED_B_FF": 1390.0, "ARRAY_FF": 4402.0, "OTA_INPUT_FF": 93.0, "SNS_PARASITIC_FF": 1000.0,
                      "OTA_GAIN": 10 ** (68.5 / 20), "AGNDQ_RATIO": 0.4985, "FOLLOWER_OFFSET_V": 1.2e-3,
                      "OFFSET_V": 1.7e-3, "TAU_NS": 61.0}
PLANTED_INTEGRATOR = {"diff_autozero": 0.37e-3}
PLANTED_UNITS = [1.0, 2.02, 3.97, 8.05]

# The macro logs in tests/cases/model hold these. Code 0 sits 0.3 mV high, which moves the
# least-squares slope by 0.3 mV * (0 - 8) / 408.
TRANSISTOR_HELD = list(0.3791 + 0.02371 * CODE_INDEX + 0.3e-3 * (CODE_INDEX == 0))
TRANSISTOR_SLOPE = 0.02371 - 0.3e-3 * 8 / 408
TRANSISTOR_BRIDGE = bridge_held(2.29, vdd=LOW_VDD, offset=2e-3)

# model samples with code 16 0.8 mV high, so its two-code step and its slope differ
MODEL_HELD = list(0.3802 + 0.02368 * CODE_INDEX + 0.8e-3 * (CODE_INDEX == 16))
MODEL_SLOPE = 0.02368 + 0.8e-3 * 8 / 408
MODEL_STEP = 0.02368 + 0.8e-3 / 16
MODEL_BRIDGE = bridge_held(2.31, vdd=LOW_VDD, offset=-0.5e-3)

PRINTED = ["gain_error_pct", "code8_error_mv", "model_step_error_pct", "model_slope_mv", "transistor_slope_mv",
           "model_code8_offset_mv", "transistor_code8_offset_mv", "cf_ff", "unit_ff", "fixed_ff", "array_ff",
           "ota_input_ff", "ota_gain_db", "ota_offset_mv", "agnd_v", "agndq_v", "offset_mv", "tau_ns",
           "bridge_gain_error_pct", "model_bridge_gain", "transistor_bridge_gain", "model_bridge_balance_mv",
           "transistor_bridge_balance_mv", "fixed_a_ff", "fixed_b_ff", "bit0_units", "bit1_units", "bit2_units",
           "bit3_units"]


def corner(held=None, transistor_held=None, transistor_bridge=None, units=None, vdd=LOW_VDD):
    return model.corner_figures(vdd, PLANTED_PARAMETERS, PLANTED_INTEGRATOR,
                                PLANTED_UNITS if units is None else units,
                                MODEL_HELD + MODEL_BRIDGE if held is None else held,
                                TRANSISTOR_HELD if transistor_held is None else transistor_held,
                                TRANSISTOR_BRIDGE if transistor_bridge is None else transistor_bridge)


def test_corner_figures_of_unequal_samples_at_1v14():
    figures = corner()
    assert list(figures) == PRINTED
    assert figures["gain_error_pct"] == pytest.approx(100 * (MODEL_SLOPE / TRANSISTOR_SLOPE - 1), rel=REL)
    assert figures["code8_error_mv"] == pytest.approx(0.86, rel=REL)
    # the ideal step at 1.14 V is 25 mV * 1.14 / 1.2 = 23.75 mV
    assert figures["model_step_error_pct"] == pytest.approx(100 * (MODEL_STEP / 0.02375 - 1), rel=REL)
    assert figures["model_slope_mv"] == pytest.approx(1e3 * MODEL_SLOPE, rel=REL)
    assert figures["transistor_slope_mv"] == pytest.approx(1e3 * TRANSISTOR_SLOPE, rel=REL)
    assert figures["model_code8_offset_mv"] == pytest.approx(-0.36, rel=REL)
    assert figures["transistor_code8_offset_mv"] == pytest.approx(-1.22, rel=REL)
    assert figures["cf_ff"] == pytest.approx(1187.5, rel=REL)
    assert figures["unit_ff"] == pytest.approx(49.6, rel=REL)
    assert figures["fixed_ff"] == pytest.approx(2791.0, rel=REL)
    assert figures["array_ff"] == pytest.approx(4402.0, rel=REL)
    assert figures["ota_input_ff"] == pytest.approx(93.0, rel=REL)
    assert figures["ota_gain_db"] == pytest.approx(68.5, rel=REL)
    assert figures["ota_offset_mv"] == pytest.approx(0.37, rel=REL)
    assert figures["agnd_v"] == pytest.approx(1.14 * 0.4985 + 1.2e-3, rel=REL)
    assert figures["agndq_v"] == pytest.approx(1.14 * 0.4985, rel=REL)
    assert figures["offset_mv"] == pytest.approx(1.7, rel=REL)
    assert figures["tau_ns"] == pytest.approx(61.0, rel=REL)
    assert figures["bridge_gain_error_pct"] == pytest.approx(100 * (2.31 / 2.29 - 1), rel=REL)
    assert figures["model_bridge_gain"] == pytest.approx(2.31, rel=REL)
    assert figures["transistor_bridge_gain"] == pytest.approx(2.29, rel=REL)
    assert figures["model_bridge_balance_mv"] == pytest.approx(-0.5, rel=REL)
    assert figures["transistor_bridge_balance_mv"] == pytest.approx(2.0, rel=REL)
    assert figures["fixed_a_ff"] == pytest.approx(1401.0, rel=REL)
    assert figures["fixed_b_ff"] == pytest.approx(1390.0, rel=REL)
    assert [figures[f"bit{bit}_units"] for bit in range(4)] == pytest.approx(PLANTED_UNITS, rel=REL)


def test_corner_figures_with_the_sides_swapped():
    figures = corner(held=TRANSISTOR_HELD + TRANSISTOR_BRIDGE, transistor_held=MODEL_HELD,
                     transistor_bridge=MODEL_BRIDGE)
    assert figures["gain_error_pct"] == pytest.approx(100 * (TRANSISTOR_SLOPE / MODEL_SLOPE - 1), rel=REL)
    assert figures["code8_error_mv"] == pytest.approx(0.86, rel=REL)
    # code 0 high takes 0.3 mV off the two-code step
    step = 0.02371 - 0.3e-3 / 16
    assert figures["model_step_error_pct"] == pytest.approx(100 * (step / 0.02375 - 1), rel=REL)
    assert figures["bridge_gain_error_pct"] == pytest.approx(100 * (2.29 / 2.31 - 1), rel=REL)
    assert figures["model_code8_offset_mv"] == pytest.approx(-1.22, rel=REL)


def test_corner_figures_need_every_input():
    with pytest.raises(ValueError):
        corner(held=MODEL_HELD + MODEL_BRIDGE[:2])
    with pytest.raises(ValueError):
        corner(held=MODEL_HELD)
    with pytest.raises(ValueError):
        corner(transistor_held=TRANSISTOR_HELD[:16])
    with pytest.raises(ValueError):
        corner(transistor_bridge=TRANSISTOR_BRIDGE[:2])
    with pytest.raises(ValueError):
        corner(units=PLANTED_UNITS[:3])
    broken = list(TRANSISTOR_HELD)
    broken[8] = float("nan")
    with pytest.raises(ValueError):
        corner(transistor_held=broken)
    parameters = dict(PLANTED_PARAMETERS)
    del parameters["FOLLOWER_OFFSET_V"]
    with pytest.raises(KeyError):
        model.corner_figures(LOW_VDD, parameters, PLANTED_INTEGRATOR, PLANTED_UNITS, MODEL_HELD + MODEL_BRIDGE,
                             TRANSISTOR_HELD, TRANSISTOR_BRIDGE)


def test_model_points_are_at_the_corner_supply():
    points = model.model_points(LOW_VDD)
    assert points[:17] == [(1.14, code, 3.2) for code in range(17)]
    assert [point[:3] for point in points[17:]] == [(1.14, 0, 3.2)] * 3
    assert [point[3] for point in points[17:]] == pytest.approx([1.14 * 22 / 37, 0.57, 1.14 * 22 / 56], rel=REL)


def test_macro_reads_from_the_logs():
    transistor_held, transistor_bridge = model.macro_reads(CASES)
    assert transistor_held == pytest.approx(TRANSISTOR_HELD, rel=1e-9)
    assert transistor_bridge == pytest.approx(TRANSISTOR_BRIDGE, rel=1e-9)


def test_macro_reads_need_every_sample(tmp_path):
    for name in ("macro.log", "bridge.log"):
        (tmp_path / name).write_text((CASES / name).read_text())
    text = (tmp_path / "bridge.log").read_text()
    (tmp_path / "bridge.log").write_text("".join(line for line in text.splitlines(keepends=True)
                                                 if not line.startswith("bridge_held2")))
    with pytest.raises(ValueError, match="bridge_held2"):
        model.macro_reads(tmp_path)
    (tmp_path / "bridge.log").unlink()
    with pytest.raises(OSError):
        model.macro_reads(tmp_path)


# the corner run with its simulators replaced

def planted_model(point):
    """Held sample of a point, with a 1.5 % gain loss and a 1.7 mV offset, scaled by the point's VDD."""
    vdd, code, sensor_pf, *midpoint = point
    if midpoint:
        return vdd / 2 + 0.985 * (2.8 / 1.2) * (midpoint[0] - vdd / 2)
    return vdd / 2 + 1.7e-3 - 0.985 * (sensor_pf - 2.8 - 0.05 * code) * (vdd / 2) / 1.2


class FakeNgspice:
    """A macro deck's run, which writes the planted log of tests/cases/model."""

    returncode = 0

    def __init__(self, command, cwd, stdout, stderr):
        stdout.write((CASES / command[-1].replace(".sp", ".log")).read_text())

    def wait(self, timeout=None):
        return self.returncode

    def poll(self):
        return self.returncode


def fake_corner(monkeypatch, tmp_path, returncode=0):
    calls = {}

    def block_parameters(header, netlist, vdd, folder):
        calls["blocks"] = (header, netlist, vdd, folder)
        return PLANTED_PARAMETERS, PLANTED_INTEGRATOR, PLANTED_UNITS

    def run_model(parameters, points, folder):
        calls["points"] = list(points)
        return [planted_model(point) for point in points]

    monkeypatch.setattr(FakeNgspice, "returncode", returncode)
    monkeypatch.setattr(model.subprocess, "Popen", FakeNgspice)
    monkeypatch.setattr(model, "block_parameters", block_parameters)
    monkeypatch.setattr(model, "run_model", run_model)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    return calls


def test_corner_run_prints_the_figures_of_its_own_supply(monkeypatch, tmp_path, capsys):
    calls = fake_corner(monkeypatch, tmp_path)
    model.main()
    printed = capsys.readouterr().out

    points = ([(1.14, code, 3.2) for code in range(17)]
              + [(1.14, 0, 3.2, 1.14 * 22 / (rs + 22)) for rs in (15.0, 22.0, 34.0)])
    assert calls["blocks"] == ("header.spice", "cells.spice", 1.14, tmp_path)
    assert [point[:3] for point in calls["points"]] == [point[:3] for point in points]
    assert [point[3] for point in calls["points"][17:]] == pytest.approx([point[3] for point in points[17:]],
                                                                         rel=REL)
    assert (tmp_path / "macro.sp").read_text() == model.macro_deck("header.spice", "cells.spice", 1.14)
    assert (tmp_path / "bridge.sp").read_text() == model.bridge_deck("header.spice", "cells.spice", 1.14)

    expected = model.corner_figures(1.14, PLANTED_PARAMETERS, PLANTED_INTEGRATOR, PLANTED_UNITS,
                                    [planted_model(point) for point in points], TRANSISTOR_HELD, TRANSISTOR_BRIDGE)
    lines = printed.splitlines()
    assert [line.split(" = ")[0] for line in lines] == PRINTED
    for line in lines:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(expected[name], rel=1e-5, abs=1e-9)
    # the planted model's step is 1.5 % short of 23.75 mV at 1.14 V
    assert float(lines[PRINTED.index("model_step_error_pct")].split(" = ")[1]) == pytest.approx(-1.5, rel=1e-5)


def test_corner_run_with_a_failed_macro_deck_fails(monkeypatch, tmp_path):
    fake_corner(monkeypatch, tmp_path, returncode=1)
    with pytest.raises(RuntimeError, match="exited with 1"):
        model.main()


# deck text

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text):
    """A number with its scale suffix, or a braced sum of them such as {2u-2n}."""
    terms = re.findall(r"([+-]?)([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumk])?", text.strip("{}").lower())
    assert terms, text
    return sum((-1 if sign == "-" else 1) * float(number) * SCALES.get(scale, 1.0) for sign, number, scale in terms)


def pulse(deck, name):
    """Low, high, delay, rise, fall, width and period of a pulse source of the deck."""
    for line in deck.splitlines():
        fields = line.split(None, 3)
        if fields and fields[0] == name:
            match = re.fullmatch(r"pulse\((.*)\)", fields[3])
            assert match, line
            return [spice_value(value) for value in match.group(1).split()]
    raise AssertionError(f"no source {name}")


def pulse_edges(values, stop):
    """(start, end) of each edge of a pulse source up to stop."""
    _, _, delay, rise, fall, width, period = values
    edges = []
    start = delay
    while start < stop:
        edges += [(start, start + rise), (start + rise + width, start + rise + width + fall)]
        start += period
    return edges


def pulse_high(values, time):
    low, high, delay, rise, fall, width, period = values
    assert low == 0 and high > 0
    if time < delay:
        return False
    into = (time - delay) % period
    return rise / 2 <= into < rise + width + fall / 2


def test_macro_deck_changes_code_only_in_reset_and_reads_each_code_once():
    deck = model.macro_deck("header.spice", "cells.spice", LOW_VDD)
    lines = deck.splitlines()
    stop = spice_value(next(line for line in lines if line.startswith(".tran")).split()[2])
    clock = pulse(deck, "vclk")
    _, _, clock_delay, clock_rise, _, clock_width, clock_period = clock
    bits = [pulse(deck, f"vcode{bit}") for bit in range(5)]

    # every CODE edge lies in a CLK-high half, at least 100 ns after its rise
    for bit, values in enumerate(bits):
        edges = pulse_edges(values, stop)
        assert edges, bit
        for start, end in edges:
            cycle = math.floor((start - clock_delay) / clock_period)
            rise = clock_delay + cycle * clock_period
            assert rise + 100e-9 <= start and end <= rise + clock_rise + clock_width, (bit, start)

    # the integrate half before each read holds that read's code
    reads = {}
    for line in lines:
        match = re.fullmatch(r"meas tran held(\d+) find v\(vout\) at=(\S+)", line)
        if match:
            reads[int(match.group(1))] = spice_value(match.group(2))
    assert sorted(reads) == list(range(17))
    for code, at in reads.items():
        assert pulse_high(clock, at) and not pulse_high(clock, at + 30e-9), code
        rise = clock_delay + math.floor((at - clock_delay) / clock_period) * clock_period
        integrate = rise - clock_period / 4
        assert not pulse_high(clock, integrate)
        assert sum(pulse_high(values, integrate) << bit for bit, values in enumerate(bits)) == code


def test_macro_decks_carry_the_3p2_pf_sensor():
    for deck in (model.macro_deck("header.spice", "cells.spice", 1.2),
                 model.bridge_deck("header.spice", "cells.spice", 1.2)):
        lines = deck.splitlines()
        assert [line for line in lines if line.startswith("csensor")] == ["csensor exc sns 3.2p"]
        assert "cpar sns 0 1.0p" in lines
    deck = model.settle_deck("header.spice", "cells.spice", 1.2, 0.6, 0.6, 50.0, 2800.0, 4380.0, 0.425, 0.775)
    assert "csensor inm exc 3.2p" in deck.splitlines()


def test_settle_deck_takes_the_settled_value_back_along_the_ramp():
    deck = model.settle_deck("header.spice", "cells.spice", 1.2, 0.6, 0.6, 50.0, 2800.0, 4380.0, 0.425, 0.775)
    lines = [line.strip() for line in deck.splitlines()]
    assert "vrst rst 0 pwl(0 1.2 1u 1.2 1.002u 0)" in lines
    measures = {}
    for line in lines:
        match = re.fullmatch(r"meas tran (\w+) find v\(vint\) at=(\S+)", line)
        if match:
            measures[match.group(1)] = spice_value(match.group(2))
    assert measures["sample"] == pytest.approx(2e-6, rel=REL)
    settled = [line for line in lines if line.startswith("let settled$c =")]
    assert len(settled) == 1
    expression = settled[0].split("=", 1)[1]

    # VINT settles to 0.41 V at the sample on a 0.5 mV/us leakage ramp, with a 0.2 us tail from
    # the plate step that still leaves 7 uV at the sample
    def vint(time):
        return 0.41 + 500.0 * (time - 2e-6) + 1e-3 * math.exp(-(time - 1.015e-6) / 0.2e-6)

    values = {name: vint(at) for name, at in measures.items()}
    value = eval(expression, {"__builtins__": {}}, values)
    assert value == pytest.approx(0.41, abs=0.2e-6)
    assert abs(values["sample"] - 0.41) > 5e-6


def every_deck():
    return {
        "integrator": model.integrator_deck("header.spice", "cells.spice", 1.2, 0.6, 2.4e-13, -1.6e-13),
        "refarray": model.refarray_deck("header.spice", "cells.spice", 1.2),
        "agnd": model.agnd_deck("header.spice", "cells.spice", 1.2),
        "settle": model.settle_deck("header.spice", "cells.spice", 1.2, 0.6, 0.6, 50.0, 2800.0, 4380.0, 0.425, 0.775),
        "macro": model.macro_deck("header.spice", "cells.spice", 1.2),
        "bridge": model.bridge_deck("header.spice", "cells.spice", 1.2),
    }


def test_deck_files_are_filled_and_keep_the_control_language():
    decks = every_deck()
    for name, deck in decks.items():
        lines = deck.splitlines()
        assert "${" not in deck, name
        assert lines[0].startswith("* gibbous-cap model: "), name
        assert lines[1:3] == [".include header.spice", ".include cells.spice"], name
        assert lines[-1] == ".end", name
    assert "    let shift = 2.4e-13 / ac1.cf" in decks["integrator"].splitlines()
    assert "  alter vshift dc=$&shift" in decks["integrator"].splitlines()
    assert "  let agnd_bit{$bit}_current = imag(i(vtop))" in decks["refarray"].splitlines()
    assert ".nodeset v(xagnd.tmr)=1.2 v(xagnd.predb)=1.2 v(ib_agnd)=0.6" in decks["agnd"].splitlines()
    assert "  let settled$c = 2 * late - last" in decks["settle"].splitlines()


def test_macro_decks_inline_their_shared_parts():
    for name in ("macro", "bridge"):
        lines = every_deck()[name].splitlines()
        assert not any(line.startswith(".include") for line in lines[3:]), name
        for line in ("cbench irefm 0 1p", "vclk clks 0 pulse(0 1.2 0 2n 2n 998n 2u)", "cpar sns 0 1.0p"):
            assert lines.count(line) == 1, (name, line)
        assert lines.index("vclk clks 0 pulse(0 1.2 0 2n 2n 998n 2u)") < lines.index(TOP_INSTANCE), name


def test_a_field_left_out_fails():
    with pytest.raises(KeyError, match="mirror_guess"):
        model.fill("agnd.sp", header="header.spice", netlist="cells.spice", vdd=1.2, half_vdd=0.6, bias_guess=0.6)
