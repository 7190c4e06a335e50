import math

import pytest

from gibbous import noise

HEADER = "Title: test\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: {count}\nNo. Points: 1\nVariables:\n"


def write_raw(path, entries):
    lines = [HEADER.format(count=len(entries))]
    for index, (name, _) in enumerate(entries):
        lines.append(f"\t{index}\tv({name})\tvoltage\n")
    lines.append("Values:\n")
    for index, (_, value) in enumerate(entries):
        lines.append(f" 0\t{value!r}\n" if index == 0 else f"\t{value!r}\n")
    path.write_text("".join(lines))


def device(path, idid, igig):
    # a device total that reads wrong, as the OSDI devices give it, and its parts
    return [
        (f"onoise_total_n.{path}.nsg13_lv_nmos", 1.0),
        (f"onoise_total_n.{path}.nsg13_lv_nmos_idid", idid),
        (f"onoise_total_n.{path}.nsg13_lv_nmos_igig", igig),
    ]


def sample_entries():
    entries = [("onoise_total", math.sqrt(3e-6 ** 2 + 4e-6 ** 2 + 12e-6 ** 2))]
    entries += device("xdut.xint.xmin1", 3e-6, 4e-6)
    entries += device("xdut.xref.xspf_an", 12e-6, 0.0)
    entries.append(("inoise_total", 5.0))
    return entries


def test_parts_skip_device_totals_and_add_in_power(tmp_path):
    write_raw(tmp_path / "n.raw", sample_entries())
    total, parts = noise.noise_parts(noise.read_integrated(tmp_path / "n.raw"))
    assert total == pytest.approx(13e-6)
    assert noise.block_noise(parts, ("xint",)) == pytest.approx(5e-6)
    assert noise.block_noise(parts, ("xref",)) == pytest.approx(12e-6)
    assert noise.block_noise(parts, ("xint", "xref")) == pytest.approx(13e-6)
    with pytest.raises(ValueError):
        noise.block_noise(parts, ("xagnd",))
    assert noise.device_noise(parts) == pytest.approx({"xint.xmin1": 5e-6, "xref.xspf_an": 12e-6})


def test_parts_that_miss_the_total_fail(tmp_path):
    entries = sample_entries()
    entries[0] = ("onoise_total", 26e-6)
    write_raw(tmp_path / "n.raw", entries)
    with pytest.raises(ValueError):
        noise.noise_parts(noise.read_integrated(tmp_path / "n.raw"))


def test_missing_total_or_garbled_value_fails(tmp_path):
    write_raw(tmp_path / "a.raw", sample_entries()[1:])
    with pytest.raises(ValueError):
        noise.read_integrated(tmp_path / "a.raw")
    text = (tmp_path / "a.raw").read_text().replace("3e-06", "three")
    (tmp_path / "b.raw").write_text(text)
    with pytest.raises(ValueError):
        noise.read_integrated(tmp_path / "b.raw")
    with pytest.raises(OSError):
        noise.read_integrated(tmp_path / "absent.raw")


def test_output_scale():
    # 0.5 mV/fF at 1.2 V
    assert noise.output_per_ff(1.2) == pytest.approx(0.5e-3)
    assert noise.output_per_ff(1.2, 1.1) == pytest.approx(0.5e-3 / 1.1)


def test_terms_add_in_power_and_refer_to_the_input():
    total, input_ff = noise.combine({"a": 0.3e-3, "b": 0.4e-3}, 1.2)
    assert total == pytest.approx(0.5e-3)
    assert input_ff == pytest.approx(1.0)
    _, doubled = noise.combine({"a": 0.6e-3, "b": 0.8e-3}, 1.2)
    assert doubled == pytest.approx(2.0)


def test_garbled_terms_fail():
    with pytest.raises(ValueError):
        noise.combine({"a": float("nan")}, 1.2)
    with pytest.raises(ValueError):
        noise.combine({"a": -1e-3}, 1.2)


def test_ktc_of_one_picofarad():
    # sqrt(kT/C) at 27 C and 1 pF is 64.4 uV
    assert noise.ktc_error_pct(64.36e-6, 1e-12, 27.0) == pytest.approx(0.0, abs=0.1)
    assert noise.ktc_error_pct(2 * 64.36e-6, 1e-12, 27.0) == pytest.approx(100.0, abs=0.2)
    assert noise.ktc_error_pct(64.36e-6, 4e-12, 27.0) == pytest.approx(100.0, abs=0.2)
    with pytest.raises(ValueError):
        noise.ktc_error_pct(0.0, 1e-12, 27.0)


def test_cap_scale_from_environment():
    assert noise.cap_scale_from_environment({"SIGNOFF_CAP": "wcs"}) == 1.1
    assert noise.cap_scale_from_environment({"SIGNOFF_PROCESS": "tt"}) == 1.0
    with pytest.raises(ValueError):
        noise.cap_scale_from_environment({"SIGNOFF_PROCESS": "ss"})
    with pytest.raises(ValueError):
        noise.cap_scale_from_environment({"SIGNOFF_CAP": "nocap"})
