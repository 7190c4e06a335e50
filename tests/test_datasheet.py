import numpy as np
import pytest

from gibbous import datasheet


def test_average_current_at_the_shortest_interval_is_the_active_current():
    # with no precharge and the interval equal to the wake time the macro never sleeps
    assert datasheet.average_current(500e-6, 30e-9, 8e-6, precharge=0.0) == pytest.approx(510e-6)


def test_reference_current_counts_while_awake():
    with_reference = datasheet.average_current(500e-6, 30e-9, 1e-3, precharge=0.0)
    without = datasheet.average_current(500e-6, 30e-9, 1e-3, precharge=0.0, reference=0.0)
    assert with_reference - without == pytest.approx(10e-6 * 8e-6 / 1e-3, rel=1e-9)
    assert datasheet.average_current(500e-6, 0.0, 16e-6, precharge=0.0) == pytest.approx(255e-6)


def test_long_intervals_approach_the_sleep_current():
    value = datasheet.average_current(500e-6, 30e-9, 1.0)
    assert value == pytest.approx(30e-9 + 510e-6 * 8e-6 + 240e-6 * 1.5e-6, rel=1e-6)


def test_double_interval_halves_the_on_share():
    short, long = datasheet.average_current(500e-6, 0.0, [1e-3, 2e-3])
    assert long == pytest.approx(short / 2)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        datasheet.average_current(500e-6, 30e-9, 4e-6)
    with pytest.raises(ValueError):
        datasheet.average_current(-1.0, 30e-9, 1e-3)
    with pytest.raises(ValueError):
        datasheet.average_current(500e-6, 30e-9, 1e-3, reference=-10e-6)


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("active_ua = 4.9e+02\nsleep_na = 2.8e+01\n")
    assert datasheet.read_figure(log, "active_ua") == pytest.approx(490.0)
    with pytest.raises(ValueError):
        datasheet.read_figure(log, "missing")


def test_short_sample_file_fails(tmp_path):
    path = tmp_path / "sweep_samples.txt"
    np.savetxt(path, np.arange(16.0))
    with pytest.raises(ValueError):
        datasheet.read_samples(path)
