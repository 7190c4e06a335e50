import numpy as np
import pytest

from gibbous import startup


def settling(enable_time, tau, count=8):
    times = enable_time + 1e-6 + 2e-6 * np.arange(count)
    return times, 0.4 + 0.1 * np.exp(-(times - enable_time) / tau)


def test_known_answer():
    times = np.array([2e-6, 4e-6, 6e-6, 8e-6])
    samples = np.array([0.5, 0.41, 0.4015, 0.4])
    assert startup.wake_time(1e-6, times, samples) == pytest.approx(5e-6)


def test_slower_settling_takes_longer():
    fast = startup.wake_time(1e-6, *settling(1e-6, 0.5e-6))
    slow = startup.wake_time(1e-6, *settling(1e-6, 1e-6))
    assert slow > fast


def test_error_of_either_sign_counts():
    times = np.array([2e-6, 4e-6, 6e-6])
    assert startup.wake_time(0, times, [0.397, 0.4005, 0.4]) == pytest.approx(4e-6)
    assert startup.wake_time(0, times, [0.403, 0.3995, 0.4]) == pytest.approx(4e-6)


def test_worst_phase_is_the_larger_in_both_orders():
    early = startup.wake_time(0, [2e-6, 4e-6, 6e-6, 8e-6], [0.5, 0.4, 0.4, 0.4])
    late = startup.wake_time(0, [2e-6, 4e-6, 6e-6, 8e-6], [0.5, 0.45, 0.4, 0.4])
    assert max(early, late) == late
    assert max(late, early) == late


def test_never_settling_fails():
    with pytest.raises(ValueError):
        startup.wake_time(0, [2e-6, 4e-6, 6e-6], [0.5, 0.45, 0.4])


def test_unequal_lists_fail():
    with pytest.raises(ValueError):
        startup.wake_time(0, [2e-6, 4e-6], [0.4, 0.4, 0.4])


def test_garbled_sample_fails():
    with pytest.raises(ValueError):
        startup.wake_time(0, [2e-6, 4e-6, 6e-6], [0.4, np.nan, 0.4])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        startup.read_phase(tmp_path, "early")
