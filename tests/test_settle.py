import numpy as np
import pytest

from gibbous import settle

VDD = 1.2
CF = 1.2e-12
STEP = 1e-9

# edge starts of the settle deck: integrate lengthened at 9, 24 and 45 us, hold at 34 and 55 us
SETTLE_RISES = [0, 2, 4, 6, 8, 19, 21, 23, 34, 40, 42, 44, 55]
SETTLE_FALLS = [1, 3, 5, 7, 9, 20, 22, 24, 39, 41, 43, 45, 60]
SETTLE_END = 60.1e-6
# history deck: integrate lengthened at 9 and 24 us
HISTORY_RISES = [0, 2, 4, 6, 8, 19, 21, 23, 34]
HISTORY_FALLS = [1, 3, 5, 7, 9, 20, 22, 24]
HISTORY_END = 34.1e-6


def clock(time, rises, falls):
    level = np.zeros_like(time)
    for start in rises:
        level += np.clip((time - start * 1e-6) / settle.EDGE, 0, 1)
    for start in falls:
        level -= np.clip((time - start * 1e-6) / settle.EDGE, 0, 1)
    return VDD * level


def each(value, index):
    return value[index] if isinstance(value, (list, tuple)) else value


def wave(rises, falls, end, tail=-0.01, tau=0.2e-6, drift=-100.0, hold_tail=0.002, hold_drift=-15.0,
         hold_tau=0.2e-6, cf=CF, levels=None, held=None):
    """VINT settling from tail towards its level with a drift ramp in each lengthened integrate half,
    and VOUT the same way in each lengthened hold half. Tails, time constants and drifts are one
    for every half, or a list with one for each half in time order."""
    time = np.arange(0, end, STEP)
    vint = np.full_like(time, 0.6)
    vout = np.full_like(time, 0.6)
    rise_times = np.array(rises) * 1e-6
    fall_times = np.array(falls) * 1e-6
    integrates = [(f, rise_times[rise_times > f][0]) for f in fall_times
                  if (rise_times > f).any() and rise_times[rise_times > f][0] - f > 4e-6]
    holds = [(r, fall_times[fall_times > r][0]) for r in rise_times
             if (fall_times > r).any() and fall_times[fall_times > r][0] - r > 4e-6]
    for index, (start, stop) in enumerate(integrates):
        inside = (time >= start) & (time < stop)
        since = time[inside] - start
        level = levels[index] if levels else 0.4
        vint[inside] = (level + each(drift, index) * (since - 1e-6)
                        + each(tail, index) * np.exp(-since / each(tau, index)))
        if held:
            before = (time >= start - 0.5e-6) & (time < start)
            vout[before] = held[index]
    for index, (start, stop) in enumerate(holds):
        inside = (time >= start) & (time < stop)
        since = time[inside] - start
        vout[inside] = (0.5 + each(hold_drift, index) * (since - 0.98e-6)
                        + each(hold_tail, index) * np.exp(-since / each(hold_tau, index)))
    ramp = np.clip((time - 0.2e-6) / 1e-6, 0, 1)
    current = np.where((time > 0.2e-6) & (time < 1.2e-6), -cf * 1e6, 0.0)
    return {"time": time, "clock": clock(time, rises, falls), "vint": vint, "vout": vout,
            "cf_voltage": ramp, "cf_current": current}


def settle_wave(**changes):
    return wave(SETTLE_RISES, SETTLE_FALLS, SETTLE_END, **changes)


def history_wave(**changes):
    changes.setdefault("held", [0.05, 1.15])
    changes.setdefault("levels", [0.4, 0.8])
    return wave(HISTORY_RISES, HISTORY_FALLS, HISTORY_END, **changes)


def test_edges_are_the_source_edge_starts():
    time = np.arange(0, 12e-6, STEP)
    rises, falls = settle.clock_edges(time, clock(time, [0, 2, 4.5], [1, 3, 9.25]), VDD)
    assert rises[1:] == pytest.approx([2e-6, 4.5e-6], abs=1e-12)
    assert falls == pytest.approx([1e-6, 3e-6, 9.25e-6], abs=1e-12)


def test_known_answer():
    result = settle.figures(settle_wave(), VDD, "settle")
    expected = -0.01 * np.exp(-5)
    for name in settle.BENCHES["settle"]["integrate"]:
        assert result[f"error_{name}_uv"] == pytest.approx(expected * 1e6, rel=1e-3)
        assert result[f"leak_inm_{name}_na"] == pytest.approx(0.12, rel=1e-3)
        assert result[f"vint_{name}_v"] == pytest.approx(0.4 + expected, abs=1e-6)
    for name in settle.BENCHES["settle"]["hold"]:
        assert result[f"hold_error_{name}_uv"] == pytest.approx(0.002 * np.exp(-4.9) * 1e6, rel=1e-3)
        assert result[f"hold_drift_{name}_uv_per_us"] == pytest.approx(-15.0, rel=1e-4)
    assert result["error_uv"] == pytest.approx(-expected * 1e6, rel=1e-3)
    assert result["leak_inm_na"] == pytest.approx(0.12, rel=1e-3)
    assert result["cf_pf"] == pytest.approx(1.2, rel=1e-3)
    assert result["fit_spread_uv"] < 0.1


