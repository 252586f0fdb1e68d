import numpy as np
import pytest

from autswing import measure
from autswing.prbs import prbs

UI = 500e-12


def nrz(bits, amplitude, edge, ui=UI, step=5e-12, skew=None):
    """Differential NRZ waveform with linear edges centred on the bit boundaries."""
    time = np.arange(0, len(bits) * ui, step)
    value = np.empty_like(time)
    levels = [amplitude if bit else -amplitude for bit in bits]
    for index, instant in enumerate(time):
        slot = min(int(instant // ui), len(bits) - 1)
        value[index] = levels[slot]
    for slot in range(1, len(bits)):
        if levels[slot] == levels[slot - 1]:
            continue
        centre = slot * ui + (skew(slot) if skew else 0.0)
        ramp = (time > centre - edge / 2) & (time < centre + edge / 2)
        fraction = (time[ramp] - (centre - edge / 2)) / edge
        value[ramp] = levels[slot - 1] + (levels[slot] - levels[slot - 1]) * fraction
        before = (time >= slot * ui) & (time <= centre - edge / 2)
        value[before] = levels[slot - 1]
        after = (time < slot * ui) & (time >= centre + edge / 2)
        value[after] = levels[slot]
    return time, value


# BIT COMPARE
def test_compare_finds_latency_and_errors():
    sent = prbs(7, 127)
    received = [0] * 5 + sent[:120]
    received[40] ^= 1
    received[90] ^= 1
    assert measure.compare_bits(sent, received, 16) == (2, 120, 5)


def test_compare_inverted_stream_is_not_clean():
    sent = prbs(7, 127)
    received = [1 - bit for bit in sent]
    errors, compared, _ = measure.compare_bits(sent, received, 8, min_compared=100)
    assert errors > compared // 4


def test_compare_too_few_bits_fails():
    with pytest.raises(measure.MeasureError):
        measure.compare_bits(prbs(7, 127), [1, 0, 1], 4, min_compared=8)
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([0, 1, 2], [0, 1, 1], 0)


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len(set(tuple(bits[index:index + 7]) for index in range(127))) == 127


# CROSSINGS AND SAMPLES
def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 3.0, 1.0, -3.0, 1.0])
    assert list(measure.crossings(time, value, 0.0, +1)) == pytest.approx([0.25, 3.75])
    assert list(measure.crossings(time, value, 0.0, -1)) == pytest.approx([2.25])
    assert list(measure.crossings(time, value, 2.0)) == pytest.approx([0.75, 1.5])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, -1.0]),
    ([0.0, 1.0, 2.0], [1.0, np.nan, -1.0]),
    ([0.0, np.nan, 2.0], [1.0, -1.0, 1.0]),
])
def test_crossings_of_a_garbled_waveform_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0)


def test_sampling_a_level_that_is_not_a_number_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.8, np.nan, 1.8])
    assert measure.sample_bits(time, value, [0.2, 0.9], 0.9) == [0, 1]
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, value, [0.9, 2.5], 0.9)


# EYE
def test_eye_of_clean_nrz():
    bits = prbs(7, 127)
    time, value = nrz(bits, 0.040, 60e-12)
    height, width, centre = measure.eye(time, value, UI, 4 * UI, 120 * UI, bits, 8)
    assert height == pytest.approx(0.080, rel=0.02)
    assert width == pytest.approx(1.0, abs=0.01)
    assert 0.45 * UI < centre % UI < 0.55 * UI


@pytest.mark.parametrize("start, centre", [(4 * UI, 4.8 * UI), (4.55 * UI, 5.8 * UI)])
def test_eye_centre_is_half_a_ui_after_the_crossings(start, centre):
    bits = prbs(7, 127)
    time, value = nrz(bits, 0.040, 60e-12, skew=lambda slot: 0.3 * UI)
    height, width, found = measure.eye(time, value, UI, start, 120 * UI, bits, 8)
    assert found == pytest.approx(centre, abs=0.01 * UI)
    assert height == pytest.approx(0.080, rel=0.02)
    assert width == pytest.approx(1.0, abs=0.01)


def test_eye_width_follows_crossing_spread():
    bits = prbs(7, 127)
    time, value = nrz(bits, 0.040, 60e-12, skew=lambda slot: 15e-12 if slot % 2 else -15e-12)
    _, width, _ = measure.eye(time, value, UI, 4 * UI, 120 * UI, bits, 8)
    assert width == pytest.approx(1 - 30e-12 / UI, abs=0.01)


def test_eye_of_inverted_waveform_is_shut():
    bits = prbs(7, 127)
    time, value = nrz(bits, 0.040, 60e-12)
    height, _, _ = measure.eye(time, -value, UI, 4 * UI, 120 * UI, bits, 8)
    assert height < 0


def test_eye_needs_a_window():
    bits = prbs(7, 127)
    time, value = nrz(bits, 0.040, 60e-12)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, value, UI, 4 * UI, 6 * UI, bits, 8)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, np.full_like(value, 0.04), UI, 4 * UI, 120 * UI, bits, 8)


# LEVELS, ENERGY, DELAY
def test_swing_and_cm():
    swing, cm = measure.swing_and_cm((0.390, 0.310), (0.312, 0.388))
    assert swing == pytest.approx(0.078)
    assert cm == pytest.approx(0.350)
    with pytest.raises(measure.MeasureError):
        measure.swing_and_cm((0.312, 0.388), (0.390, 0.310))


def test_nearest_picks_either_order():
    assert measure.nearest([90.0, 99.0, 104.0], 100.0) == 1
    assert measure.nearest([104.0, 99.0, 90.0], 100.0) == 1
    assert measure.nearest([101.0, 99.0], 100.0) == 0
    with pytest.raises(measure.MeasureError):
        measure.nearest([], 1.0)


def test_energy_weights_the_clock_lane():
    energy = measure.energy_per_bit({"tx": 2e-3, "clock": 8e-3}, 2e9, {"clock": 1 / 8})
    assert energy == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit({"tx": -1e-3}, 2e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit({}, 2e9)


def test_delay_steps_in_both_orders():
    assert measure.delay_steps([0.0, 10.0, 30.0, 35.0]) == (20.0, 5.0, 35.0)
    largest, smallest, span = measure.delay_steps([35.0, 30.0, 10.0, 0.0])
    assert (largest, smallest, span) == (-5.0, -20.0, -35.0)
    with pytest.raises(measure.MeasureError):
        measure.delay_steps([1.0])


# FILES
def test_wrdata_reader(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.array([[0, 1, 0, 2], [1e-12, 3, 1e-12, 4]]))
    columns = measure.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2, 4]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 two\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a", "b"])


def test_compare_received_starting_late():
    sent = prbs(7, 200)
    received = sent[30:180]
    received[77] ^= 1
    assert measure.compare_bits(sent, received, 40, min_compared=100, min_latency=-40) == (1, 150, -30)
