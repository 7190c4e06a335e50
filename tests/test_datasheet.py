import numpy as np
import pytest

from gibbous import datasheet


def test_average_current_when_always_awake_is_the_awake_current():
    on_time, on_charge = 9e-6, 5e-9
    assert datasheet.average_current(1.0, on_time, on_charge, 30e-9) == pytest.approx(on_charge / on_time)


def test_long_intervals_approach_the_sleep_current():
    value = datasheet.average_current(1e-6, 9e-6, 5e-9, 30e-9)
    assert value == pytest.approx(30e-9 * (1 - 1e-6) + 5e-9 * 1e-6 / 9e-6)


def test_half_the_duty_halves_the_awake_share():
    high, low = datasheet.average_current([0.02, 0.01], 9e-6, 5e-9, 0.0)
    assert low == pytest.approx(high / 2)


def test_duty_outside_its_range_fails():
    for duty in (0.0, 1.5, -0.1):
        with pytest.raises(ValueError):
            datasheet.average_current(duty, 9e-6, 5e-9, 30e-9)


def test_awake_adds_the_converting_tail_to_the_wake_charge():
    on_time, on_charge = datasheet.awake(4e-9, 6e-6, 500e-6, 100e-9)
    tail = datasheet.HALF_PERIOD_S - datasheet.SAMPLE_LEAD_S
    assert on_time == pytest.approx(6e-6 + tail)
    assert on_charge == pytest.approx(4e-9 + 510e-6 * tail)
    with pytest.raises(ValueError):
        datasheet.awake(0.0, 6e-6, 500e-6, 100e-9)
    with pytest.raises(ValueError):
        datasheet.awake(4e-9, 6e-6, 500e-6, -1e-9)


def test_linearity_of_a_planted_bow():
    codes = np.arange(17)
    bow = 1e-3 * ((codes - 8) ** 2 - np.mean((codes - 8) ** 2))
    held = 0.4 + 0.025 * codes + bow
    step, inl, dnl = datasheet.linearity(held)
    assert step == pytest.approx(0.025)
    assert inl == pytest.approx(bow / 0.025)
    assert dnl == pytest.approx(np.diff(bow) / 0.025)
    assert abs(dnl[0]) > abs(dnl[8])


def test_linearity_needs_seventeen_rising_codes():
    with pytest.raises(ValueError):
        datasheet.linearity(np.arange(16.0))
    with pytest.raises(ValueError):
        datasheet.linearity(1.0 - 0.025 * np.arange(17))
    with pytest.raises(ValueError):
        datasheet.linearity(np.r_[np.arange(16.0), np.nan])


def test_sensor_range_at_balance():
    held = 0.6 + 0.025 * (np.arange(17) - 8)
    low, high = datasheet.sensor_range_pf(held, 0.5, 1.2, 8)
    # 0.5 V/pF: 0.4 V up to the top limit and 0.43 V down to the bottom one
    assert low == pytest.approx(3.2 - 0.4 / 0.5)
    assert high == pytest.approx(3.2 + 0.43 / 0.5)
    low16, _ = datasheet.sensor_range_pf(held, 0.4, 1.2, 16)
    assert low16 == pytest.approx(3.2 + 0.2 / 0.4 - 0.4 / 0.4)
    with pytest.raises(ValueError):
        datasheet.sensor_range_pf(held, 0.0, 1.2, 8)


def test_offset_statistic_of_planted_samples():
    mean, sigma = datasheet.offset_statistic([-1.0, 3.0, 1.0, 5.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(np.std([-1.0, 3.0, 1.0, 5.0], ddof=1))
    with pytest.raises(ValueError):
        datasheet.offset_statistic([1.0])


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("active_ua = 4.9e+02\nsleep_na = 2.8e+01\nwake_charge_nc = nan\nactive_ua = 5.1e+02\n")
    assert datasheet.read_figure(log, "active_ua") == pytest.approx(510.0)
    with pytest.raises(ValueError):
        datasheet.read_figure(log, "missing")
    with pytest.raises(ValueError):
        datasheet.read_figure(log, "wake_charge_nc")


def test_samples_are_read_in_sample_order(tmp_path):
    for index, value in ((1, 1.0), (2, 2.0), (10, 10.0)):
        folder = tmp_path / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {value}\n")
    assert list(datasheet.sample_figures(tmp_path, "offset", "tt", "offset_mv")) == [1.0, 2.0, 10.0]
    with pytest.raises(ValueError):
        datasheet.sample_figures(tmp_path, "offset", "fast_hot", "offset_mv")


def test_corners_come_from_the_limits(tmp_path):
    corners = datasheet.read_corners()
    assert corners["slow_cold"]["vdd"] < corners["tt"]["vdd"] < corners["fast_hot"]["vdd"]
    partial = tmp_path / "limits.toml"
    partial.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ValueError, match="slow_cold"):
        datasheet.read_corners(partial)


def test_short_sample_file_fails(tmp_path):
    path = tmp_path / "sweep_samples.txt"
    np.savetxt(path, np.arange(16.0))
    with pytest.raises(ValueError):
        datasheet.read_samples(path)


def test_wake_inputs_take_the_phase_with_more_charge(tmp_path):
    for early, late, ready in ((3.0, 4.0, 6.5), (4.0, 3.0, 5.5)):
        run = tmp_path / f"run_{early}"
        startup = run / "startup" / "tt"
        supply = run / "supply" / "tt"
        startup.mkdir(parents=True)
        supply.mkdir(parents=True)
        (startup / "run.log").write_text(
            f"wake_charge_nc = {max(early, late)}\nwake_charge_early_nc = {early}\nwake_charge_late_nc = {late}\n"
            "ready_early_us = 5.5\nready_late_us = 6.5\n")
        (supply / "run.log").write_text("active_ua = 500\nsleep_na = 100\n")
        charge, delay, active, sleep = datasheet.wake_inputs(tmp_path / "unused", run, "tt")
        assert charge == pytest.approx(4e-9)
        assert delay == pytest.approx(ready * 1e-6)
        assert (active, sleep) == pytest.approx((500e-6, 100e-9))


def test_characteristic_takes_the_spread_over_corners_in_either_order():
    for values in ({"tt": 2.0, "slow_cold": 1.0, "fast_hot": 3.0}, {"tt": 2.0, "slow_cold": 3.0, "fast_hot": 1.0}):
        row = datasheet.characteristic("gain", "", values, "mV/fF", "sweep")
        assert row[2:5] == ["1", "2", "3"]


def test_list_table_marks_each_row():
    text = datasheet.list_table("", ["a", "b"], [["1", "2"]])
    assert "   * - a\n     - b\n   * - 1\n     - 2\n" in text


def test_figures_are_found_in_the_post_and_command_logs(tmp_path):
    folder = tmp_path / "sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("supply = 1.2\n")
    (folder / "post.log").write_text("inl_pct = 0.0165\n")
    assert datasheet.figure(tmp_path, "sweep", "tt", "inl_pct") == pytest.approx(0.0165)
    assert datasheet.figure(tmp_path, "sweep", "tt", "supply") == pytest.approx(1.2)
    with pytest.raises(ValueError, match="no step_error_pct"):
        datasheet.figure(tmp_path, "sweep", "tt", "step_error_pct")
    with pytest.raises(ValueError, match="no log"):
        datasheet.figure(tmp_path, "sweep", "fast_hot", "inl_pct")


def test_numbers_keep_their_digits_without_exponents():
    assert datasheet.number(1969.13) == "1969"
    assert datasheet.number(114.2) == "114"
    assert datasheet.number(0.0165499, 2) == "0.017"
    assert datasheet.number(None) == ""
