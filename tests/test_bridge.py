import numpy as np
import pytest

from gibbous import bridge

VDD = 1.2
CODE0_RS = [15.0, 18.0, 22.0, 27.0, 34.0]
CODE16_RS = [27.0, 33.0, 40.0, 50.0, 68.0]


def record(gain0, gain16, vdd=VDD, bow0=0.0, bow16=0.0):
    """Held samples of an ideal bridge read with the given window slopes and a bow at mid-window."""
    codes, rs, held = [], [], []
    for code, resistors, gain, bow in ((0, CODE0_RS, gain0, bow0), (16, CODE16_RS, gain16, bow16)):
        vbrg = bridge.bridge_voltage(vdd, resistors)
        out = vdd / 2 + gain * (vbrg - vdd / 2) + code * 0.025 * vdd / 1.2
        out[2] += bow
        codes += [code] * len(resistors)
        rs += resistors
        held += list(out)
    return np.array(codes, float), np.array(rs), np.array(held)


def test_bridge_voltage_is_the_divider():
    assert bridge.bridge_voltage(1.2, 22.0) == pytest.approx(0.6)
    assert bridge.bridge_voltage(1.2, 66.0) == pytest.approx(0.3)


def test_ideal_gain_reads_zero_error():
    result = bridge.figures(*record(56 / 24, 56 / 24), VDD)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["balance_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_gain_half_is_caught():
    result = bridge.figures(*record(56 / 48, 56 / 48), VDD)
    assert result["gain_error_pct"] == pytest.approx(-50.0)


def test_worse_window_is_taken_in_either_order():
    low, high = 56 / 24 * 0.98, 56 / 24 * 1.01
    first = bridge.figures(*record(low, high), VDD)
    second = bridge.figures(*record(high, low), VDD)
    assert first["gain_error_pct"] == pytest.approx(-2.0)
    assert second["gain_error_pct"] == pytest.approx(-2.0)
    assert first["gain_error_code16_pct"] == pytest.approx(1.0)
    assert second["gain_error_code0_pct"] == pytest.approx(1.0)


def test_positive_error_keeps_its_sign():
    result = bridge.figures(*record(56 / 24 * 1.025, 56 / 24 * 0.99), VDD)
    assert result["gain_error_pct"] == pytest.approx(2.5)


def test_inl_of_a_bow_in_either_window():
    gain = 56 / 24
    for bows in ((2e-3, 0.5e-3), (0.5e-3, 2e-3)):
        result = bridge.figures(*record(gain, gain, bow0=bows[0], bow16=bows[1]), VDD)
        codes, rs, held = record(gain, gain, bow0=bows[0], bow16=bows[1])
        worst = []
        for code, bow in zip((0, 16), bows):
            vbrg = bridge.bridge_voltage(VDD, rs[codes == code])
            slope, intercept = np.polyfit(vbrg, held[codes == code], 1)
            residual = held[codes == code] - (slope * vbrg + intercept)
            worst.append(100 * np.max(np.abs(residual)) / (abs(slope) * np.ptp(vbrg)))
        assert result["inl_pct"] == pytest.approx(max(worst))
        assert result["inl_pct"] > 0.2


def test_gain_follows_the_supply():
    # the ratio, not the supply, sets VBRG, so the same gain reads the same at 1.14 V
    result = bridge.figures(*record(56 / 24, 56 / 24, vdd=1.14), 1.14)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    wrong = bridge.figures(*record(56 / 24, 56 / 24, vdd=1.14), 1.2)
    assert abs(wrong["gain_error_pct"]) > 1.0


def test_missing_window_fails():
    codes, rs, held = record(56 / 24, 56 / 24)
    keep = codes == 0
    with pytest.raises(ValueError, match="code 16"):
        bridge.figures(codes[keep], rs[keep], held[keep], VDD)


def test_unknown_code_fails():
    codes, rs, held = record(56 / 24, 56 / 24)
    codes[0] = 8
    with pytest.raises(ValueError, match="codes other than"):
        bridge.figures(codes, rs, held, VDD)


def test_not_a_number_fails():
    codes, rs, held = record(56 / 24, 56 / 24)
    held[3] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        bridge.figures(codes, rs, held, VDD)


def test_flat_window_fails():
    codes, rs, held = record(56 / 24, 56 / 24)
    held[codes == 16] = 0.05
    with pytest.raises(ValueError, match="does not move"):
        bridge.figures(codes, rs, held, VDD)


def test_samples_file(tmp_path):
    codes, rs, held = record(56 / 24, 56 / 24)
    index = np.arange(codes.size)
    path = tmp_path / "bridge_samples.txt"
    np.savetxt(path, np.column_stack([index, codes, index, rs, index, held]))
    read = bridge.read_samples(path)
    assert np.allclose(read[0], codes) and np.allclose(read[1], rs) and np.allclose(read[2], held)


def test_garbled_samples_file_fails(tmp_path):
    path = tmp_path / "bridge_samples.txt"
    np.savetxt(path, np.ones((10, 4)))
    with pytest.raises(ValueError, match="columns"):
        bridge.read_samples(path)
    with pytest.raises(OSError):
        bridge.read_samples(tmp_path / "missing.txt")
