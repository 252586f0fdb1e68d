import numpy as np
import pytest

from autswing import clock_path, measure

VDD = 1.8
PERIOD = 1e-9
STEP = 5e-12
FIRST_RISE = 2.25e-9
EDGE = 20e-12


def square(time, rises, falls, low, high):
    """A clock that ramps linearly over EDGE, centred on each listed rise and fall."""
    value = np.full(time.size, low)
    events = sorted([(instant, 1) for instant in rises] + [(instant, -1) for instant in falls])
    level = low
    for index, (instant, sign) in enumerate(events):
        target = high if sign > 0 else low
        following = events[index + 1][0] - EDGE / 2 if index + 1 < len(events) else time[-1] + 1
        ramp = (time >= instant - EDGE / 2) & (time < instant + EDGE / 2)
        value[ramp] = level + (target - level) * (time[ramp] - instant + EDGE / 2) / EDGE
        value[(time >= instant + EDGE / 2) & (time < following)] = target
        level = target
    return value


def code_at(instant):
    return int(min(max((instant - clock_path.PREAMBLE) // clock_path.WINDOW, 0), clock_path.CODES - 1))


def path(high=480e-12, delay=1.2e-9, step=10e-12, fall_extra=30e-12, steps=None, drop=None, pad_high=470e-12):
    """Waves of a clock path whose line delays each edge by DELAY plus STEP a code (or STEPS[code]
    in all), its falling edges FALL_EXTRA more; DROP removes the line's pulse launched at that time."""
    stop = clock_path.code_start(clock_path.CODES) + clock_path.TAIL
    time = np.arange(0.0, stop, STEP)
    rises = np.arange(FIRST_RISE, stop - 3e-9, PERIOD)
    falls = rises + high

    def line_delay(instant):
        code = code_at(instant)
        return delay + (sum(steps[1:code + 1]) if steps is not None else step * code)

    line_rises = np.array([instant + line_delay(instant) for instant in rises])
    line_falls = np.array([instant + line_delay(instant) + fall_extra for instant in falls])
    if drop is not None:
        keep = np.abs(rises - drop) > PERIOD / 2
        line_rises, line_falls = line_rises[keep], line_falls[keep]
    waves = {"time": time}
    waves["ckp"] = square(time, rises, falls, 0.0, VDD)
    waves["ckn"] = square(time, falls, rises + PERIOD, 0.0, VDD)
    waves["ckd"] = square(time, line_rises, line_falls, 0.0, VDD)
    waves["cka"] = square(time, line_rises + 150e-12, line_falls + 150e-12, 0.0, VDD)
    waves["ckb"] = VDD - square(time, line_rises + 140e-12, line_falls + 140e-12, 0.0, VDD)
    waves["tx_pad"] = square(time, rises - 1e-9, rises - 1e-9 + pad_high, -0.1, 0.1)
    waves["rx_pad"] = square(time, rises - 0.8e-9, rises - 0.8e-9 + pad_high, -0.1, 0.1)
    return waves


def test_clean_path_known_answers():
    figures = clock_path.analyse(path(), VDD, clock_path.code_windows())
    assert figures["codes_lost"] == 0
    assert figures["periods_lost"] == 0
    assert figures["delay_monotonic"] == 1
    assert figures["delay_rise_code0_ps"] == pytest.approx(1200, abs=1)
    assert figures["delay_fall_code0_ps"] == pytest.approx(1230, abs=1)
    assert figures["delay_rise_range_ps"] == pytest.approx(630, abs=1)
    assert figures["delay_fall_range_ps"] == pytest.approx(630, abs=1)
    assert figures["delay_rise_step_max_ps"] == pytest.approx(10, abs=0.5)
    assert figures["ckp_high_ps"] == pytest.approx(480, abs=1)
    assert figures["ckn_high_ps"] == pytest.approx(520, abs=1)
    assert figures["tx_pad_high_ps"] == pytest.approx(470, abs=1)
    assert figures["ckd_high_min_ps"] == pytest.approx(510, abs=1)
    # odd decision (cka falling) less even decision (ckb falling): 510 + 150 - 140 ps
    assert figures["decision_spacing_error_ps"] == pytest.approx(20, abs=1)


def test_a_long_delay_and_a_short_high_time():
    delay = clock_path.LONGEST - 1e-9
    figures = clock_path.analyse(path(high=350e-12, delay=delay, step=14e-12), VDD, clock_path.code_windows())
    assert figures["codes_lost"] == 0
    assert figures["delay_rise_code0_ps"] == pytest.approx(delay * 1e12, abs=1)
    assert figures["delay_rise_range_ps"] == pytest.approx(882, abs=1)
    assert figures["ckp_high_ps"] == pytest.approx(350, abs=1)


def test_a_delay_that_outlasts_the_window_fails():
    with pytest.raises(measure.MeasureError):
        clock_path.analyse(path(delay=clock_path.LONGEST + 0.4e-9, step=10e-12), VDD, clock_path.code_windows())


def test_a_lost_pulse_fails_its_code_alone():
    drop = clock_path.code_start(10) + clock_path.SETTLE + 0.5e-9
    rises = np.arange(FIRST_RISE, 300e-9, PERIOD)
    drop = rises[np.argmin(np.abs(rises - drop))]
    figures = clock_path.analyse(path(drop=drop), VDD, clock_path.code_windows())
    assert figures["codes_lost"] == 1
    assert figures["periods_lost"] >= 1


def test_a_step_back_is_not_monotonic_in_either_order():
    for code in (5, 50):
        steps = [10e-12] * clock_path.CODES
        steps[code] = -15e-12
        figures = clock_path.analyse(path(steps=steps), VDD, clock_path.code_windows())
        assert figures["delay_monotonic"] == 0
        assert figures["delay_rise_step_min_ps"] == pytest.approx(-15, abs=0.5)
        assert figures["delay_rise_step_max_ps"] == pytest.approx(10, abs=0.5)


def test_largest_step_found_in_either_order():
    for code in (3, 60):
        steps = [10e-12] * clock_path.CODES
        steps[code] = 24e-12
        figures = clock_path.analyse(path(steps=steps), VDD, clock_path.code_windows())
        assert figures["delay_rise_step_max_ps"] == pytest.approx(24, abs=0.5)
        assert figures["delay_rise_range_ps"] == pytest.approx(644, abs=1)


def test_a_dead_line_fails():
    waves = path()
    waves["ckd"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        clock_path.analyse(waves, VDD, clock_path.code_windows())


def test_a_line_that_stops_loses_codes():
    waves = path()
    stop = clock_path.code_start(40)
    for name in ("ckd", "cka", "ckb"):
        waves[name] = np.where(waves["time"] > stop, 0.0, waves[name])
    figures = clock_path.analyse(waves, VDD, clock_path.code_windows())
    assert figures["codes_lost"] >= 24
    assert figures["delay_monotonic"] == 0
    assert "delay_rise_range_ps" not in figures


def test_one_window_is_refused():
    with pytest.raises(measure.MeasureError):
        clock_path.analyse(path(), VDD, clock_path.code_windows()[:1])


def source_points(line):
    values = [float(item) for item in line[line.index("(") + 1:line.index(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_code_sources_count_in_binary():
    lines = clock_path.code_sources(VDD)
    assert len(lines) == 12
    for bit in range(6):
        points = source_points(next(line for line in lines if line.startswith(f"vdc{bit} ")))
        changes = [time for (time, level), (_, following) in zip(points, points[1:]) if level != following]
        # bit k changes at every code that is a multiple of 2^k
        assert len(changes) == 63 // (1 << bit)
        assert changes[0] == pytest.approx(clock_path.code_start(1 << bit) - 20e-12)
    top = source_points(next(line for line in lines if line.startswith("vdc5 ")))
    assert [level for _, level in top] == [0, 0, VDD]
