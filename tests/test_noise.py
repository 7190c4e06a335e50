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
    assert noise.block_noise(parts, ("xint",), held=("xref",)) == pytest.approx(5e-6)
    assert noise.block_noise(parts, ("xref",), held=("xint",)) == pytest.approx(12e-6)
    assert noise.block_noise(parts, ("xint", "xref")) == pytest.approx(13e-6)
    with pytest.raises(ValueError):
        noise.block_noise(parts, ("xagnd",), held=("xint", "xref"))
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
    # 0.5 mV/fF at 1.2 V with 1.2 pF
    assert noise.output_per_ff(1.2, 1.2e-12) == pytest.approx(0.5e-3, rel=1e-9)
    assert noise.output_per_ff(1.2, 2.4e-12) == pytest.approx(0.25e-3, rel=1e-9)
    assert noise.output_per_ff(1.26, 1.2e-12) == pytest.approx(0.525e-3, rel=1e-9)


def test_terms_add_in_power_and_refer_to_the_input():
    total, input_ff = noise.combine({"a": 0.3e-3, "b": 0.4e-3}, 1.2, 1.2e-12)
    assert total == pytest.approx(0.5e-3, rel=1e-9)
    assert input_ff == pytest.approx(1.0, rel=1e-9)
    _, doubled = noise.combine({"a": 0.6e-3, "b": 0.8e-3}, 1.2, 1.2e-12)
    assert doubled == pytest.approx(2.0, rel=1e-9)


def test_measured_charge_gain_refers_the_noise():
    # 2 % more charge gain capacitance needs 2 % more sensor change for the same output
    _, input_ff = noise.combine({"a": 0.5e-3}, 1.2, 1.224e-12)
    assert input_ff == pytest.approx(1.02, rel=1e-9)
    _, input_ff = noise.combine({"a": 0.5e-3}, 1.2, 1.103e-12)
    assert input_ff == pytest.approx(1.103 / 1.2, rel=1e-9)


@pytest.mark.parametrize("charge_gain", [1.2e-15, 1.2e-9, -1.2e-12, 0.0, float("nan")])
def test_implausible_charge_gain_fails(charge_gain):
    with pytest.raises(ValueError):
        noise.combine({"a": 0.5e-3}, 1.2, charge_gain)


def test_charge_gain_file(tmp_path):
    path = tmp_path / "noise_charge_gain.txt"
    path.write_text("charge_gain_f = 1.2238833767e-12\n")
    assert noise.read_printed(path, "charge_gain_f") == pytest.approx(1.2238833767e-12, rel=1e-9)
    path.write_text("charge_gain_f = -1.2238833767e-12\n")
    assert noise.read_printed(path, "charge_gain_f") == pytest.approx(-1.2238833767e-12, rel=1e-9)


@pytest.mark.parametrize("text", ["", "charge_gain_f = \n", "charge_gain_f = x\n", "cap_f = 1e-12\n",
                                  "charge_gain_f = nan\n", "charge_gain_f = 1e-12\ncharge_gain_f = 2e-12\n"])
def test_missing_or_garbled_charge_gain_fails(tmp_path, text):
    path = tmp_path / "noise_charge_gain.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_printed(path, "charge_gain_f")
    with pytest.raises(OSError):
        noise.read_printed(tmp_path / "absent.txt", "charge_gain_f")


def test_garbled_terms_fail():
    with pytest.raises(ValueError):
        noise.combine({"a": float("nan")}, 1.2, 1.2e-12)
    with pytest.raises(ValueError):
        noise.combine({"a": -1e-3}, 1.2, 1.2e-12)


def test_ktc_of_one_picofarad():
    # sqrt(kT/C) at 27 C and 1 pF is 64.4 uV
    assert noise.ktc_error_pct(64.36e-6, 1e-12, 27.0) == pytest.approx(0.0, abs=0.1)
    assert noise.ktc_error_pct(2 * 64.36e-6, 1e-12, 27.0) == pytest.approx(100.0, abs=0.2)
    assert noise.ktc_error_pct(64.36e-6, 4e-12, 27.0) == pytest.approx(100.0, abs=0.2)
    with pytest.raises(ValueError):
        noise.ktc_error_pct(0.0, 1e-12, 27.0)


