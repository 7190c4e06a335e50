import os
from pathlib import Path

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


CASES = Path(__file__).parent / "cases" / "blockbench"
STUB = """#!/bin/sh
echo "$@" > "$STUB_ARGS"
cat "$STUB_OUT"
if [ -n "$STUB_ERR" ]; then cat "$STUB_ERR" >&2; fi
exit 0
"""


@pytest.fixture
def stub_ngspice(tmp_path, monkeypatch):
    """An ngspice first on PATH that prints a case log and exits 0, with a kit that holds only .spiceinit."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(STUB)
    script.chmod(0o755)
    kit = tmp_path / "kit"
    (kit / blockbench.KIT / "libs.tech" / "ngspice").mkdir(parents=True)
    (kit / blockbench.KIT / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("STUB_ARGS", str(tmp_path / "args"))
    monkeypatch.delenv("STUB_ERR", raising=False)

    def use(out, err=None):
        monkeypatch.setenv("STUB_OUT", str(CASES / out))
        if err:
            monkeypatch.setenv("STUB_ERR", str(CASES / err))
        return tmp_path

    return use


def test_run_fails_on_a_measure_out_of_interval(stub_ngspice):
    folder = stub_ngspice("stale_measure.out", "stale_measure.err")
    name, clean, log, failures = blockbench.run("gc_integrator", blockbench.corners()["tt"], folder / "run")
    assert (folder / "args").read_text().startswith("-b ")
    assert name == "tt"
    assert not clean
    assert "vint_16after0 = 4.011524e-01" in log
    assert any("out of interval" in line for line in failures)
    assert any("failed!" in line for line in failures)


def test_run_passes_clean_figures(stub_ngspice):
    folder = stub_ngspice("clean.out")
    name, clean, log, failures = blockbench.run("gc_integrator", blockbench.corners()["fast_hot"], folder / "run")
    assert (folder / "args").read_text().startswith("-b ")
    assert (name, clean, failures) == ("fast_hot", True, [])
    found = {figure: value for figure, value, _ in blockbench.figures(log)[0]}
    assert found["reset_pm_deg"] == pytest.approx(77.8896, rel=1e-9)
    assert found["vint_0after0"] == pytest.approx(0.4011524, rel=1e-9)


def test_run_fails_on_a_figure_that_is_no_number(stub_ngspice):
    folder = stub_ngspice("nan_figure.out")
    name, clean, log, failures = blockbench.run("gc_integrator", blockbench.corners()["tt"], folder / "run")
    assert not clean
    assert failures == ["unparsed figure: reset_pm_deg = nan"]


def test_main_withholds_the_figures_of_a_failed_run(stub_ngspice, capsys):
    folder = stub_ngspice("stale_measure.out", "stale_measure.err")
    assert blockbench.main(["gc_integrator", "tt", "--out", str(folder / "out")]) == 1
    printed = capsys.readouterr().out
    assert "FAILED at tt" in printed
    assert "vint_16after0" not in printed
    assert "budget" not in printed


def test_main_prints_figures_and_a_verdict_per_budget(stub_ngspice, capsys):
    folder = stub_ngspice("clean.out")
    assert blockbench.main(["gc_integrator", "slow_cold", "--out", str(folder / "out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "reset_pm_deg = 7.788960e+01" in lines
    assert not any(line.startswith(("Doing", "Note", "reset_ugf ", "mid_low ")) for line in lines)
    assert "budget at slow_cold: cascode_min_ua = 10.94 uA, limit at least 4 uA: met" in lines
    assert "budget at slow_cold: ota_gain_min_db = 36.54 dB, limit at least 66 dB: missed" in lines
    assert sum(line.startswith("budget at slow_cold: ") for line in lines) == len(blockbench.BUDGETS["gc_integrator"])


def test_main_fails_when_a_budget_figure_is_missing(stub_ngspice, capsys):
    folder = stub_ngspice("missing_budget.out")
    assert blockbench.main(["gc_integrator", "tt", "--out", str(folder / "out")]) == 1
    assert "budget at tt: slew_ua printed 0 times, limit at least 15 uA: unread" in capsys.readouterr().out


def test_check_log_flags_a_failed_measure_on_either_stream():
    assert blockbench.check_log("Error: measure  v_end  find(AT) : out of interval\n")
    assert blockbench.check_log(" meas tran v_end find v(vint) at=3.989u failed!\n")
    assert blockbench.check_log("measure v_mid find(AT) : out of interval\n")
    assert blockbench.check_log(" Reference value :  0.00000e+00Error: no such vector v_end\n")
    assert blockbench.check_log("Warning from checkvalid: vector v_end is not available or has zero length.\n")
    assert blockbench.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == []


def test_figures_pass_only_print_lines():
    text = (CASES / "clean.out").read_text()
    found, unparsed = blockbench.figures(text)
    assert unparsed == []
    assert [name for name, _, _ in found] == ["cascode_min_ua", "slew_ua", "tail_move_pct", "reset_pm_deg",
                                             "int_pm_deg", "reset_ugf_mhz", "ota_gain_min_db", "vint_0after0"]
    assert text.count("Doing analysis at TEMP = ") == 2


def test_figures_refuse_a_value_that_is_no_number():
    found, unparsed = blockbench.figures("ota_gain_mid_db = -inf\nslew_ua = nan\ntail_ua = 1.0, 2.0\ngain = 3\n")
    assert [name for name, _, _ in found] == ["gain"]
    assert len(unparsed) == 3


def verdict_map(values):
    """Verdict per budget figure, every budget figure not named in values printed once well inside its limit."""
    inside = {">=": 2.0, "<": 0.5}
    found = [(name, value, "") for name, value in values]
    found += [(name, limit * inside[relation], "") for name, relation, limit, _ in blockbench.BUDGETS["gc_integrator"]
              if name not in dict(values)]
    return {line.split(" ")[0]: verdict for line, verdict in blockbench.verdicts("gc_integrator", found)}


def test_verdicts_follow_each_limit_in_both_orders():
    first = verdict_map([("reset_pm_deg", 65.0), ("tail_move_pct", 5.0)])
    second = verdict_map([("reset_pm_deg", 5.0), ("tail_move_pct", 65.0)])
    assert (first["reset_pm_deg"], first["tail_move_pct"]) == ("met", "met")
    assert (second["reset_pm_deg"], second["tail_move_pct"]) == ("missed", "missed")
    assert verdict_map([("reset_pm_deg", 59.9)])["reset_pm_deg"] == "missed"
    assert verdict_map([("int_pm_deg", 59.9)])["int_pm_deg"] == "missed"
    assert verdict_map([("tail_move_pct", 9.9)])["tail_move_pct"] == "met"
    assert verdict_map([("reset_pm_deg", 60.0)])["reset_pm_deg"] == "met"
    assert verdict_map([("tail_move_pct", 10.0)])["tail_move_pct"] == "missed"
    assert verdict_map([("cascode_min_ua", 3.99)])["cascode_min_ua"] == "missed"
    assert verdict_map([("cascode_min_ua", 8.0)])["cascode_min_ua"] == "met"
    assert verdict_map([("slew_ua", 15.0)])["slew_ua"] == "met"
    assert verdict_map([("ota_gain_min_db", 30.8)])["ota_gain_min_db"] == "missed"
    assert set(verdict_map([]).values()) == {"met"}


def test_verdicts_leave_a_missing_or_repeated_figure_unread():
    names = [budget[0] for budget in blockbench.BUDGETS["gc_integrator"]]
    found = [(name, 100.0, "") for name in names if name != "int_pm_deg"] + [("slew_ua", 10.0, "")]
    verdict = {line.split(" ")[0]: verdict for line, verdict in blockbench.verdicts("gc_integrator", found)}
    assert verdict["int_pm_deg"] == "unread"
    assert verdict["slew_ua"] == "unread"
    assert verdict["reset_pm_deg"] == "met"


def test_figures_of_a_whole_integrator_log():
    text = (CASES / "gc_integrator_tt.log").read_text()
    assert blockbench.check_log(text) == []
    found, unparsed = blockbench.figures(text)
    names = [name for name, _, _ in found]
    assert unparsed == []
    assert text.count("Doing analysis at TEMP = ") == 14
    assert not any(" " in line.split(" = ")[0] for _, _, line in found)
    # 6 + 1 + 1 + 3 at the operating points and gain, 3 x 10 at the levels, 3 + 2 + 4 slew, tail and loops,
    # 4 x 8 conversions and the offset
    assert len(names) == len(set(names)) == 83
    assert {"v_end", "reset_ugf", "reset_ph", "mid_low", "agnd_charge"}.isdisjoint(names)
    values = dict((name, value) for name, value, _ in found)
    assert values["reset_pm_deg"] == pytest.approx(77.8896, rel=1e-6)
    assert values["margin_mv_n3_mid"] == pytest.approx(-7.40838, rel=1e-6)
    assert {line.rsplit(": ", 1)[1] for line, _ in blockbench.verdicts("gc_integrator", found)} == {"met", "missed"}