# lengthened halves of each deck in time order, as the decks run them
SETTLE_INTEGRATES = ("0_after_0", "16_after_0", "0_after_16")
SETTLE_HOLDS = ("16_after_0", "0_after_16")
HISTORY_INTEGRATES = ("after_low", "after_high")
BRIDGE_HALVES = ("16_after_0", "0_after_16")
# share of a 0.2 us tail left at the nominal read, 1 us into integrate or 0.98 us into hold
INTEGRATE_SHARE = np.exp(-5)
HOLD_SHARE = np.exp(-4.9)


@pytest.mark.parametrize("tails, drifts, hold_tails, hold_drifts", [
    ((3e-3, -9e-3, 6e-3), (250.0, -40.0, -100.0), (2e-3, -5e-3), (40.0, -15.0)),
    ((-9e-3, 6e-3, 3e-3), (-40.0, -100.0, 250.0), (-5e-3, 2e-3), (-15.0, 40.0)),
    ((6e-3, 3e-3, -9e-3), (-100.0, 250.0, -40.0), (2e-3, -5e-3), (-15.0, 40.0)),
])
def test_each_transition_keeps_its_own_figures_and_the_worst_is_the_largest(tails, drifts, hold_tails,
                                                                             hold_drifts):
    levels = [0.4, 0.8, 0.45]
    result = settle.figures(settle_wave(tail=list(tails), drift=list(drifts), levels=levels,
                                        hold_tail=list(hold_tails), hold_drift=list(hold_drifts)), VDD, "settle")
    for name, tail, drift, level in zip(SETTLE_INTEGRATES, tails, drifts, levels):
        assert result[f"error_{name}_uv"] == pytest.approx(tail * INTEGRATE_SHARE * 1e6, rel=1e-3)
        assert result[f"leak_inm_{name}_na"] == pytest.approx(-CF * drift * 1e9, rel=1e-3)
        assert result[f"vint_{name}_v"] == pytest.approx(level + tail * INTEGRATE_SHARE, abs=1e-7)
    for name, tail, drift in zip(SETTLE_HOLDS, hold_tails, hold_drifts):
        assert result[f"hold_error_{name}_uv"] == pytest.approx(tail * HOLD_SHARE * 1e6, rel=1e-3)
        assert result[f"hold_drift_{name}_uv_per_us"] == pytest.approx(drift, rel=1e-4)
    assert result["error_uv"] == pytest.approx(9e-3 * INTEGRATE_SHARE * 1e6, rel=1e-3)
    assert result["leak_inm_na"] == pytest.approx(0.3, rel=1e-3)
    assert result["hold_error_uv"] == pytest.approx(5e-3 * HOLD_SHARE * 1e6, rel=1e-3)
    assert result["fit_spread_uv"] < 0.1


@pytest.mark.parametrize("slow", range(3))
def test_an_unsettled_integrate_half_shows_in_the_spread_wherever_it_is(slow):
    taus = [0.2e-6] * 3
    taus[slow] = 2e-6
    assert settle.figures(settle_wave(tau=taus), VDD, "settle")["fit_spread_uv"] > 10


@pytest.mark.parametrize("slow", range(2))
def test_an_unsettled_hold_half_shows_in_the_spread_wherever_it_is(slow):
    taus = [0.2e-6] * 2
    taus[slow] = 1e-6
    assert settle.figures(settle_wave(hold_tau=taus), VDD, "settle")["fit_spread_uv"] > 10


@pytest.mark.parametrize("tails, drifts", [((3e-3, -7e-3), (-60.0, 150.0)), ((-7e-3, 3e-3), (150.0, -60.0))])
def test_history_keeps_each_end_and_the_worst_is_the_larger(tails, drifts):
    result = settle.figures(history_wave(tail=list(tails), drift=list(drifts)), VDD, "history")
    for name, tail, drift, level in zip(HISTORY_INTEGRATES, tails, drifts, (0.4, 0.8)):
        assert result[f"error_{name}_uv"] == pytest.approx(tail * INTEGRATE_SHARE * 1e6, rel=1e-3)
        assert result[f"leak_inm_{name}_na"] == pytest.approx(-CF * drift * 1e9, rel=1e-3)
        assert result[f"vint_{name}_v"] == pytest.approx(level + tail * INTEGRATE_SHARE, abs=1e-7)
    assert result["recovery_error_uv"] == pytest.approx(7e-3 * INTEGRATE_SHARE * 1e6, rel=1e-3)
    assert result["leak_inm_na"] == pytest.approx(CF * 150.0 * 1e9, rel=1e-3)
    assert result["vout_clipped_low_v"] == pytest.approx(0.05)
    assert result["vout_clipped_high_v"] == pytest.approx(1.15)
    assert "error_uv" not in result


