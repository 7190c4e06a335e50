import numpy as np
import pytest

from gibbous import startup

VDD = 1.2
TIMES = 4.98e-6 + 2e-6 * np.arange(8)


def ready_from(first):
    return np.where(np.arange(8) >= first, VDD, 0.0)


def settling(tau, enable_time=1.01e-6):
    return 0.4 + 0.1 * np.exp(-(TIMES - enable_time) / tau)


def write_phase(folder, phase, enable_time, samples, levels):
    values = [enable_time, VDD]
    for time, sample, level in zip(TIMES, samples, levels):
        values += [time, sample, level]
    rows = "".join(f" {value:.10e}  {value:.10e} \n" for value in values)
    (folder / f"startup_{phase}.txt").write_text(rows)


def test_known_answer():
    samples = [0.5, 0.45, 0.4015, 0.4005, 0.4, 0.4, 0.4, 0.4]
    seconds, error = startup.wake_time(1.01e-6, VDD, TIMES, samples, ready_from(2))
    assert seconds == pytest.approx(7.97e-6, rel=1e-9)
    assert error == pytest.approx(1.5e-3, rel=1e-9)


def test_ready_picks_the_sample_not_the_settling():
    samples = np.full(8, 0.4)
    seconds, _ = startup.wake_time(2.01e-6, VDD, TIMES, samples, ready_from(2))
    assert seconds == pytest.approx(6.97e-6, rel=1e-9)


def test_error_of_either_sign_counts():
    for first in (0.4019, 0.3981):
        samples = [0.5, 0.5, first, 0.4, 0.4, 0.4, 0.4, 0.4]
        seconds, _ = startup.wake_time(0, VDD, TIMES, samples, ready_from(2))
        assert seconds == pytest.approx(8.98e-6, rel=1e-9)
    for first in (0.403, 0.397):
        samples = [0.5, 0.5, first, 0.4, 0.4, 0.4, 0.4, 0.4]
        with pytest.raises(ValueError, match="mV from settled"):
            startup.wake_time(0, VDD, TIMES, samples, ready_from(2))


def test_ready_that_never_rises_fails():
    with pytest.raises(ValueError, match="never rises"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), np.zeros(8))


def test_ready_that_falls_fails():
    levels = VDD - ready_from(2)
    with pytest.raises(ValueError, match="falls again"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), levels)


def test_ready_between_levels_fails():
    levels = ready_from(2)
    levels[2] = VDD / 2
    with pytest.raises(ValueError, match="between its levels"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), levels)


def test_ready_only_at_the_last_sample_fails():
    with pytest.raises(ValueError, match="last sample"):
        startup.wake_time(0, VDD, TIMES, np.full(8, 0.4), ready_from(7))


def test_worst_phase_is_the_larger_in_both_orders(tmp_path):
    for phase in startup.PHASES:
        write_ground(tmp_path, phase, ground_wave(), ground_wave(), reset_wave())
        write_supply(tmp_path, phase)
    samples = np.full(8, 0.4)
    write_phase(tmp_path, "early", 1.01e-6, samples, ready_from(2))
    write_phase(tmp_path, "late", 2.01e-6, samples, ready_from(3))
    figures = startup.startup_figures(tmp_path)
    assert figures["time_us"] == pytest.approx(8.97, rel=1e-9)
    assert figures["time_best_us"] == pytest.approx(7.97, rel=1e-9)

    write_phase(tmp_path, "late", 2.01e-6, samples, ready_from(1))
    figures = startup.startup_figures(tmp_path)
    assert figures["time_early_us"] == pytest.approx(7.97, rel=1e-9)
    assert figures["time_late_us"] == pytest.approx(4.97, rel=1e-9)
    assert figures["time_us"] == pytest.approx(7.97, rel=1e-9)


def test_slower_settling_fails_in_its_phase(tmp_path):
    write_phase(tmp_path, "early", 1.01e-6, settling(0.5e-6), ready_from(2))
    write_phase(tmp_path, "late", 2.01e-6, settling(2e-6, 2.01e-6), ready_from(2))
    with pytest.raises(ValueError, match="EN late"):
        startup.startup_figures(tmp_path)


