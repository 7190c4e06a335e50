import numpy as np
import pytest

from gibbous import noise


def test_integrate_noise_alone():
    # 0.5 mV/fF at 1.2 V, so 0.5 mV rms at VOUT is 1 fF
    assert noise.input_noise_ff(0, 0.5e-3, 0, 1.2) == pytest.approx(1.0)


def test_reset_noise_is_multiplied_by_cin_over_cf():
    gain = (3.2 + 1 + 4.35) / 1.2
    assert noise.input_noise_ff(0.5e-3 / gain, 0, 0, 1.2) == pytest.approx(1.0)


def test_terms_add_in_power():
    assert noise.input_noise_ff(0, 0.3e-3, 0.4e-3, 1.2) == pytest.approx(1.0)


def test_doubling_all_noise_doubles_the_figure():
    one = noise.input_noise_ff(20e-6, 0.2e-3, 0.1e-3, 1.2)
    assert noise.input_noise_ff(40e-6, 0.4e-3, 0.2e-3, 1.2) == pytest.approx(2 * one)


def test_capacitor_corner_keeps_integrate_noise_in_ff_with_cf():
    assert noise.input_noise_ff(0, 0.5e-3, 0, 1.2, 1.1) == pytest.approx(1.1)


def test_cap_scale_from_environment():
    assert noise.cap_scale_from_environment({"SIGNOFF_CAP": "wcs"}) == 1.1
    assert noise.cap_scale_from_environment({"SIGNOFF_PROCESS": "tt"}) == 1.0
    with pytest.raises(ValueError):
        noise.cap_scale_from_environment({"SIGNOFF_PROCESS": "ss"})
    with pytest.raises(ValueError):
        noise.cap_scale_from_environment({"SIGNOFF_CAP": "nocap"})


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        noise.input_noise_ff(np.nan, 0, 0, 1.2)
    with pytest.raises(ValueError):
        noise.input_noise_ff(-1e-3, 0, 0, 1.2)


def test_missing_or_short_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_sigmas(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text("1 1\n2 2\n")
    with pytest.raises(ValueError):
        noise.read_sigmas(path)
