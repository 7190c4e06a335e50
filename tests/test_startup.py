import numpy as np
import pytest

from gibbous import startup

VDD = 1.2
TIMES = 4.98e-6 + 2e-6 * np.arange(8)


def ready_from(first):
    return np.where(np.arange(8) >= first, VDD, 0.0)


def settling(tau, enable_time=1.01e-6):
    return 0.4 + 0.1 * np.exp(-(TIMES - enable_time) / tau)


def write_phase(folder, phase, enable_time, samples, levels):
    values = [enable_time, VDD]
    for time, sample, level in zip(TIMES, samples, levels):
        values += [time, sample, level]
    rows = "".join(f" {value:.10e}  {value:.10e} \n" for value in values)
    (folder / f"startup_{phase}.txt").write_text(rows)


def test_known_answer():
    samples = [0.5, 0.45, 0.4015, 0.4005, 0.4, 0.4, 0.4, 0.4]
    seconds, error = startup.wake_time(1.01e-6, VDD, TIMES, samples, ready_from(2))
    assert seconds == pytest.approx(7.97e-6, rel=1e-9)
    assert error == pytest.approx(1.5e-3, rel=1e-9)


def test_ready_picks_the_sample_not_the_settling():
    samples = np.full(8, 0.4)
    seconds, _ = startup.wake_time(2.01e-6, VDD, TIMES, samples, ready_from(2))
    assert seconds == pytest.approx(6.97e-6, rel=1e-9)


def test_error_of_either_sign_counts():
    for first in (0.4019, 0.3981):
        samples = [0.5, 0.5, first, 0.4, 0.4, 0.4, 0.4, 0.4]
        seconds, _ = startup.wake_time(0, VDD, TIMES, samples, ready_from(2))
        assert seconds == pytest.approx(8.98e-6, rel=1e-9)
    for first in (0.403, 0.397):
        samples = [0.5, 0.5, first, 0.4, 0.4, 0.4, 0.4, 0.4]
        with pytest.raises(ValueError, match="mV from settled"):
            startup.wake_time(0, VDD, TIMES, samples, ready_from(2))


def test_ready_that_never_rises_fails():
    with pytest.raises(ValueError, match="never rises"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), np.zeros(8))


def test_ready_that_falls_fails():
    levels = VDD - ready_from(2)
    with pytest.raises(ValueError, match="falls again"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), levels)


def test_ready_between_levels_fails():
    levels = ready_from(2)
    levels[2] = VDD / 2
    with pytest.raises(ValueError, match="between its levels"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), levels)


def test_ready_only_at_the_last_sample_fails():
    with pytest.raises(ValueError, match="last sample"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), ready_from(7))


def test_worst_phase_is_the_larger_in_both_orders(tmp_path):
    samples = np.full(8, 0.4)
    write_phase(tmp_path, "early", 1.01e-6, samples, ready_from(2))
    write_phase(tmp_path, "late", 2.01e-6, samples, ready_from(3))
    figures = startup.startup_figures(tmp_path)
    assert figures["time_us"] == pytest.approx(8.97, rel=1e-9)
    assert figures["time_best_us"] == pytest.approx(7.97, rel=1e-9)

    write_phase(tmp_path, "late", 2.01e-6, samples, ready_from(1))
    figures = startup.startup_figures(tmp_path)
    assert figures["time_early_us"] == pytest.approx(7.97, rel=1e-9)
    assert figures["time_late_us"] == pytest.approx(4.97, rel=1e-9)
    assert figures["time_us"] == pytest.approx(7.97, rel=1e-9)


def test_slower_settling_fails_in_its_phase(tmp_path):
    write_phase(tmp_path, "early", 1.01e-6, settling(0.5e-6), ready_from(2))
    write_phase(tmp_path, "late", 2.01e-6, settling(2e-6, 2.01e-6), ready_from(2))
    with pytest.raises(ValueError, match="EN late"):
        startup.startup_figures(tmp_path)


def test_unequal_lists_fail():
    with pytest.raises(ValueError):
        startup.wake_time(0, VDD, TIMES[:7], np.full(8, 0.4), ready_from(2))


def test_samples_before_en_fail():
    with pytest.raises(ValueError, match="follow EN"):
        startup.wake_time(5e-6, VDD, TIMES, np.full(8, 0.4), ready_from(2))


def test_garbled_sample_fails():
    samples = np.full(8, 0.4)
    samples[3] = np.nan
    with pytest.raises(ValueError):
        startup.wake_time(0, VDD, TIMES, samples, ready_from(2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        startup.read_phase(tmp_path, "early")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "startup_early.txt").write_text("1.01e-6 1.01e-6\nvalue 0.4\n")
    with pytest.raises(ValueError):
        startup.read_phase(tmp_path, "early")


def test_short_file_fails(tmp_path):
    write_phase(tmp_path, "early", 1.01e-6, np.full(8, 0.4), ready_from(2))
    lines = (tmp_path / "startup_early.txt").read_text().splitlines(keepends=True)
    (tmp_path / "startup_early.txt").write_text("".join(lines[:-1]))
    with pytest.raises(ValueError, match="values"):
        startup.read_phase(tmp_path, "early")
