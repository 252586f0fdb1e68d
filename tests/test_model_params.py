import math

import numpy as np
import pytest

from autswing import bench, measure
from autswing import model_params as mp

UI = bench.UI
STEP = 2e-12


def gaussian(time, centre, width, height):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def pulse_shape(time, height=0.2):
    """A smooth pulse 700 ps after its launch with a small negative tail."""
    return gaussian(time, 700e-12, 120e-12, height) - gaussian(time, 1300e-12, 200e-12, 0.05 * height)


def stream(bits, stop, kick=0.0):
    """Slicer input for bits launched every UI from zero (b = +1 for a 1, -1 for a 0), with a
    kickback repeating every nanosecond."""
    time = np.arange(0, stop, STEP)
    value = kick * np.sin(2 * np.pi * time / 1e-9) ** 8
    for index, bit in enumerate(bits):
        launch = index * UI
        value += (2 * bit - 1) * pulse_shape(time - launch) * (time >= launch)
    return time, value


def steps(up, down, count):
    return [int(up <= index < down) for index in range(count)]


# PULSE FROM STEPS
def test_steps_give_the_pulse_without_the_kickback():
    time, value = stream(steps(10, 22, 40), 20e-9, kick=0.03)
    events = [(10 * UI, 1), (22 * UI, -1)]
    pulse, each = mp.step_pulse(time, value, events)
    grid = np.arange(len(pulse)) * mp.PULSE_STEP
    expected = pulse_shape(grid)
    assert np.max(np.abs(pulse - expected)) < 2e-3 * expected.max()
    assert len(each) == 2
    peak, instant, span = mp.check_pulse(pulse, "pulse")
    assert peak == pytest.approx(0.2, rel=0.01)
    assert instant == pytest.approx(700e-12, abs=3e-12)
    assert 1.2e-9 < span < 2.2e-9


def test_a_swapped_polarity_shows_as_a_negative_pulse():
    time, value = stream(steps(10, 22, 40), 20e-9)
    pulse, _ = mp.step_pulse(time, value, [(10 * UI, -1), (22 * UI, 1)])
    assert mp.check_pulse(pulse, "pulse")[0] == pytest.approx(-0.2, rel=0.01)


def test_a_late_launch_instant_fails():
    time, value = stream(steps(10, 22, 40), 20e-9)
    pulse, _ = mp.step_pulse(time, value, [(11 * UI, 1), (23 * UI, -1)])
    with pytest.raises(mp.ModelError, match="before the launching edge"):
        mp.check_pulse(pulse, "pulse")


def test_a_long_tail_fails():
    time = np.arange(0, 3e-9, mp.PULSE_STEP)
    pulse = pulse_shape(time) + 0.01 * np.exp(-time / 5e-9) * (time > 500e-12)
    with pytest.raises(mp.ModelError, match="tail"):
        mp.check_pulse(pulse, "pulse")


def test_a_waveform_short_of_the_window_before_fails():
    time, value = stream(steps(4, 40, 40), 20e-9)
    with pytest.raises(mp.ModelError, match="does not cover"):
        mp.step_pulse(time, value, [(4 * UI, 1)])


def test_crosstalk_tail_is_held_to_the_victims_peak():
    time = np.arange(0, 3e-9, mp.PULSE_STEP)
    small = 0.01 * pulse_shape(time) + 5e-5 * np.sin(time / 37e-12)
    peak, _, _ = mp.check_pulse(small, "crosstalk", reference=0.2)
    assert peak == pytest.approx(0.002, rel=0.02)
    with pytest.raises(mp.ModelError):
        mp.check_pulse(small, "crosstalk")


def test_schedule_keeps_steps_and_windows_apart():
    serial, aggressor, events, stop = mp.pulse_schedule()
    victim = [launch for launch, _ in events["pulse"]]
    other = [launch for launch, _ in events["xtalk"]]
    up, down = (round((launch - mp.SERIAL_START) / UI) for launch in victim)
    assert serial[up - 1] == 0 and serial[up] == 1 and serial[down - 1] == 1 and serial[down] == 0
    assert sum(serial[:down + round(mp.PULSE_WINDOW / UI) + 1]) == down - up
    up, down = (round((launch - bench.AGGRESSOR_LAUNCH) / UI) for launch in other)
    assert aggressor[up - 1] == 0 and aggressor[up] == 1 and aggressor[down - 1] == 1 and aggressor[down] == 0
    assert sum(aggressor) == down - up
    launches = victim + other
    for first, second in zip(launches, launches[1:]):
        assert second - first >= 2 * mp.PULSE_WINDOW
    assert victim[0] - mp.PULSE_WINDOW >= 2e-9
    assert stop >= other[-1] + mp.PULSE_WINDOW
    for launch in victim:
        assert launch / UI == pytest.approx(round(launch / UI), abs=1e-6)
    assert mp.SERIAL_START == pytest.approx(4e-9)


