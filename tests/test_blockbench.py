import pytest

from gibbous import blockbench


def test_corner_header_names_each_library_section():
    header = blockbench.corner_header({"name": "fast_hot", "process": "ff", "vdd": 1.26, "temp": 100, "res": "bcs", "cap": "bcs"})
    assert ".lib cornerMOSlv.lib mos_ff" in header
    assert ".lib cornerRES.lib res_bcs" in header
    assert ".lib cornerCAP.lib cap_bcs" in header
    assert ".temp 100" in header
    assert ".param vdd=1.26" in header


def test_corner_header_defaults_the_passives_to_typical():
    header = blockbench.corner_header({"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27})
    assert ".lib cornerRES.lib res_typ" in header
    assert ".lib cornerCAP.lib cap_typ" in header
    assert "mos_ff" not in header


def test_corner_header_refuses_an_unknown_level():
    with pytest.raises(ValueError):
        blockbench.corner_header({"name": "odd", "process": "xx", "vdd": 1.2, "temp": 27})


def test_corners_come_from_both_configurations():
    found = blockbench.corners()
    assert {"tt", "slow_cold", "fast_hot", "ff_passive_slow", "ss_cold_low"} <= set(found)
    assert found["slow_cold"]["vdd"] == pytest.approx(1.14, rel=1e-9)
    assert found["ff_passive_slow"]["cap"] == "wcs"


def test_check_log_flags_failures_and_passes_figures():
    clean = "error_uv_0after0 = 1.0\nreset_pm_deg = 65\n"
    assert blockbench.check_log(clean) == []
    assert blockbench.check_log("Error: unknown subckt\n")
    assert blockbench.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        blockbench.main(["gc_integrator", "nocorner"])