def test_unequal_lists_fail():
    with pytest.raises(ValueError):
        startup.wake_time(0, VDD, TIMES[:7], np.full(8, 0.4), ready_from(2))


def test_samples_before_en_fail():
    with pytest.raises(ValueError, match="follow EN"):
        startup.wake_time(5e-6, VDD, TIMES, np.full(8, 0.4), ready_from(2))


def test_garbled_sample_fails():
    samples = np.full(8, 0.4)
    samples[3] = np.nan
    with pytest.raises(ValueError):
        startup.wake_time(0, VDD, TIMES, samples, ready_from(2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        startup.read_phase(tmp_path, "early")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "startup_early.txt").write_text("1.01e-6 1.01e-6\nvalue 0.4\n")
    with pytest.raises(ValueError):
        startup.read_phase(tmp_path, "early")


def test_short_file_fails(tmp_path):
    write_phase(tmp_path, "early", 1.01e-6, np.full(8, 0.4), ready_from(2))
    lines = (tmp_path / "startup_early.txt").read_text().splitlines(keepends=True)
    (tmp_path / "startup_early.txt").write_text("".join(lines[:-1]))
    with pytest.raises(ValueError, match="values"):
        startup.read_phase(tmp_path, "early")


# analog ground: EN at 1.01 us, first RST fall at 6 us, then an edge every 1 us
EN = 1.01e-6
FINAL = 0.6
TAU = 0.2e-6
GRID = np.arange(0, 19e-6, 5e-9)
FIRST_FALL = 6e-6


def reset_wave(first_fall=FIRST_FALL):
    high = GRID < first_fall
    after = GRID >= first_fall
    high[after] = np.floor((GRID[after] - first_fall) / 1e-6) % 2 == 1
    return np.where(high, VDD, 0.0)


def ground_wave(tau=TAU, start=0.0, final=FINAL, slope=0.0):
    values = np.full(GRID.size, start)
    on = GRID > EN
    since = GRID[on] - EN
    values[on] = final + (start - final) * np.exp(-since / tau) + slope * since
    return values


def kick(at, size=1e-3, tau=50e-9):
    after = GRID >= at
    wave = np.zeros(GRID.size)
    wave[after] = size * np.exp(-(GRID[after] - at) / tau)
    return wave


def plate_kicks():
    return sum(kick(FIRST_FALL + 5e-9 + k * 1e-6) for k in range(13))


def test_ground_known_answer():
    seconds, final, drift, autozero = startup.ground_settling(EN, VDD, GRID, ground_wave(), reset_wave())
    assert seconds == pytest.approx(TAU * np.log(FINAL / 0.3e-3), rel=2e-3)
    assert final == pytest.approx(FINAL, abs=1e-9)
    assert drift == pytest.approx(0, abs=1e-9)
    assert autozero == pytest.approx(FIRST_FALL - 20e-9 - EN, rel=1e-3)


def test_ground_slower_settling_takes_longer():
    fast, *_ = startup.ground_settling(EN, VDD, GRID, ground_wave(), reset_wave())
    slow, *_ = startup.ground_settling(EN, VDD, GRID, ground_wave(2 * TAU), reset_wave())
    assert slow == pytest.approx(2 * fast, rel=2e-3)


def test_ground_from_above_counts_the_same():
    below, *_ = startup.ground_settling(EN, VDD, GRID, ground_wave(start=0.0), reset_wave())
    above, *_ = startup.ground_settling(EN, VDD, GRID, ground_wave(start=2 * FINAL), reset_wave())
    assert above == pytest.approx(below, rel=2e-3)


def test_ground_plate_kicks_between_half_ends_are_ignored():
    values = ground_wave() + plate_kicks()
    seconds, *_ = startup.ground_settling(EN, VDD, GRID, values, reset_wave())
    assert seconds == pytest.approx(TAU * np.log(FINAL / 0.3e-3), rel=2e-3)


def test_ground_kick_before_the_first_autozero_end_counts():
    values = ground_wave() + kick(4e-6)
    seconds, *_ = startup.ground_settling(EN, VDD, GRID, values, reset_wave())
    assert seconds == pytest.approx(4e-6 + 50e-9 * np.log(1 / 0.3) - EN, rel=2e-3)


def test_ground_reset_edge_direction_matters():
    # a kick just after the first fall lies between half ends; with RST inverted it would not
    values = ground_wave() + kick(FIRST_FALL + 0.5e-6)
    seconds, *_ = startup.ground_settling(EN, VDD, GRID, values, reset_wave())
    assert seconds < 2e-6
    inverted, *_ = startup.ground_settling(EN, VDD, GRID, values, VDD - reset_wave())
    assert inverted > 5e-6


def test_ground_outside_at_a_half_end_counts_to_the_next():
    values = ground_wave() + np.where((GRID > 11.5e-6) & (GRID < 12.5e-6), 0.5e-3, 0.0)
    seconds, *_ = startup.ground_settling(EN, VDD, GRID, values, reset_wave())
    assert seconds == pytest.approx(13e-6 - 20e-9 - EN, rel=1e-3)


def test_ground_drift_fails():
    values = ground_wave() + 0.2e-3 * (GRID / 2e-6)
    with pytest.raises(ValueError, match="drifts"):
        startup.ground_settling(EN, VDD, GRID, values, reset_wave())


def test_ground_settled_at_en_fails():
    with pytest.raises(ValueError, match="already settled"):
        startup.ground_settling(EN, VDD, GRID, ground_wave(start=FINAL), reset_wave())


def test_ground_without_reset_fall_fails():
    with pytest.raises(ValueError, match="never falls"):
        startup.ground_settling(EN, VDD, GRID, ground_wave(), np.full(GRID.size, VDD))


def test_ground_with_too_few_half_ends_fails():
    with pytest.raises(ValueError, match="half ends"):
        startup.ground_settling(EN, VDD, GRID, ground_wave(), reset_wave(16e-6))


def test_ground_garbled_or_unequal_fails():
    values = ground_wave()
    values[100] = np.nan
    with pytest.raises(ValueError):
        startup.ground_settling(EN, VDD, GRID, values, reset_wave())
    with pytest.raises(ValueError):
        startup.ground_settling(EN, VDD, GRID, ground_wave()[:-1], reset_wave())


def write_ground(folder, phase, agnd, agndq, reset):
    np.savetxt(folder / f"startup_{phase}_ground.txt", np.column_stack([GRID, agnd, agndq, reset]))


def test_ground_figures_take_the_worse_phase(tmp_path):
    for phase in startup.PHASES:
        write_phase(tmp_path, phase, EN, np.full(8, 0.4), ready_from(2))
    write_ground(tmp_path, "early", ground_wave(), ground_wave(TAU / 2), reset_wave())
    write_ground(tmp_path, "late", ground_wave(2 * TAU), ground_wave(TAU / 2), reset_wave())
    for phase in startup.PHASES:
        write_supply(tmp_path, phase)
    figures = startup.startup_figures(tmp_path)
    expected = TAU * np.log(FINAL / 0.3e-3) * 1e6
    assert figures["agnd_settle_early_us"] == pytest.approx(expected, rel=2e-3)
    assert figures["agnd_settle_us"] == pytest.approx(2 * expected, rel=2e-3)
    assert figures["agndq_settle_us"] == pytest.approx(expected / 2, rel=2e-3)
    assert figures["agnd_final_late_v"] == pytest.approx(FINAL, abs=1e-9)


def settle_time_us(tau, final):
    """Settling from 0 V to within 0.3 mV of final, which these waves reach before the first auto-zero ends."""
    return tau * np.log(final / 0.3e-3) * 1e6


@pytest.mark.parametrize("agnd_taus, agndq_taus, firsts", [
    ((2 * TAU, TAU), (TAU / 2, 1.5 * TAU), (2, 3)),
    ((TAU, 2 * TAU), (1.5 * TAU, TAU / 2), (3, 2)),
])
def test_each_phase_and_net_keeps_its_figures_and_the_worst_is_the_slower(tmp_path, agnd_taus, agndq_taus,
                                                                          firsts):
    finals = {"agnd": (0.6012, 0.6016), "agndq": (0.5996, 0.5991)}
    first_falls = (6e-6, 7e-6)
    for index, phase in enumerate(startup.PHASES):
        samples = np.full(8, 0.4)
        # the first marked sample is off settled by +1.5 mV early and -1.0 mV late
        samples[firsts[index]] += (1.5e-3, -1.0e-3)[index]
        write_phase(tmp_path, phase, EN, samples, ready_from(firsts[index]))
        write_ground(tmp_path, phase, ground_wave(agnd_taus[index], final=finals["agnd"][index]),
                     ground_wave(agndq_taus[index], final=finals["agndq"][index]), reset_wave(first_falls[index]))
        write_supply(tmp_path, phase)
    figures = startup.startup_figures(tmp_path)

    for index, phase in enumerate(startup.PHASES):
        for net, taus in (("agnd", agnd_taus), ("agndq", agndq_taus)):
            final = finals[net][index]
            assert figures[f"{net}_settle_{phase}_us"] == pytest.approx(settle_time_us(taus[index], final), rel=2e-3)
            assert figures[f"{net}_final_{phase}_v"] == pytest.approx(final, abs=1e-9)
            assert figures[f"{net}_drift_{phase}_uv"] == pytest.approx(0, abs=1e-3)
        assert figures[f"autozero_{phase}_us"] == pytest.approx((first_falls[index] - 20e-9 - EN) * 1e6, rel=1e-3)
        assert figures[f"time_{phase}_us"] == pytest.approx((TIMES[firsts[index]] - EN) * 1e6, rel=1e-9)
        assert figures[f"error_{phase}_mv"] == pytest.approx((1.5, -1.0)[index], rel=1e-6)

    slow = agnd_taus.index(2 * TAU)
    assert figures["agnd_settle_us"] == pytest.approx(settle_time_us(2 * TAU, finals["agnd"][slow]), rel=2e-3)
    slow = agndq_taus.index(1.5 * TAU)
    assert figures["agndq_settle_us"] == pytest.approx(settle_time_us(1.5 * TAU, finals["agndq"][slow]), rel=2e-3)
    assert figures["time_us"] == pytest.approx((TIMES[3] - EN) * 1e6, rel=1e-9)
    assert figures["time_best_us"] == pytest.approx((TIMES[2] - EN) * 1e6, rel=1e-9)


def test_each_phase_and_net_keeps_its_own_drift(tmp_path):
    # a ramp drifts by its slope times the 2 us between the two pairs of half ends
    slopes = {("agnd", "early"): 5.0, ("agndq", "early"): -12.0, ("agnd", "late"): -8.0, ("agndq", "late"): 20.0}
    for phase in startup.PHASES:
        write_phase(tmp_path, phase, EN, np.full(8, 0.4), ready_from(2))
        write_ground(tmp_path, phase, ground_wave(slope=slopes["agnd", phase]),
                     ground_wave(slope=slopes["agndq", phase]), reset_wave())
        write_supply(tmp_path, phase)
    figures = startup.startup_figures(tmp_path)
    for (net, phase), slope in slopes.items():
        assert figures[f"{net}_drift_{phase}_uv"] == pytest.approx(slope * 2e-6 * 1e6, rel=1e-6)


def test_missing_ground_file_fails(tmp_path):
    for phase in startup.PHASES:
        write_phase(tmp_path, phase, EN, np.full(8, 0.4), ready_from(2))
    write_ground(tmp_path, "early", ground_wave(), ground_wave(), reset_wave())
    with pytest.raises(OSError):
        startup.startup_figures(tmp_path)


def test_ground_file_without_rst_fails(tmp_path):
    np.savetxt(tmp_path / "startup_early_ground.txt", np.column_stack([GRID, ground_wave(), ground_wave()]))
    with pytest.raises(ValueError, match="columns"):
        startup.read_ground(tmp_path, "early")


def test_garbled_ground_file_fails(tmp_path):
    (tmp_path / "startup_early_ground.txt").write_text("0 0.6 0.6 1.2\n1e-9 agnd 0.6 1.2\n")
    with pytest.raises(ValueError):
        startup.read_ground(tmp_path, "early")


# wake charge: READY rises through VDD/2 at READY_AT, the currents are ramps, which the
# trapezoid integrates exactly
READY_AT = 5.0e-6


def ready_wave(rise=READY_AT):
    return np.clip((GRID - rise) / 20e-9 + 0.5, 0, 1) * VDD


def vdd_current(start_ua=-150.0, slope_ua_per_us=10.0):
    return (start_ua + slope_ua_per_us * GRID * 1e6) * 1e-6


def iref_current(microamps=10.0):
    return np.full(GRID.shape, microamps * 1e-6)


def ramp_charge_nc(enable_time, rise, start_ua, slope_ua_per_us, iref_ua):
    """Charge from VDD plus into IREF between EN and READY's rise, for the planted ramps."""
    start, end = enable_time * 1e6, rise * 1e6
    vdd_uc = -(start_ua * (end - start) + slope_ua_per_us * (end ** 2 - start ** 2) / 2)
    return (vdd_uc + iref_ua * (end - start)) * 1e-3


def write_supply(folder, phase, current=None, iref=None, ready=None):
    current = vdd_current() if current is None else current
    iref = iref_current() if iref is None else iref
    ready = ready_wave() if ready is None else ready
    np.savetxt(folder / f"startup_{phase}_supply.txt", np.column_stack([GRID, current, iref, ready]))


def test_wake_charge_known_answer():
    seconds, charge = startup.wake_charge(EN, VDD, GRID, vdd_current(), iref_current(), ready_wave())
    assert seconds == pytest.approx(READY_AT - EN, rel=1e-9)
    assert charge * 1e9 == pytest.approx(ramp_charge_nc(EN, READY_AT, -150.0, 10.0, 10.0), rel=1e-9)


def test_wake_charge_takes_the_vdd_current_negated_and_the_iref_current_as_it_is():
    _, plain = startup.wake_charge(EN, VDD, GRID, vdd_current(-150.0, 0.0), iref_current(0.0), ready_wave())
    _, both = startup.wake_charge(EN, VDD, GRID, vdd_current(-150.0, 0.0), iref_current(10.0), ready_wave())
    assert plain == pytest.approx(150e-6 * (READY_AT - EN), rel=1e-9)
    assert both == pytest.approx(160e-6 * (READY_AT - EN), rel=1e-9)


@pytest.mark.parametrize("starts, rises", [((-150.0, -100.0), (5.0e-6, 6.0e-6)),
                                           ((-100.0, -150.0), (6.0e-6, 5.0e-6))])
def test_wake_charge_figures_take_the_larger_phase_in_both_orders(tmp_path, starts, rises):
    for index, phase in enumerate(startup.PHASES):
        write_phase(tmp_path, phase, EN, np.full(8, 0.4), ready_from(2))
        write_ground(tmp_path, phase, ground_wave(), ground_wave(), reset_wave())
        write_supply(tmp_path, phase, vdd_current(starts[index], 5.0), iref_current(8.0), ready_wave(rises[index]))
    figures = startup.startup_figures(tmp_path)
    charges = [ramp_charge_nc(EN, rises[index], starts[index], 5.0, 8.0) for index in range(2)]
    for index, phase in enumerate(startup.PHASES):
        assert figures[f"wake_charge_{phase}_nc"] == pytest.approx(charges[index], rel=1e-9)
        assert figures[f"ready_{phase}_us"] == pytest.approx((rises[index] - EN) * 1e6, rel=1e-9)
    assert charges[0] != pytest.approx(charges[1], rel=1e-3)
    assert figures["wake_charge_nc"] == pytest.approx(max(charges), rel=1e-9)


def test_supply_file_without_a_current_fails(tmp_path):
    np.savetxt(tmp_path / "startup_early_supply.txt", np.column_stack([GRID, vdd_current(), ready_wave()]))
    with pytest.raises(ValueError, match="columns"):
        startup.read_supply(tmp_path, "early")


def test_missing_supply_file_fails(tmp_path):
    for phase in startup.PHASES:
        write_phase(tmp_path, phase, EN, np.full(8, 0.4), ready_from(2))
        write_ground(tmp_path, phase, ground_wave(), ground_wave(), reset_wave())
    write_supply(tmp_path, "early")
    with pytest.raises(OSError):
        startup.startup_figures(tmp_path)


def test_wake_charge_without_a_ready_rise_fails():
    with pytest.raises(ValueError, match="never rises"):
        startup.wake_charge(EN, VDD, GRID, vdd_current(), iref_current(), np.zeros(GRID.shape))
    with pytest.raises(ValueError, match="already high"):
        startup.wake_charge(EN, VDD, GRID, vdd_current(), iref_current(), np.full(GRID.shape, VDD))


def test_wake_charge_garbled_or_unequal_fails():
    current = vdd_current()
    current[100] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        startup.wake_charge(EN, VDD, GRID, current, iref_current(), ready_wave())
    with pytest.raises(ValueError, match="equal lists"):
        startup.wake_charge(EN, VDD, GRID, vdd_current()[:-1], iref_current(), ready_wave())


def write_bridge(folder, phase, enable_time, samples, levels):
    write_phase(folder, phase, enable_time, samples, levels)
    (folder / f"startup_{phase}.txt").rename(folder / f"bridge_startup_{phase}.txt")


def test_bridge_known_answer_in_both_orders(tmp_path):
    settled = np.full(8, 0.86)
    write_bridge(tmp_path, "early", 1.01e-6, settled, ready_from(2))
    write_bridge(tmp_path, "late", 2.01e-6, settled, ready_from(3))
    write_bridge(tmp_path, "open", 1.01e-6, [0.6, 0.6, 0.6, 0.05, 0.3, 0.4, 0.5, 0.55], ready_from(3))
    figures = startup.bridge_figures(tmp_path)
    assert figures["time_early_us"] == pytest.approx(7.97, rel=1e-9)
    assert figures["time_late_us"] == pytest.approx(8.97, rel=1e-9)
    assert figures["time_us"] == pytest.approx(8.97, rel=1e-9)
    assert figures["open_vout_v"] == pytest.approx(0.05)
    assert figures["open_time_us"] == pytest.approx(9.97, rel=1e-9)

    write_bridge(tmp_path, "early", 1.01e-6, settled, ready_from(4))
    write_bridge(tmp_path, "late", 2.01e-6, settled, ready_from(3))
    assert startup.bridge_figures(tmp_path)["time_us"] == pytest.approx(11.97, rel=1e-9)


def test_bridge_open_pin_reading_as_balanced_is_reported():
    when, value = startup.first_marked_sample(TIMES, [0.6] * 8, ready_from(2), VDD)
    assert value == pytest.approx(0.6)
    assert when == pytest.approx(TIMES[2])


def test_bridge_first_sample_off_settled_fails(tmp_path):
    write_bridge(tmp_path, "early", 1.01e-6, [0.9, 0.9, 0.865, 0.86, 0.86, 0.86, 0.86, 0.86], ready_from(2))
    write_bridge(tmp_path, "late", 2.01e-6, np.full(8, 0.86), ready_from(2))
    write_bridge(tmp_path, "open", 1.01e-6, np.full(8, 0.05), ready_from(3))
    with pytest.raises(ValueError, match="bridge, EN early"):
        startup.bridge_figures(tmp_path)


def test_bridge_open_without_ready_fails(tmp_path):
    write_bridge(tmp_path, "early", 1.01e-6, np.full(8, 0.86), ready_from(2))
    write_bridge(tmp_path, "late", 2.01e-6, np.full(8, 0.86), ready_from(2))
    write_bridge(tmp_path, "open", 1.01e-6, np.full(8, 0.05), np.zeros(8))
    with pytest.raises(ValueError, match="BRG open: READY never rises"):
        startup.bridge_figures(tmp_path)


def test_bridge_missing_open_file_fails(tmp_path):
    write_bridge(tmp_path, "early", 1.01e-6, np.full(8, 0.86), ready_from(2))
    write_bridge(tmp_path, "late", 2.01e-6, np.full(8, 0.86), ready_from(2))
    with pytest.raises(OSError):
        startup.bridge_figures(tmp_path)


def test_bridge_ready_between_levels_fails():
    levels = ready_from(2)
    levels[1] = VDD / 2
    with pytest.raises(ValueError, match="between its levels"):
        startup.first_marked_sample(TIMES, np.full(8, 0.05), levels, VDD)