def test_double_tail_doubles_the_error():
    single = settle.figures(settle_wave(), VDD, "settle")["error_uv"]
    double = settle.figures(settle_wave(tail=-0.02), VDD, "settle")["error_uv"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_drift_is_taken_out_of_the_error():
    still = settle.figures(settle_wave(drift=0.0), VDD, "settle")
    steep = settle.figures(settle_wave(drift=-500.0), VDD, "settle")
    assert steep["error_uv"] == pytest.approx(still["error_uv"], rel=1e-3)
    assert still["leak_inm_na"] < 1e-6


def test_leak_scales_with_cf_and_takes_the_sign_of_the_current():
    assert settle.figures(settle_wave(cf=1.5 * CF), VDD, "settle")["leak_inm_na"] == pytest.approx(0.18, rel=1e-3)
    rising = settle.figures(settle_wave(drift=100.0), VDD, "settle")
    assert rising["leak_inm_0_after_0_na"] == pytest.approx(-0.12, rel=1e-3)
    assert rising["leak_inm_na"] == pytest.approx(0.12, rel=1e-3)


def test_error_keeps_its_sign_per_transition_and_the_worst_is_a_magnitude():
    result = settle.figures(settle_wave(tail=0.01), VDD, "settle")
    assert result["error_0_after_16_uv"] > 0
    negative = settle.figures(settle_wave(tail=-0.01), VDD, "settle")
    assert negative["error_0_after_16_uv"] < 0
    assert negative["error_uv"] > 0


def test_reading_at_the_rise_instead_of_the_nominal_end_would_show():
    # a tail slow enough to be seen at 1 us but over before the fit
    result = settle.figures(settle_wave(tau=0.5e-6), VDD, "settle")
    assert result["error_uv"] == pytest.approx(0.01 * np.exp(-2) * 1e6, rel=1e-3)


def test_unsettled_fit_window_shows_in_the_spread():
    assert settle.figures(settle_wave(tau=2e-6), VDD, "settle")["fit_spread_uv"] > 10


def test_history_reads_both_ends():
    result = settle.figures(history_wave(), VDD, "history")
    assert result["recovery_error_uv"] == pytest.approx(0.01 * np.exp(-5) * 1e6, rel=1e-3)
    assert result["vout_clipped_low_v"] == pytest.approx(0.05)
    assert result["vout_clipped_high_v"] == pytest.approx(1.15)
    assert "hold_error_uv" not in result


@pytest.mark.parametrize("held", [[0.3, 1.15], [0.05, 0.9]])
def test_history_without_a_clipped_sample_fails(held):
    with pytest.raises(ValueError, match="not clipped"):
        settle.figures(history_wave(held=held), VDD, "history")


def test_history_read_outside_the_range_fails():
    with pytest.raises(ValueError, match="outside the range"):
        settle.figures(history_wave(levels=[0.1, 0.8]), VDD, "history")


def test_wrong_number_of_lengthened_phases_fails():
    with pytest.raises(ValueError, match="lengthened"):
        settle.figures(settle_wave(), VDD, "history")
    with pytest.raises(ValueError, match="lengthened"):
        settle.figures(history_wave(), VDD, "settle")


def test_cf_of_the_wrong_sign_fails():
    data = settle_wave()
    data["cf_current"] = -data["cf_current"]
    with pytest.raises(ValueError, match="Cf"):
        settle.figures(data, VDD, "settle")


def write(path, data, rows=None):
    columns = []
    for name in settle.SIGNALS:
        columns += [data["time"], data[name]]
    table = np.column_stack(columns)
    np.savetxt(path, table if rows is None else table[:rows])


def test_file_round_trip(tmp_path):
    data = settle_wave()
    write(tmp_path / "settle_wave.txt", data)
    result = settle.figures(settle.read_wave(tmp_path / "settle_wave.txt"), VDD, "settle")
    assert result["error_uv"] == pytest.approx(0.01 * np.exp(-5) * 1e6, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        settle.read_wave(tmp_path / "absent.txt")


def test_short_file_fails(tmp_path):
    write(tmp_path / "short.txt", settle_wave(), rows=100)
    with pytest.raises(ValueError, match="time points"):
        settle.read_wave(tmp_path / "short.txt")


def test_garbled_file_fails(tmp_path):
    data = settle_wave()
    data["vint"][5000] = np.nan
    write(tmp_path / "nan.txt", data)
    with pytest.raises(ValueError, match="not a number"):
        settle.read_wave(tmp_path / "nan.txt")
    (tmp_path / "columns.txt").write_text("0 0 0 0\n" * 2000)
    with pytest.raises(ValueError, match="columns"):
        settle.read_wave(tmp_path / "columns.txt")


def test_unknown_bench_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        settle.main(["ktc"])


# bridge deck: reset lengthened at 8 and 27 us, integrate at 13 and 32 us
BRIDGE_RISES = [0, 2, 4, 6, 8, 23, 25, 27, 42]
BRIDGE_FALLS = [1, 3, 5, 7, 13, 24, 26, 32]
BRIDGE_END = 42.1e-6


def bridge_wave(kicks=(150e-6, -40e-6), settled=(0.29, 0.71), tails=(-0.01, 0.02), **changes):
    """Settle wave of the bridge deck. In each lengthened reset half BRG decays from its kick to
    its settled level with the plates on it, and is off the given kick where a 500 kS/s reset half
    would end. In the integrate half after it, the bridge alone leaves BRG 1 mV lower."""
    result = wave(BRIDGE_RISES, BRIDGE_FALLS, BRIDGE_END, **changes)
    time = result["time"]
    brg = np.full_like(time, 0.5)
    vint = result["vint"]
    for (rise, fall, end), kick, level, tail in zip(((8e-6, 13e-6, 23e-6), (27e-6, 32e-6, 42e-6)),
                                                    kicks, settled, tails):
        reset = (time >= rise) & (time < fall)
        brg[reset] = level + kick * np.exp(-(time[reset] - rise - 1e-6) / 85e-9)
        integrate = (time >= fall) & (time < end)
        brg[integrate] = level - 1e-3
        since = time[integrate] - fall
        vint[integrate] = 0.5 + tail * np.exp(-since / 0.2e-6)
    result["brg"] = brg
    return result


def test_bridge_known_answer():
    result = settle.figures(bridge_wave(), VDD, "bridge_settle")
    assert result["brg_kick_16_after_0_uv"] == pytest.approx(150.0, rel=1e-6)
    assert result["brg_kick_0_after_16_uv"] == pytest.approx(-40.0, rel=1e-6)
    assert result["brg_kick_uv"] == pytest.approx(150.0, rel=1e-6)
    assert result["error_16_after_0_uv"] == pytest.approx(-0.01 * np.exp(-5) * 1e6, rel=1e-3)
    assert result["error_0_after_16_uv"] == pytest.approx(0.02 * np.exp(-5) * 1e6, rel=1e-3)
    assert result["error_uv"] == pytest.approx(0.02 * np.exp(-5) * 1e6, rel=1e-3)
    assert "recovery_error_uv" not in result


def test_bridge_worst_kick_and_error_in_either_order():
    swapped = settle.figures(bridge_wave(kicks=(-40e-6, 150e-6), tails=(0.02, -0.01)), VDD, "bridge_settle")
    assert swapped["brg_kick_uv"] == pytest.approx(150.0, rel=1e-6)
    assert swapped["brg_kick_16_after_0_uv"] == pytest.approx(-40.0, rel=1e-6)
    assert swapped["error_uv"] == pytest.approx(0.02 * np.exp(-5) * 1e6, rel=1e-3)
    assert swapped["error_16_after_0_uv"] > 0


@pytest.mark.parametrize("hold_tails, hold_drifts", [((-3e-3, 8e-3), (25.0, -10.0)), ((8e-3, -3e-3), (-10.0, 25.0))])
def test_bridge_hold_halves_keep_their_own_figures_in_either_order(hold_tails, hold_drifts):
    result = settle.figures(bridge_wave(hold_tail=list(hold_tails), hold_drift=list(hold_drifts)), VDD,
                            "bridge_settle")
    for name, tail, drift in zip(BRIDGE_HALVES, hold_tails, hold_drifts):
        assert result[f"hold_error_{name}_uv"] == pytest.approx(tail * HOLD_SHARE * 1e6, rel=1e-3)
        assert result[f"hold_drift_{name}_uv_per_us"] == pytest.approx(drift, rel=1e-4)
    assert result["hold_error_uv"] == pytest.approx(8e-3 * HOLD_SHARE * 1e6, rel=1e-3)


def test_bridge_wave_needs_its_brg_column(tmp_path):
    data = settle_wave()
    columns = []
    for name in settle.SIGNALS:
        columns += [data["time"], data[name]]
    path = tmp_path / "bridge_settle_wave.txt"
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(ValueError, match="columns"):
        settle.read_wave(path, settle.BRIDGE_SIGNALS)


def test_bridge_wave_without_brg_fails():
    data = bridge_wave()
    del data["brg"]
    with pytest.raises(ValueError, match="BRG"):
        settle.figures(data, VDD, "bridge_settle")