def test_schedule_steps_on_both_parities_and_one_quick_edge():
    serial, _, events, _ = mp.pulse_schedule()
    edges = events["edges"]
    assert {(sign, odd) for _, sign, odd in edges} == {(1, 0), (-1, 0), (1, 1), (-1, 1)}
    assert set(events["pulse"]) <= {(launch, sign) for launch, sign, _ in edges}
    changes = [index for index in range(1, len(serial)) if serial[index] != serial[index - 1]]
    assert [mp.serial_launch(index) for index in changes] == pytest.approx([launch for launch, _, _ in edges])
    for (launch, sign, odd), index in zip(edges, changes):
        assert odd == index % 2 and sign == (1 if serial[index] else -1)
    gaps = np.diff(changes)
    quick = [launch for launch, _, _ in edges].index(events["quick"][0])
    assert gaps[quick - 1] == 1
    assert all(gap * UI >= mp.PULSE_WINDOW for position, gap in enumerate(gaps) if position != quick - 1)
    assert (events["xtalk"][0][0] - edges[-1][0]) >= 2 * mp.PULSE_WINDOW


def edge_step(time, height=0.2):
    """Step from -height to +height, as 2 height times a Gaussian edge 700 ps after the launch."""
    return height * (1 + np.vectorize(math.erf)((time - 700e-12) / (math.sqrt(2) * 60e-12)))


def edge_pulse(time):
    return (edge_step(time) - edge_step(time - UI)) / 2


def shifted_stream(odd_launch, rise_fall, quick_edge, stop):
    """Slicer input of the schedule's victim edges, each shifted as the model shifts it."""
    _, _, events, _ = mp.pulse_schedule()
    time = np.arange(0, stop, STEP)
    response = mp.step_response(edge_pulse(np.arange(0, 3e-9, mp.PULSE_STEP)))
    value = np.full_like(time, -response[-1] / 2)
    previous = None
    for launch, sign, odd in events["edges"]:
        shift = odd * odd_launch + sign * rise_fall / 2
        if previous is not None and launch - previous < 1.5 * UI:
            shift += quick_edge
        previous = launch
        age = (time - launch - shift) / mp.PULSE_STEP
        value += sign * np.interp(age, np.arange(len(response)), response, left=0.0, right=response[-1])
    return time, value, events


@pytest.mark.parametrize("shifts", [(0.0, 0.0, 0.0), (-1e-12, -26e-12, -21e-12), (12e-12, 20e-12, 15e-12)])
def test_edge_timing_recovers_the_shifts(shifts):
    odd_launch, rise_fall, quick_edge = shifts
    time, value, events = shifted_stream(odd_launch, rise_fall, quick_edge, 40e-9)
    _, each = mp.step_pulse(time, value, events["pulse"])
    pulse, found = mp.edge_timing(time, value, each, events)
    grid = np.arange(len(pulse)) * mp.PULSE_STEP
    assert np.max(np.abs(pulse - edge_pulse(grid))) < 2e-3 * np.max(pulse)
    assert found["odd_launch_ps"] == pytest.approx(1e12 * odd_launch, abs=0.3)
    assert found["rise_fall_ps"] == pytest.approx(1e12 * rise_fall, abs=0.3)
    assert found["quick_edge_ps"] == pytest.approx(1e12 * quick_edge, abs=1.0)


def test_edge_timing_without_a_crossing_fails():
    time, value, events = shifted_stream(0.0, 0.0, 0.0, 40e-9)
    _, each = mp.step_pulse(time, value, events["pulse"])
    launch = events["edges"][3][0]
    value = np.where((time > launch) & (time < launch + 3e-9), abs(value), value)
    with pytest.raises(mp.ModelError, match="no falling crossing"):
        mp.edge_timing(time, value, each, events)


def test_step_response_of_a_pulse_adds_its_earlier_copies():
    grid = np.arange(0, 3e-9, mp.PULSE_STEP)
    assert mp.step_response(edge_pulse(grid)) == pytest.approx(edge_step(grid), abs=1e-9)


# EYE FROM THE PULSE
def test_eye_of_a_pulse_with_known_cursors():
    pulse = np.zeros(round(3e-9 / mp.PULSE_STEP))
    main, post, pre = 0.2, -0.03, 0.01
    index = round(1e-9 / mp.PULSE_STEP)
    step = round(UI / mp.PULSE_STEP)
    pulse[index] = main
    pulse[index + step] = post
    pulse[index - step] = pre
    level, height, phase = mp.pulse_eye(pulse)
    assert level == pytest.approx(main + post + pre)
    assert height == pytest.approx(2 * (main - abs(post) - abs(pre)))
    assert phase == pytest.approx(0.0)


# PREAMP SATURATION
def test_saturation_fit_recovers_a_tanh():
    pad = np.linspace(-0.3, 0.3, 61)
    out = 0.5 * np.tanh(2.6 * pad / 0.5)
    assert mp.fit_saturation(pad, out, 2.6) == pytest.approx(0.5, rel=0.01)


