import numpy as np
import pytest

from gibbous import timing

VDD = 1.2
STEP = 0.25e-9
EDGE = 1e-9
EN_RISE = 1.01e-6
EN_FALL = 13.01e-6
READY_RISE = 8.003e-6
READY_FALL = 13.012e-6
MIDDLE = 0.6
TOLERANCE = timing.TOLERANCE


def pulses(edges, start=0.0, high=VDD):
    """Breakpoints of a logic net that toggles at each time, each edge 1 ns wide about its time."""
    points = [(0.0, start)]
    level = start
    for time in edges:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, high - level)]
        level = high - level
    return points


def evaluate(points, times):
    knots, values = zip(*points)
    return np.interp(times, knots, values)


def clock_edges():
    return [n * 1e-6 for n in range(1, 16)]


def phase_edges(rise_delays, fall_delays, rises_first):
    """Toggle times of a phase that runs from 6 us, one delay per awake CLK rise and fall."""
    rise_delays = [rise_delays[0]] + list(rise_delays)
    fall_delays = [fall_delays[0]] + list(fall_delays) + [fall_delays[-1]]
    edges = []
    for index, clock in enumerate(range(6, 14)):
        if clock % 2 == 0:
            edges.append(clock * 1e-6 + rise_delays[index // 2])
        else:
            edges.append(clock * 1e-6 + fall_delays[index // 2])
    # a net that is low through CLK high toggles first at a CLK fall
    return edges if rises_first else [6e-6 - 0.5e-6] + edges


HOLDS = (6e-6, 8e-6, 10e-6, 12e-6)


def vout_points(targets, settles, helds):
    points = [(0.0, MIDDLE)]
    for rise, target, settle, held in zip(HOLDS, targets, settles, helds):
        fall = rise + 1e-6
        points += [(rise, MIDDLE), (rise + settle, target), (fall + held, target), (fall + held + 20e-9, MIDDLE)]
    return points


def build_waves(settles=(500e-9, 200e-9, 300e-9, 100e-9), helds=(5e-9, 30e-9, 40e-9, 50e-9),
                rst=((12e-9, 14e-9, 13e-9), (1e-9, 2e-9)), she=((1e-9, 1.5e-9, 1e-9), (11e-9, 11e-9)),
                int_delays=((6e-9, 6e-9, 6e-9), (10e-9, 11e-9)), decay=50e-9, floor=0.1):
    times = np.arange(0, 15.9e-6 + STEP / 2, STEP)
    targets = (0.3, 0.9, 0.3, 0.9)
    supply = np.where((times > EN_RISE) & (times < EN_FALL), 500.0, floor)
    after = (times >= EN_FALL) & (times <= EN_FALL + decay)
    supply[after] = 500.0 + (floor - 500.0) * (times[after] - EN_FALL) / decay
    # the sequencer's clock input draws a spike at each CLK edge in power-down
    for clock in (14e-6, 15e-6):
        supply[(times > clock - EDGE / 2) & (times < clock + 5e-9)] = 50.0
    return {
        "time": times,
        "clk": evaluate(pulses(clock_edges(), start=VDD), times),
        "en": evaluate(pulses([EN_RISE, EN_FALL]), times),
        "rst": evaluate(pulses(phase_edges(*rst, rises_first=True)), times),
        "int": evaluate(pulses(phase_edges(*int_delays, rises_first=False)), times),
        "she": evaluate(pulses(phase_edges(*she, rises_first=False)), times),
        "vout": evaluate(vout_points(targets, settles, helds), times),
        "ready": evaluate(pulses([READY_RISE, READY_FALL]), times),
        "supply_ua": supply,
        "vdd": np.full(times.size, VDD),
    }


def valid_time(settle, step=0.3):
    return settle * (1 - TOLERANCE / step)


def held_time(held, step=0.3):
    return held + 20e-9 * TOLERANCE / step


def test_known_answer():
    figures = timing.timing_figures(build_waves())
    assert figures["ready_after_en_us"] == pytest.approx((READY_RISE - EN_RISE) * 1e6, rel=1e-6)
    assert figures["ready_after_clk_ns"] == pytest.approx(3.0, rel=1e-4)
    assert figures["ready_fall_ns"] == pytest.approx(2.0, rel=1e-4)
    # holds at 8, 10 and 12 us count, not the one at 6 us before READY
    assert figures["vout_valid_ns"] == pytest.approx(valid_time(300e-9) * 1e9, rel=1e-4)
    # held after the falls at 9 and 11 us, not 13 us, where EN falls during the low half
    assert figures["vout_held_ns"] == pytest.approx(held_time(30e-9) * 1e9, rel=1e-4)
    assert figures["clk_rise_to_rst_rise_ns"] == pytest.approx(14.0, rel=1e-4)
    assert figures["clk_fall_to_rst_fall_ns"] == pytest.approx(2.0, rel=1e-4)
    assert figures["clk_rise_to_she_fall_ns"] == pytest.approx(1.5, rel=1e-4)
    assert figures["clk_fall_to_she_rise_ns"] == pytest.approx(11.0, rel=1e-4)
    assert figures["clk_rise_to_int_fall_ns"] == pytest.approx(6.0, rel=1e-4)
    assert figures["clk_fall_to_int_rise_ns"] == pytest.approx(11.0, rel=1e-4)
    assert figures["powerdown_ns"] == pytest.approx(50 * (500 - 1.1) / (500 - 0.1), rel=1e-4)
    assert figures["powerdown_floor_ua"] == pytest.approx(0.1, rel=1e-9)


def test_worst_hold_in_either_order():
    for settles, helds in (((500e-9, 300e-9, 200e-9, 100e-9), (5e-9, 40e-9, 30e-9, 50e-9)),
                           ((500e-9, 200e-9, 300e-9, 100e-9), (5e-9, 30e-9, 40e-9, 50e-9)),
                           ((500e-9, 100e-9, 200e-9, 300e-9), (5e-9, 40e-9, 30e-9, 1e-9))):
        figures = timing.timing_figures(build_waves(settles, helds))
        assert figures["vout_valid_ns"] == pytest.approx(valid_time(300e-9) * 1e9, rel=1e-4)
        assert figures["vout_held_ns"] == pytest.approx(held_time(30e-9) * 1e9, rel=1e-4)


def test_worst_phase_delay_in_either_order():
    for delays in ((12e-9, 14e-9, 13e-9), (14e-9, 12e-9, 13e-9), (12e-9, 13e-9, 14e-9)):
        for falls in ((1e-9, 2e-9), (2e-9, 1e-9)):
            figures = timing.timing_figures(build_waves(rst=(delays, falls)))
            assert figures["clk_rise_to_rst_rise_ns"] == pytest.approx(14.0, rel=1e-4)
            assert figures["clk_fall_to_rst_fall_ns"] == pytest.approx(2.0, rel=1e-4)


def test_powerdown_counts_from_a_floor_above_the_limit():
    # a hot leakage floor of 1.8 uA: the time runs to 2.8 uA
    figures = timing.timing_figures(build_waves(decay=400e-9, floor=1.8))
    assert figures["powerdown_ns"] == pytest.approx(400 * (500 - 2.8) / (500 - 1.8), rel=1e-4)
    assert figures["powerdown_floor_ua"] == pytest.approx(1.8, rel=1e-9)


def test_powerdown_still_settling_fails():
    # the current still falls through the run's last 600 ns
    with pytest.raises(ValueError, match="still moves"):
        timing.timing_figures(build_waves(decay=2.6e-6))


def test_missing_phase_edge_fails():
    waves = build_waves()
    waves["int"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="INT has no"):
        timing.timing_figures(waves)


def test_ready_that_never_rises_fails():
    waves = build_waves()
    waves["ready"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="READY rises 0 times"):
        timing.timing_figures(waves)


def test_vout_that_never_leaves_fails():
    waves = build_waves(helds=(5e-9, 2e-6, 2e-6, 50e-9))
    with pytest.raises(ValueError, match="stays within"):
        timing.timing_figures(waves)


def write_waves(path, waves):
    columns = np.column_stack([waves[name] for name in timing.COLUMNS])
    np.savetxt(path, columns, header=" ".join(timing.VECTORS), comments="")


def test_files_round_trip(tmp_path):
    waves = build_waves()
    write_waves(tmp_path / timing.EDGES_FILE, waves)
    thin = {name: values[::20] for name, values in waves.items()}
    write_waves(tmp_path / timing.DIAGRAM_FILE, thin)
    figures = timing.folder_figures(tmp_path)
    assert figures["diagram_points"] == thin["time"].size
    assert figures["clk_rise_to_rst_rise_ns"] == pytest.approx(14.0, rel=1e-4)


def test_missing_diagram_fails(tmp_path):
    write_waves(tmp_path / timing.EDGES_FILE, build_waves())
    with pytest.raises(OSError):
        timing.folder_figures(tmp_path)


def test_columns_out_of_order_fail(tmp_path):
    waves = build_waves()
    columns = np.column_stack([waves[name] for name in timing.COLUMNS])
    names = list(timing.VECTORS)
    names[1], names[2] = names[2], names[1]
    np.savetxt(tmp_path / timing.EDGES_FILE, columns, header=" ".join(names), comments="")
    with pytest.raises(ValueError, match="expected time"):
        timing.read_waves(tmp_path)


def test_missing_column_fails(tmp_path):
    waves = build_waves()
    columns = np.column_stack([waves[name] for name in timing.COLUMNS[:-1]])
    np.savetxt(tmp_path / timing.EDGES_FILE, columns, header="a b c d e f g h i", comments="")
    with pytest.raises(ValueError, match="columns"):
        timing.read_waves(tmp_path)