def write_terms(folder, per_block=1e-4, extra=None):
    # one device of every counted block in each term, each carrying per_block
    for filename, blocks, _ in noise.TERMS.values():
        entries = [(f"onoise_total_n.xdut.{block}.xm1.nsg13_lv_nmos_idid", per_block) for block in blocks]
        entries += (extra or {}).get(filename, [])
        total = math.sqrt(sum(value ** 2 for _, value in entries))
        write_raw(folder / filename, [("onoise_total", total)] + entries)


def test_macro_figures_from_the_bench_files(tmp_path, capsys):
    write_terms(tmp_path)
    (tmp_path / "noise_charge_gain.txt").write_text("charge_gain_f = 1.224e-12\n")
    noise.macro(str(tmp_path), {"SIGNOFF_VDD": "1.2"})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    counts = {term: len(blocks) for term, (_, blocks, _) in noise.TERMS.items()}
    assert counts == {"reset_ota": 3, "reset_switches": 1, "ground": 3, "sample": 5, "hold": 2}
    for term, count in counts.items():
        assert float(printed[f"{term}_uv"]) == pytest.approx(100 * math.sqrt(count), rel=1e-3)
    # 14 sources of 100 uV add to 374 uV, 0.748 fF at 0.5 mV/fF and 0.763 fF at 1.224 pF
    assert float(printed["total_uv"]) == pytest.approx(100 * math.sqrt(14), rel=1e-3)
    assert float(printed["input_ff"]) == pytest.approx(1e-4 * math.sqrt(14) / 0.5e-3 * 1.02, rel=1e-3)
    assert float(printed["charge_gain_ff"]) == pytest.approx(1224.0, rel=1e-4)
    breakdown = (tmp_path / "noise_breakdown.txt").read_text()
    assert "sample xagnd 100.00 uV at VOUT" in breakdown
    (tmp_path / "noise_charge_gain.txt").unlink()
    with pytest.raises(OSError):
        noise.macro(str(tmp_path), {"SIGNOFF_VDD": "1.2"})


@pytest.mark.parametrize("term", sorted(noise.TERMS))
def test_a_source_outside_the_listed_blocks_fails(tmp_path, term):
    filename, blocks, _ = noise.TERMS[term]
    # 12 uV against 100 uV a counted block is 1.44 % of the power, or less with more blocks
    outside = 12e-6 * math.sqrt(len(blocks))
    write_terms(tmp_path, extra={filename: [("onoise_total_n.xdut.xclock.xm9.nsg13_lv_nmos_idid", outside)]})
    (tmp_path / "noise_charge_gain.txt").write_text("charge_gain_f = 1.2e-12\n")
    with pytest.raises(ValueError, match="xclock"):
        noise.macro(str(tmp_path), {"SIGNOFF_VDD": "1.2"})


def test_completeness_bound_is_one_percent_of_the_counted_power(tmp_path):
    parts = [("xdut.xint.xm1_idid", 100e-6), ("xdut.xbias.xm1_idid", 100e-6), ("xdut.xseq.xm1_idid", 14e-6)]
    assert noise.block_noise(parts, ("xint", "xbias")) == pytest.approx(math.sqrt(2) * 100e-6)
    parts[2] = ("xdut.xseq.xm1_idid", 15e-6)
    with pytest.raises(ValueError, match="xseq"):
        noise.block_noise(parts, ("xint", "xbias"))
    assert noise.block_noise(parts, ("xint", "xbias"), held=("xseq",)) == pytest.approx(math.sqrt(2) * 100e-6)
    # a bench part outside the macro counts against the bound as a block does
    parts[2] = ("rsource_thermal", 15e-6)
    with pytest.raises(ValueError, match="rsource"):
        noise.block_noise(parts, ("xint", "xbias"))
    assert noise.block_noise(parts, ("xint", "xbias"), bench_parts=("rsource",)) == pytest.approx(
        math.sqrt(2 * 100e-6 ** 2 + 15e-6 ** 2))


def test_a_counted_block_without_noise_fails(tmp_path):
    write_terms(tmp_path)
    filename = noise.TERMS["reset_ota"][0]
    entries = [("onoise_total", 1e-4), ("onoise_total_n.xdut.xint.xm1.nsg13_lv_nmos_idid", 1e-4)]
    write_raw(tmp_path / filename, entries)
    (tmp_path / "noise_charge_gain.txt").write_text("charge_gain_f = 1.2e-12\n")
    with pytest.raises(ValueError, match="xbias"):
        noise.macro(str(tmp_path), {"SIGNOFF_VDD": "1.2"})


