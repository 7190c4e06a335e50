import pytest

from gibbous import area

CASES = "tests/cases/area/cells.spice"


def test_mos_mim_and_resistor_footprints():
    kind, mos = area.device_area("sg13_lv_nmos", {"w": "2u", "l": "0.5u", "ng": "2"})
    assert kind == "mos"
    assert mos == pytest.approx((2 * (0.5 + 0.48) + 0.48) * (1.0 + 1.2))
    assert area.device_area("cap_cmim", {"w": "10u", "l": "10u"}) == ("mim", pytest.approx(12.28 ** 2))
    assert area.device_area("rppd", {"w": "1u", "l": "10u", "b": "1"}) == ("resistor", pytest.approx(2.0 * 10 * 2))
    assert area.device_area("nokit_device", {"w": "1u"}) is None


def test_hierarchy_sums_copies():
    circuits = area.read_subcircuits([CASES])
    parts = area.footprints("gibbous_cap", circuits, {"sg13g2_inv_1": 7.0})
    leaf_mos = area.device_area("sg13_lv_nmos", {"w": "2u", "l": "0.5u", "ng": "2"})[1]
    assert parts["mos"] == pytest.approx(2 * leaf_mos)
    assert parts["mim"] == pytest.approx(2 * 12.28 ** 2)
    assert parts["resistor"] == pytest.approx(40.0)
    assert parts["cells"] == pytest.approx(7.0 / area.PLACEMENT_DENSITY)


def test_missing_subcircuit_fails():
    circuits = area.read_subcircuits([CASES])
    del circuits["leaf"]
    with pytest.raises(ValueError, match="leaf"):
        area.footprints("gibbous_cap", circuits, {"sg13g2_inv_1": 7.0})


def test_unknown_model_fails():
    circuits = {"top": {"devices": [("nokit_device", {"w": "1u"})], "instances": []}}
    with pytest.raises(ValueError, match="no footprint rule"):
        area.footprints("top", circuits, {})


def test_routing_factor_and_estimate():
    parts = {"mos": 100.0, "mim": 50.0, "resistor": 10.0}
    factor = area.routing_factor(parts, drawn_area=1000.0, mim_area=385.0)
    assert factor == pytest.approx((1000.0 - 385.0 - 15.0) / 100.0)
    assert area.estimate(parts, 2.0) == pytest.approx(50.0 + 15.0 + 200.0)
    with pytest.raises(ValueError):
        area.routing_factor(parts, drawn_area=300.0, mim_area=400.0)
    with pytest.raises(ValueError):
        area.routing_factor({"mim": 1.0}, drawn_area=300.0, mim_area=10.0)


def test_unplaced_block_fails():
    circuits = area.read_subcircuits([CASES])
    with pytest.raises(ValueError, match="not placed"):
        area.block_instances(circuits, top="gibbous_cap")


def test_unreadable_size_fails():
    with pytest.raises(ValueError):
        area.value("2x")
