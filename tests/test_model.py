import math

import pytest

from gibbous import model


def block_figures(cf=1200.0, unit=50.0, gain=2000.0, vdd=1.2):
    integrator = {"cf_ff": cf, "inm_ff": cf + 100.0, "out0": vdd / 3, "out16": 2 * vdd / 3,
                  "diff0": (vdd / 6) / gain, "diff16": -(vdd / 6) / gain}
    refarray = {"agnd_code0_ff": 31 * unit, "agnd_code16_ff": 15 * unit,
                "agnd_reset_ff": 87 * unit, "top_ff": 87 * unit + 30.0}
    agnd = {"agnd_v": vdd / 2 + 1e-3, "agndq_v": vdd / 2}
    settle = {"offset0": 2e-3, "offset16": 4e-3, "residue0": math.exp(-12), "residue16": math.exp(-8)}
    return integrator, refarray, agnd, settle


def test_capacitance_from_ac_current():
    current = 2 * math.pi * model.PROBE_HZ * 1.2215e-12
    assert model.capacitance_ff(current) == pytest.approx(1221.5)
    assert model.capacitance_ff(-current) == pytest.approx(1221.5)


def test_synthetic_ac_log_gives_cf(tmp_path):
    log = tmp_path / "integrator.log"
    current = 2 * math.pi * model.PROBE_HZ * 1.2e-12
    log.write_text(f"Circuit: integrator\ncf_current = {current:.10e}\ninm_current = -2.0e-6\n")
    figures = model.read_figures(log, ["cf_current", "inm_current"])
    assert model.capacitance_ff(figures["cf_current"]) == pytest.approx(1200.0)


def test_parameters_from_block_figures():
    parameters = model.model_parameters(*block_figures(), 1.2)
    assert parameters["CF_FF"] == pytest.approx(1200.0)
    assert parameters["UNIT_FF"] == pytest.approx(50.0)
    assert parameters["FIXED_FF"] == pytest.approx(2800.0)
    assert parameters["ARRAY_FF"] == pytest.approx(4380.0)
    assert parameters["OTA_INPUT_FF"] == pytest.approx(100.0)
    assert parameters["OTA_GAIN"] == pytest.approx(2000.0)
    assert parameters["AGNDQ_RATIO"] == pytest.approx(0.5)
    assert parameters["FOLLOWER_OFFSET_V"] == pytest.approx(1e-3)
    assert parameters["OFFSET_V"] == pytest.approx(3e-3)
    residue = (math.exp(-12) + math.exp(-8)) / 2
    assert parameters["TAU_NS"] == pytest.approx(1000.0 / math.log(1 / residue))


def test_empty_bit_fails():
    integrator, refarray, agnd, settle = block_figures()
    refarray["agnd_code16_ff"] = refarray["agnd_code0_ff"]
    with pytest.raises(ValueError):
        model.model_parameters(integrator, refarray, agnd, settle, 1.2)


def test_chord_gain():
    assert model.chord_gain(0.4, 0.8, 1e-4, -1e-4) == pytest.approx(2000.0)
    with pytest.raises(ValueError):
        model.chord_gain(0.4, 0.8, 1e-4, 1e-4)


def test_settling_time_constant():
    assert model.settle_tau_ns(math.exp(-10)) == pytest.approx(100.0)
    for residue in (0.0, -1e-3, 1.0):
        with pytest.raises(ValueError):
            model.settle_tau_ns(residue)


def test_gain_error_of_two_known_steps():
    assert model.gain_error_pct(0.0255, 0.025) == pytest.approx(2.0)
    assert model.gain_error_pct(0.024, 0.025) == pytest.approx(-4.0)
    assert model.gain_error_pct(0.025, 0.025) == pytest.approx(0.0)


def test_zero_transistor_step_fails():
    with pytest.raises(ValueError):
        model.gain_error_pct(0.025, 0.0)
    with pytest.raises(ValueError):
        model.gain_error_pct(float("nan"), 0.025)


def test_code_step():
    assert model.code_step({0: 0.4, 8: 0.6, 16: 0.8}) == pytest.approx(0.025)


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
    assert model.read_figures(log, ["residue0"])["residue0"] == pytest.approx(2e-3)


def test_parameter_file_round_trip(tmp_path):
    parameters = model.model_parameters(*block_figures(), 1.2)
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
    text = "held 0 4.0e-01\nheld 1 6.0e-01\nheld 2 8.0e-01\nmodel_tb.sv:40: $finish called\n"
    assert model.parse_held(text, 3) == pytest.approx([0.4, 0.6, 0.8])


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


def test_settling_residue_of_both_codes():
    assert model.settle_residue(2e-4, 0.0) == pytest.approx(1e-4)
    assert model.settle_residue(1e-6, -5e-6) == pytest.approx(model.RESIDUE_FLOOR)
    with pytest.raises(ValueError):
        model.settle_residue(-1e-3, -1e-3)


def test_signal_charges_of_codes_0_and_16():
    charge0, charge16 = model.signal_charges(1.2, 0.6, 50.0, 2800.0)
    assert charge0 == pytest.approx(0.24e-12)
    assert charge16 == pytest.approx(-0.24e-12)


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
    import numpy as np

    bench = model.model_testbench([(np.float64(1.14), np.int64(8), np.float64(3.2))])
    assert "vdd = 1.14;" in bench
    assert "code = 5'd8;" in bench
    assert "cs = 3.2e-12;" in bench


def test_records_ideal_output_and_supply_ratio():
    from gibbous import model_records

    assert model_records.ideal_output(1.2, 0) == pytest.approx(0.4)
    assert model_records.ideal_output(1.2, 16) == pytest.approx(0.8)
    supplies = [1.14, 1.2, 1.26]
    assert model_records.supply_ratio(supplies, [vdd / 2 for vdd in supplies]) == pytest.approx(0.5)


def test_records_need_every_corner(tmp_path):
    from gibbous import model_records

    assert set(model_records.corners()) == {"tt", "slow_cold", "fast_hot"}
    with pytest.raises(OSError):
        model_records.main([str(tmp_path)])