def test_output_per_ohm_at_balance():
    # 1.2 V across 44 kohm moves VBRG by 13.6 uV per ohm, times 56/24 units at the drawn Cf
    per_ohm = noise.output_per_ohm(1.2, 2.8e-12, 1.2e-12)
    assert per_ohm == pytest.approx(1.2 * 22e3 / 44e3 ** 2 * 2.8 / 1.2, rel=1e-9)
    assert per_ohm == pytest.approx(31.8e-6, rel=1e-3)
    assert noise.output_per_ohm(1.2, 2.8e-12, 1.8e-12) == pytest.approx(per_ohm * 1.2 / 1.8, rel=1e-9)
    assert noise.output_per_ohm(1.2, 5.6e-13 * 2.5, 1.2e-12) == pytest.approx(per_ohm / 2, rel=1e-9)
    for fixed in (2.8e-15, float("nan")):
        with pytest.raises(ValueError):
            noise.output_per_ohm(1.2, fixed, 1.2e-12)


def test_bench_parts_count_only_where_named(tmp_path):
    entries = [("onoise_total", math.sqrt(3e-6 ** 2 + 4e-6 ** 2 + 12e-6 ** 2))]
    entries += device("xdut.xref.xspfa_bn", 3e-6, 0.0)
    entries += [("onoise_total_rbridge_r", 1.0), ("onoise_total_rbridge_r_thermal", 4e-6),
                ("onoise_total_rsource", 1.0), ("onoise_total_rsource_thermal", 12e-6)]
    write_raw(tmp_path / "n.raw", entries)
    _, parts = noise.noise_parts(noise.read_integrated(tmp_path / "n.raw"))
    held = ("rsource",)
    assert noise.block_noise(parts, ("xref",), held=held + ("rbridge_r",)) == pytest.approx(3e-6)
    with pytest.raises(ValueError, match="rbridge_s"):
        noise.block_noise(parts, ("xref",), held=held, bench_parts=noise.BRIDGE_RESISTORS)
    entries += [("onoise_total_rbridge_s_thermal", 1e-9)]
    entries[0] = ("onoise_total", math.sqrt(3e-6 ** 2 + 4e-6 ** 2 + 12e-6 ** 2 + 1e-18))
    write_raw(tmp_path / "n.raw", entries)
    _, parts = noise.noise_parts(noise.read_integrated(tmp_path / "n.raw"))
    assert noise.block_noise(parts, ("xref",), held=held, bench_parts=noise.BRIDGE_RESISTORS) == pytest.approx(5e-6)


def test_bridge_figures_from_the_bench_files(tmp_path, capsys):
    # the bridge's resistors count in the reset-switch term and are held there for the others
    bridge = [("onoise_total_rbridge_s_thermal", 1e-4), ("onoise_total_rbridge_r_thermal", 1e-4)]
    write_terms(tmp_path, extra={filename: bridge for filename, _, _ in noise.TERMS.values()})
    (tmp_path / "noise_charge_gain.txt").write_text("charge_gain_f = 1.2e-12\n")
    (tmp_path / "noise_fixed_cap.txt").write_text("cfix_f = 2.8e-12\n")
    noise.macro(str(tmp_path), {"SIGNOFF_VDD": "1.2"}, bridge=True)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 14 block sources and the bridge's two resistors, all 100 uV
    assert float(printed["reset_switches_uv"]) == pytest.approx(100 * math.sqrt(3), rel=1e-3)
    assert float(printed["total_uv"]) == pytest.approx(100 * math.sqrt(16), rel=1e-3)
    assert float(printed["noise_ohm"]) == pytest.approx(1e-4 * math.sqrt(16) / 31.818e-6, rel=1e-3)
    assert "input_ff" not in printed
    # in the capacitive mode the same resistor is outside every list
    with pytest.raises(ValueError, match="rbridge_s"):
        noise.macro(str(tmp_path), {"SIGNOFF_VDD": "1.2"})
    (tmp_path / "noise_fixed_cap.txt").unlink()
    with pytest.raises(OSError):
        noise.macro(str(tmp_path), {"SIGNOFF_VDD": "1.2"}, bridge=True)
