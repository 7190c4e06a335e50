import numpy as np
import pytest

from gibbous import sweep


def ramp(step, vdd=1.2, start=0.4):
    return start + step * np.arange(sweep.CODES)


def test_ideal_ramp_has_no_error():
    result = sweep.figures(ramp(0.025), 1.2)
    assert abs(result["step_error_pct"]) < 1e-9
    assert result["dnl_lsb"] < 1e-9
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["inl_pct"] < 1e-9


def test_double_gain_reads_100_percent():
    assert sweep.figures(ramp(0.05), 1.2)["step_error_pct"] == pytest.approx(100.0)


def test_falling_ramp_reads_negative():
    result = sweep.figures(ramp(-0.025), 1.2)
    assert result["step_error_pct"] == pytest.approx(-200.0)
    assert result["min_step_lsb"] == pytest.approx(-1.0)


def test_step_scales_with_supply():
    assert sweep.figures(ramp(0.025 * 1.26 / 1.2), 1.26)["step_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("position", [3, 12])
def test_one_short_step_sets_dnl_and_min(position):
    values = ramp(0.025)
    values[position:] -= 0.0125
    result = sweep.figures(values, 1.2)
    assert result["min_step_lsb"] == pytest.approx(0.5, rel=1e-9)
    # the average step is 31/1280 V, and the short one misses it by 15/1280 V
    assert result["dnl_lsb"] == pytest.approx(15 / 31, rel=1e-9)


def test_bow_gives_inl():
    codes = np.arange(sweep.CODES)
    values = ramp(0.025) + 0.002 * (codes - 8) ** 2 / 64
    # The fit takes the bow's mean of 24/64 of 2 mV, so the end codes sit 40/64 of 2 mV
    # above the line, against a 0.4 V span.
    assert sweep.figures(values, 1.2)["inl_pct"] == pytest.approx(0.3125, rel=1e-9)


def test_wrong_count_fails():
    with pytest.raises(ValueError):
        sweep.figures(np.zeros(16), 1.2)


def test_garbled_value_fails():
    values = ramp(0.025)
    values[4] = np.nan
    with pytest.raises(ValueError):
        sweep.figures(values, 1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        sweep.read_samples(tmp_path / "absent.txt")


def test_short_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0.4\n1 0.425\n")
    with pytest.raises(ValueError):
        sweep.read_samples(path)
