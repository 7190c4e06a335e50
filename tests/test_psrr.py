import numpy as np
import pytest

from gibbous import psrr

VDD = 1.2
STEP = 0.02
TIMES = [8.98e-6, 12.98e-6, 16.98e-6]
SUPPLIES = [VDD, VDD + STEP, VDD]
READY = [VDD] * 3


def write_samples(folder, outputs, supplies=SUPPLIES, ready=READY, grounds=(0.6, 0.61, 0.6)):
    values = []
    for record in zip(TIMES, outputs, supplies, ready, grounds):
        values += record
    rows = "".join(f" {index:.10e}  {value:.10e} \n" for index, value in enumerate(values))
    (folder / "psrr_samples.txt").write_text(rows)


def test_known_answer(tmp_path):
    # 0.51 V/V: the error from VDD/2 is 0.01 V/V, 40 dB
    write_samples(tmp_path, [0.6, 0.6 + 0.51 * STEP, 0.6])
    figures = psrr.psrr_figures(tmp_path)
    assert figures["dvout_dvdd"] == pytest.approx(0.51, rel=1e-9)
    assert figures["rejection_db"] == pytest.approx(40.0, rel=1e-9)
    assert figures["rejection_worst_db"] == pytest.approx(40.0, rel=1e-9)
    assert figures["agnd_dvdd"] == pytest.approx(0.5, rel=1e-9)


def test_ratiometric_ideal_away_from_balance(tmp_path):
    # held output at 0.45 V on 1.2 V, 150 mV below analog ground: ideal 0.375 V/V
    gain = 0.375 - 0.01
    write_samples(tmp_path, [0.45, 0.45 + gain * STEP, 0.45])
    figures = psrr.psrr_figures(tmp_path)
    assert figures["balance_offset_mv"] == pytest.approx(-150.0, rel=1e-9)
    assert figures["ratiometric_dvdd"] == pytest.approx(0.375, rel=1e-9)
    assert figures["ratiometric_rejection_db"] == pytest.approx(40.0, rel=1e-6)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(1 / (0.5 - gain)), rel=1e-9)


def test_linear_drift_cancels_in_the_mean():
    drift = np.array([0.0, 1e-3, 2e-3])
    outputs = np.array([0.6, 0.6 + 0.49 * STEP, 0.6]) + drift
    gain, gain_up, gain_down = psrr.supply_rejection(TIMES, outputs, SUPPLIES, READY)
    assert gain == pytest.approx(0.49, rel=1e-9)
    assert gain_up == pytest.approx(0.49 + 1e-3 / STEP, rel=1e-9)
    assert gain_down == pytest.approx(0.49 - 1e-3 / STEP, rel=1e-9)


def test_worst_step_in_either_order(tmp_path):
    # the step with the larger error from 0.5 V/V sets the worst rejection, first or second
    for drift in (1e-4, -1e-4):
        write_samples(tmp_path, [0.6, 0.6 + 0.5 * STEP + 2e-5, 0.6 + drift])
        figures = psrr.psrr_figures(tmp_path)
        up = 0.5 + 2e-5 / STEP
        down = 0.5 + (2e-5 - drift) / STEP
        worst = min(psrr.rejection_db(up), psrr.rejection_db(down))
        assert figures["rejection_worst_db"] == pytest.approx(worst, rel=1e-9)
        assert worst == pytest.approx(20 * np.log10(1 / max(abs(up - 0.5), abs(down - 0.5))), rel=1e-9)


def test_error_of_either_sign_counts():
    assert psrr.rejection_db(0.52) == pytest.approx(psrr.rejection_db(0.48), rel=1e-9)
    assert psrr.rejection_db(0.5 + 1e-3) == pytest.approx(60.0, rel=1e-9)


def test_exact_tracking_fails():
    with pytest.raises(ValueError, match="exactly"):
        psrr.rejection_db(0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        psrr.psrr_figures(tmp_path)


def test_short_file_fails(tmp_path):
    (tmp_path / "psrr_samples.txt").write_text(" 0  8.98e-6 \n 1  0.6 \n")
    with pytest.raises(ValueError, match="expected time"):
        psrr.psrr_figures(tmp_path)


def test_ready_low_fails():
    with pytest.raises(ValueError, match="READY is low"):
        psrr.supply_rejection(TIMES, [0.6, 0.61, 0.6], SUPPLIES, [VDD, 0.0, VDD])


def test_step_too_small_fails():
    with pytest.raises(ValueError, match="too small"):
        psrr.supply_rejection(TIMES, [0.6, 0.61, 0.6], [VDD, VDD + 1e-4, VDD], READY)


def test_nan_fails():
    with pytest.raises(ValueError, match="not a number"):
        psrr.supply_rejection(TIMES, [0.6, np.nan, 0.6], SUPPLIES, READY)
