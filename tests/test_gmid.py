import math

import numpy as np
import pytest

from gibbous import gmid

THERMAL = 0.025852
VGS = np.arange(0.0, 1.2001, 0.005)


def test_subthreshold_exponential():
    slope = 1.3
    current = 1e-12 * np.exp(VGS / (slope * THERMAL))
    result = gmid.gm_over_id(VGS, current)
    assert result == pytest.approx(np.full(VGS.size, 1 / (slope * THERMAL)), rel=0.01)


def test_square_law():
    threshold = 0.4
    vgs = VGS[VGS > 0.5]
    current = 2e-4 * (vgs - threshold) ** 2
    result = gmid.gm_over_id(vgs, current)
    assert result == pytest.approx(2 / (vgs - threshold), rel=0.01)
    assert gmid.vdsat_estimate(result) == pytest.approx(vgs - threshold, rel=0.01)


def test_falling_current_gives_negative_slope():
    current = 1e-6 * np.exp(-VGS / 0.05)
    assert gmid.gm_over_id(VGS, current) == pytest.approx(np.full(VGS.size, -20.0), rel=0.01)


def test_linear_output_conductance():
    vds = np.array([0.298, 0.3, 0.302])
    current = 1e-5 + 2e-7 * (vds - 0.3)
    assert gmid.conductance(vds, current) == pytest.approx(np.full(3, 2e-7), rel=1e-6)
    assert gmid.intrinsic_gain(4e-5, 2e-7) == pytest.approx(200.0)


def test_transit_frequency():
    assert gmid.transit_frequency(1e-3, 1e-13) == pytest.approx(1e-3 / (2 * math.pi * 1e-13))


def test_value_at_gm_id_is_interpolated():
    rows = [{"gm_id": value, "gain": 10 * index} for index, value in enumerate([20, 25, 18, 12, 6])]
    assert gmid.at_gm_id(rows, 15.0, "gain") == pytest.approx(25.0)
    with pytest.raises(ValueError):
        gmid.at_gm_id(rows, 3.0, "gain")


@pytest.mark.parametrize("current", [np.zeros(5), np.array([1e-9, 2e-9, np.nan, 4e-9, 5e-9])])
def test_bad_current_fails(current):
    with pytest.raises(ValueError):
        gmid.gm_over_id(np.linspace(0, 0.4, 5), current)


NAMES = ["@n.xm0.nsg13_lv_nmos[ids]", "@n.xm0.nsg13_lv_nmos[gm]"]
HEADER = " v-sweep " + " ".join(NAMES) + "\n"


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(HEADER + " 0.0 1e-9 3e-8 \n 0.005 1.2e-9 3.5e-8 \n")
    columns = gmid.read_sweep(path, NAMES, 2)
    assert columns["scale"] == pytest.approx([0.0, 0.005])
    assert columns[NAMES[1]] == pytest.approx([3e-8, 3.5e-8])


@pytest.mark.parametrize("text", [
    "",
    HEADER + " 0.0 1e-9 3e-8 \n 0.005 1.2e-9 nonsense \n",
    HEADER + " 0.0 1e-9 3e-8 \n 0.005 1.2e-9 \n",
    HEADER + " 0.0 1e-9 3e-8 \n",
    " v-sweep " + NAMES[0] + "\n 0.0 1e-9 \n 0.005 1.2e-9 \n",
])
def test_garbled_sweep_file_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        gmid.read_sweep(path, NAMES, 2)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(OSError):
        gmid.read_sweep(tmp_path / "absent.txt", NAMES, 2)