def test_saturation_fit_needs_points():
    with pytest.raises(mp.ModelError):
        mp.fit_saturation([0.0, 0.1], [0.0, 0.2], 2.0)


# CLOCK PATHS
def square(time, first_rise, delay, vdd, period=1e-9, edge=40e-12):
    phase = ((time - first_rise - delay) % period) / period
    value = np.where(phase < 0.5, vdd, 0.0)
    return np.convolve(value, np.ones(round(edge / STEP)) / round(edge / STEP), mode="same")


def clock_waves(stage_delays, vdd=1.8):
    pads, preamp, line, splitter = stage_delays
    time = np.arange(0, mp.CLOCK_STOP, STEP)
    rise = bench.PHASES[0][2]
    waves = {"time": time}
    waves["pads"] = square(time, rise, pads, 0.16) - 0.08
    waves["preamp"] = np.sin(2 * np.pi * (time - rise - pads - 80e-12) / 1e-9) * 0.2
    waves["ckp"] = square(time, rise, pads + preamp, vdd)
    waves["ckd"] = square(time, rise, pads + preamp + line, vdd)
    waves["cka"] = square(time, rise, pads + preamp + line + splitter, vdd)
    waves["ckb"] = vdd - square(time, rise, pads + preamp + line + splitter, vdd)
    return waves


def test_clock_paths_add_up_stage_by_stage():
    delays = (600e-12, 380e-12, 1340e-12, 150e-12)
    found = mp.analyse_clock(clock_waves(delays), 1.8, 1300e-12)
    assert found["clock_even_ps"] == pytest.approx(1e12 * sum(delays), abs=2)
    assert found["clock_odd_ps"] == pytest.approx(1e12 * sum(delays), abs=2)
    assert found["clock_spread_ps"] <= 1e12 * STEP + 0.5
    assert found["clock_slope_mv_per_ps"] == pytest.approx(2 * np.pi * 0.2 / 1e-9 * 1e3 / 1e12, rel=0.02)


def test_a_clock_path_off_the_delay_lines_figure_fails():
    with pytest.raises(mp.ModelError, match="ckd"):
        mp.analyse_clock(clock_waves((600e-12, 380e-12, 1340e-12, 150e-12)), 1.8, 700e-12)


def test_a_missing_clock_edge_fails():
    waves = clock_waves((600e-12, 380e-12, 1340e-12, 150e-12))
    waves["ckb"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(mp.ModelError, match="ckb"):
        mp.analyse_clock(waves, 1.8, 1340e-12)


# MODEL FOLDER
def parameters():
    return {name: float(index + 1) for index, name in enumerate(mp.PARAMETERS)}


def test_folder_round_trip(tmp_path):
    pulse = np.linspace(0, 200, 3000)
    delay = np.arange(64) * 13.5
    mp.write_folder(tmp_path, parameters(), pulse, -pulse / 100, delay)
    found, tables = mp.read_folder(tmp_path)
    assert found == parameters()
    assert tables["pulse"] == pytest.approx(pulse, rel=1e-5)
    assert tables["xtalk"] == pytest.approx(-pulse / 100, rel=1e-5)
    assert tables["delay"] == pytest.approx(delay, rel=1e-5)


def test_folder_needs_every_parameter(tmp_path):
    incomplete = parameters()
    del incomplete["jitter_ps"]
    with pytest.raises(mp.ModelError, match="jitter_ps"):
        mp.write_folder(tmp_path, incomplete, [1.0], [1.0], [0.0] * 64)


def test_folder_refuses_a_value_that_is_not_a_number(tmp_path):
    broken = parameters()
    broken["noise_mv"] = float("nan")
    with pytest.raises(mp.ModelError, match="noise_mv"):
        mp.write_folder(tmp_path, broken, [1.0], [1.0], [0.0] * 64)


def test_folder_needs_a_delay_for_every_code(tmp_path):
    with pytest.raises(mp.ModelError):
        mp.write_folder(tmp_path, parameters(), [1.0], [1.0], [0.0] * 63)


def test_a_missing_figure_fails():
    with pytest.raises(mp.ModelError, match="aperture_ps"):
        mp.need({"preamp_delay_ps": 60.0}, "aperture_ps", "aperture")


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("1e-12 0.1 1e-12\n2e-12 0.2 2e-12\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, mp.CLOCK_WAVES)


# RUNS SIDE BY SIDE
def test_every_run_goes_to_its_end_and_a_failure_fails_the_call():
    finished = []

    def good(name):
        finished.append(name)
        return name

    def bad():
        raise mp.ModelError("trim: no figure")

    assert mp.run_side_by_side({"a": lambda: good("a"), "b": lambda: good("b")}, 2) == {"a": "a", "b": "b"}
    finished.clear()
    with pytest.raises(mp.ModelError, match="trim: no figure"):
        mp.run_side_by_side({"bad": bad, "a": lambda: good("a"), "b": lambda: good("b")}, 1)
    assert sorted(finished) == ["a", "b"]
