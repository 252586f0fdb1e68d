import math

import numpy as np
import pytest

from autswing import measure, offset

PERIOD = 1e-9


def square(high, period=PERIOD, cycles=12, step=1e-12, edge=20e-12, delay=0.0):
    """Clock of 0 to 1.8 V with linear edges and the given high time."""
    time = np.arange(0, cycles * period, step)
    phase = (time - delay) % period
    distance = np.where(phase < (high + period) / 2, np.minimum(phase, high - phase), phase - period)
    return time, 1.8 * np.clip(distance / edge + 0.5, 0, 1)


# DUTY ERROR
@pytest.mark.parametrize("high", [500e-12, 470e-12, 530e-12])
def test_duty_error_of_known_clocks(high):
    time, value = square(high)
    assert offset.duty_error(time, value, 0.9, 4e-9, PERIOD) == pytest.approx(high - PERIOD / 2, abs=0.5e-12)


def test_duty_error_sign_follows_the_high_time():
    time, long_high = square(560e-12, delay=130e-12)
    time, short_high = square(440e-12, delay=130e-12)
    assert offset.duty_error(time, long_high, 0.9, 4e-9, PERIOD) > 50e-12
    assert offset.duty_error(time, short_high, 0.9, 4e-9, PERIOD) < -50e-12


def test_duty_error_needs_whole_pulses():
    time, value = square(500e-12, cycles=6)
    with pytest.raises(measure.MeasureError):
        offset.duty_error(time, value, 0.9, 4e-9, PERIOD)


def test_duty_error_of_a_flat_output_fails():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        offset.duty_error(time, np.full_like(time, 1.8), 0.9, 4e-9, PERIOD)


def test_unsettled_clock_fails():
    time, value = square(500e-12)
    late = time > 8e-9
    _, wide = square(800e-12)
    value[late] = wide[late]
    with pytest.raises(measure.MeasureError):
        offset.duty_error(time, value, 0.9, 4e-9, PERIOD)


# EQUIVALENT OFFSET
def test_equivalent_offset_of_a_sliced_sine():
    amplitude = 0.08
    threshold = -0.006
    time = np.arange(0, 12e-9, 0.2e-12)
    sine = amplitude * np.sin(2 * math.pi * time / PERIOD)
    error = offset.duty_error(time, sine, threshold, 4e-9, PERIOD)
    assert error > 0
    assert offset.equivalent_offset(error, amplitude, PERIOD) == pytest.approx(threshold, abs=1e-5)


def test_equivalent_offset_rejects_a_full_period():
    with pytest.raises(measure.MeasureError):
        offset.equivalent_offset(PERIOD / 2, 0.08, PERIOD)


# TRIM FIGURES
def deck_figures(even_code=26, odd_code=20, final=(0, 0), following=(1, 1)):
    return {
        "even_before_mv": -6.8, "odd_before_mv": 14.6, "even_trimmed_mv": -1.1, "odd_trimmed_mv": 0.8,
        "even_code": even_code, "odd_code": odd_code,
        "even_final_decision": final[0], "odd_final_decision": final[1],
        "even_next_decision": following[0], "odd_next_decision": following[1],
    }


def test_trim_figures_keep_sign_before_and_magnitude_after():
    figures = offset.trim_figures(deck_figures())
    assert figures["even_before_mv"] == -6.8
    assert figures["odd_before_mv"] == 14.6
    assert figures["even_after_mv"] == 1.1
    assert figures["odd_after_mv"] == 0.8
    assert (figures["even_code"], figures["odd_code"]) == (26, 20)
    assert figures["even_trim_crossed"] == 1 and figures["odd_trim_crossed"] == 1


@pytest.mark.parametrize("final, following, crossed", [((0, 1), (1, 1), (1, 0)), ((0, 0), (0, 1), (0, 1))])
def test_trim_without_a_crossing_is_flagged(final, following, crossed):
    figures = offset.trim_figures(deck_figures(final=final, following=following))
    assert (figures["even_trim_crossed"], figures["odd_trim_crossed"]) == crossed


def test_trim_crossing_below_after_a_one():
    figures = offset.trim_figures(deck_figures(final=(1, 1), following=(0, 1)))
    assert (figures["even_trim_crossed"], figures["odd_trim_crossed"]) == (1, 0)


def test_trim_at_either_end_is_flagged():
    assert offset.trim_figures(deck_figures(even_code=63))["even_trim_crossed"] == 0
    assert offset.trim_figures(deck_figures(odd_code=0, final=(0, 1), following=(1, 0)))["odd_trim_crossed"] == 0


@pytest.mark.parametrize("bad", [{"even_code": 64}, {"odd_code": 20.5}, {"even_final_decision": -1}])
def test_garbled_trim_figures_fail(bad):
    figures = dict(deck_figures(), **bad)
    with pytest.raises(measure.MeasureError):
        offset.trim_figures(figures)
