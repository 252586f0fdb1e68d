import numpy as np
import pytest

from autswing import bench, measure
from autswing.prbs import prbs

UI = bench.UI
NS = 1e-9
VDD = 1.71
EDGE = 40e-12


def ramps(time, first, changes, edge=EDGE):
    """Waveform that starts at FIRST and moves to each (instant, level) by a linear edge centred
    on the instant."""
    instants, levels = [time[0] - 1.0], [first]
    for instant, level in sorted(changes):
        instants += [instant - edge / 2, instant + edge / 2]
        levels += [levels[-1], level]
    instants.append(time[-1] + 1.0)
    levels.append(levels[-1])
    return np.interp(time, instants, levels)


def clock(time, period, rise, fall, edge=EDGE):
    """0 to VDD clock rising at RISE and falling at FALL in every period."""
    changes = []
    for start in np.arange(-period, time[-1] + period, period):
        changes += [(start + rise, VDD), (start + fall, 0.0)]
    inside = sorted((instant, level) for instant, level in changes if time[0] + edge < instant < time[-1] - edge)
    return ramps(time, VDD - inside[0][1], inside, edge)


# DESERIALISER WORDS
# ck250 falls at 4k + 2.5 ns and rises at 4k + 0.5 ns. Each q holds its bit of word k from
# 4k + 1.5 to 4k + 3.5 ns and the complement of it before, so a read at the rising edge gives
# the inverted word.
WORDS = [0x00, 0xFF, 0x01, 0x80, 0x3C, 0xA5, 0x0F, 0x96, 0x71, 0xE8]


def word_waves():
    time = np.arange(0, 40 * NS + 1e-15, 10e-12)
    waves = {"time": time, "ck250": clock(time, 4 * NS, 0.5 * NS, 2.5 * NS)}
    high, low = 0.65 * VDD, 0.35 * VDD
    for lane in range(8):
        bits = [(word >> lane) & 1 for word in WORDS]
        changes = []
        for index, bit in enumerate(bits):
            changes.append(((4 * index - 0.5) * NS, low if bit else high))
            changes.append(((4 * index + 1.5) * NS, high if bit else low))
        waves[f"q{lane}"] = ramps(time, changes[0][1], changes[1:])
    return waves


def word_bits(words):
    return [(word >> lane) & 1 for word in words for lane in range(8)]


@pytest.mark.parametrize("start, first", [(10 * NS, 2), (10.6 * NS, 3), (2 * NS, 0)])
def test_received_bits_read_at_the_falling_lane_clock_edges(start, first):
    assert bench.received_bits(word_waves(), VDD, start) == word_bits(WORDS[first:])


def test_received_bits_put_q0_first():
    assert bench.received_bits(word_waves(), VDD, 10 * NS)[:16] == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]


def cut(waves, count):
    return {name: column[:count] for name, column in waves.items()}


def without(waves, name):
    return {key: column for key, column in waves.items() if key != name}


def with_nan(waves, name, instant):
    waves = dict(waves)
    waves[name] = waves[name].copy()
    waves[name][np.argmin(abs(waves["time"] - instant))] = np.nan
    return waves


@pytest.mark.parametrize("garble, start, error", [
    (lambda waves: without(waves, "q5"), 10 * NS, KeyError),
    (lambda waves: without(waves, "ck250"), 10 * NS, KeyError),
    (lambda waves: cut(waves, 0), 10 * NS, measure.MeasureError),
    (lambda waves: cut(waves, 1), 10 * NS, measure.MeasureError),
    (lambda waves: cut(waves, 1000), 10 * NS, bench.BenchError),
    (lambda waves: waves, 39 * NS, bench.BenchError),
    (lambda waves: with_nan(waves, "q3", 18.5 * NS), 10 * NS, measure.MeasureError),
    (lambda waves: with_nan(waves, "ck250", 30 * NS), 10 * NS, measure.MeasureError),
], ids=["no_q5", "no_ck250", "empty", "one_point", "ends_early", "start_past_last_edge", "nan_q3", "nan_ck250"])
def test_received_bits_of_garbled_waves_fail(garble, start, error):
    with pytest.raises(error):
        bench.received_bits(garble(word_waves()), VDD, start)


# SLICER DECISIONS
# ckb (even) falls at k + 0.30 ns and rises at k + 0.75 ns; cka (odd) falls at k + 0.82 ns and
# rises at k + 0.25 ns. No edge of one pin lines up with an edge of the other.
def slicer_clocks():
    time = np.arange(0, 20 * NS + 1e-15, 5e-12)
    return {"time": time, "ckb": clock(time, NS, 0.75 * NS, 0.30 * NS, 30e-12),
            "cka": clock(time, NS, 0.25 * NS, 0.82 * NS, 30e-12)}


def test_decisions_are_the_falling_edges_of_each_slicer_clock():
    even, odd = bench.decisions(slicer_clocks(), VDD, 5.5 * NS)
    assert even == pytest.approx((np.arange(6, 20) + 0.30) * NS, abs=0.01e-12)
    assert odd == pytest.approx((np.arange(5, 20) + 0.82) * NS, abs=0.01e-12)


def stuck_high(waves, name, after):
    waves = dict(waves)
    waves[name] = np.where(waves["time"] > after, VDD, waves[name])
    return waves


@pytest.mark.parametrize("garble, start, error", [
    (lambda waves: without(waves, "cka"), 5.5 * NS, KeyError),
    (lambda waves: without(waves, "ckb"), 5.5 * NS, KeyError),
    (lambda waves: cut(waves, 0), 5.5 * NS, measure.MeasureError),
    (lambda waves: cut(waves, 1), 5.5 * NS, measure.MeasureError),
    (lambda waves: stuck_high(waves, "ckb", 5.4 * NS), 5.5 * NS, bench.BenchError),
    (lambda waves: stuck_high(waves, "cka", 5.4 * NS), 5.5 * NS, bench.BenchError),
    (lambda waves: waves, 25 * NS, bench.BenchError),
    (lambda waves: with_nan(waves, "ckb", 12.3 * NS), 5.5 * NS, measure.MeasureError),
], ids=["no_cka", "no_ckb", "empty", "one_point", "ckb_stuck", "cka_stuck", "start_past_end", "nan_ckb"])
def test_decisions_of_garbled_waves_fail(garble, start, error):
    with pytest.raises(error):
        bench.decisions(garble(slicer_clocks()), VDD, start)


# CENTRING ERROR
CENTRE = 20.55 * NS


def decision_instants(even, odd, slots=40):
    """Even decisions EVEN UI and odd ones ODD UI from the centres of alternate slots."""
    return [CENTRE + (slot + (even if slot % 2 == 0 else odd)) * UI for slot in range(-6, slots)]


@pytest.mark.parametrize("even, odd, error", [
    (0.10, -0.25, 0.25),
    (-0.25, 0.10, 0.25),
    (0.20, 0.05, 0.20),
    (-0.05, -0.30, 0.30),
    (0.0, 0.0, 0.0),
])
def test_centring_error_is_the_worse_slicer(even, odd, error):
    assert bench.centring_error(decision_instants(even, odd), CENTRE) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("even, odd, error", [
    (0.55, 0.40, 0.45),
    (0.40, 0.55, 0.45),
    (-0.60, 0.10, 0.40),
    (0.10, -0.60, 0.40),
    (0.95, 1.10, 0.10),
    (-3.0, 4.0, 0.0),
])
def test_centring_error_wraps_at_half_a_ui(even, odd, error):
    assert bench.centring_error(decision_instants(even, odd), CENTRE) == pytest.approx(error, abs=1e-9)


def test_centring_error_without_decisions_fails():
    with pytest.raises(bench.BenchError):
        bench.centring_error([], CENTRE)
    with pytest.raises(bench.BenchError):
        bench.centring_error([CENTRE + 0.1 * UI, np.nan], CENTRE)
    with pytest.raises(bench.BenchError):
        bench.centring_error(decision_instants(0.1, 0.2), np.nan)


def test_decisions_against_the_eye_centre():
    bits = prbs(7, 127)
    time = np.arange(0, 127 * UI, 5e-12)
    changes = [((slot + 0.3) * UI, 0.04 if bits[slot] else -0.04) for slot in range(1, len(bits)) if bits[slot] != bits[slot - 1]]
    value = ramps(time, 0.04 if bits[0] else -0.04, changes, 60e-12)
    _, _, centre = measure.eye(time, value, UI, 4 * UI, 120 * UI, bits, 8)
    for late, error in ((0.0, 0.0), (0.1, 0.1), (-0.15, 0.15)):
        waves = {"time": time,
                 "ckb": clock(time, 2 * UI, 1.3 * UI, (0.8 + late) * UI, 30e-12),
                 "cka": clock(time, 2 * UI, 0.3 * UI, (1.8 + late) * UI, 30e-12)}
        even, odd = bench.decisions(waves, VDD, 4 * UI)
        assert bench.centring_error(np.concatenate([even, odd]), centre) == pytest.approx(error, abs=0.01)


# SUPPLY POWERS
# The window holds samples 200 to 800 exactly. Outside it every supply draws 1 A, so a window
# that slips by one sample moves the averages by far more than the tolerance.
def supply_currents():
    time = np.arange(1001) * 0.1 * NS
    inside = (time >= time[200]) & (time <= time[800])
    fraction = (time - time[200]) / (time[800] - time[200])
    currents = {
        "vtx": -2e-3 - 1e-3 * np.sin(2 * np.pi * (time - time[200]) / (10 * NS)),
        "vck": np.full_like(time, -1e-3),
        "vrx": -1e-3 - 4e-3 * fraction,
        "vcl": -8e-3 + 4e-3 * np.cos(2 * np.pi * (time - time[200]) / (20 * NS)),
    }
    supplies = {"time": time}
    for name, current in currents.items():
        supplies[name] = np.where(inside, current, -1.0)
    return supplies, time[200], time[800]


def test_supply_powers_average_the_window():
    supplies, start, stop = supply_currents()
    powers = bench.supply_powers(supplies, VDD, start, stop)
    assert set(powers) == {"vtx", "vck", "vrx", "vcl"}
    assert powers["vtx"] == pytest.approx(2e-3 * VDD, rel=1e-6)
    assert powers["vck"] == pytest.approx(1e-3 * VDD, rel=1e-6)
    assert powers["vrx"] == pytest.approx(3e-3 * VDD, rel=1e-6)
    assert powers["vcl"] == pytest.approx(8e-3 * VDD, rel=1e-6)


def test_supply_power_follows_vdd_and_the_current_sign():
    supplies, start, stop = supply_currents()
    low = bench.supply_powers(supplies, 1.0, start, stop)
    high = bench.supply_powers(supplies, 2.0, start, stop)
    assert high["vtx"] == pytest.approx(2 * low["vtx"], rel=1e-9)
    inverted = {name: -column if name != "time" else column for name, column in supplies.items()}
    assert bench.supply_powers(inverted, VDD, start, stop)["vrx"] == pytest.approx(-3e-3 * VDD, rel=1e-6)


def test_energy_per_bit_of_the_lane_supplies():
    supplies, start, stop = supply_currents()
    powers = bench.supply_powers(supplies, VDD, start, stop)
    energy = measure.energy_per_bit(powers, bench.BIT_RATE, bench.SUPPLY_WEIGHTS)
    assert energy == pytest.approx((2 + 1 + 3 + 8 / 8) * 1e-3 * VDD / 2e9 * 1e12, rel=1e-6)


@pytest.mark.parametrize("garble, window, error", [
    (lambda supplies: without(supplies, "vcl"), None, KeyError),
    (lambda supplies: cut(supplies, 0), None, bench.BenchError),
    (lambda supplies: cut(supplies, 201), None, bench.BenchError),
    (lambda supplies: supplies, (50 * NS, 50 * NS), bench.BenchError),
    (lambda supplies: supplies, (120 * NS, 150 * NS), bench.BenchError),
    (lambda supplies: with_nan(supplies, "vrx", 50 * NS), None, bench.BenchError),
], ids=["no_vcl", "empty", "one_sample_in_window", "zero_window", "window_after_end", "nan_vrx"])
def test_supply_powers_of_garbled_currents_fail(garble, window, error):
    supplies, start, stop = supply_currents()
    start, stop = window or (start, stop)
    with pytest.raises(error):
        bench.supply_powers(garble(supplies), VDD, start, stop)


# DESERIALISER DECKS
CELLS = {"demux2_setup_rise_ps": 61.0, "demux2_setup_fall_ps": 116.2, "demux2_hold_rise_ps": -18.9,
         "demux2_hold_fall_ps": 21.9, "divider_setup_ps": 158.2, "divider_hold_ps": -84.7}


def test_deser_decks_take_the_swept_cell_times():
    decks = bench.deser_decks(CELLS)
    assert [tag for _, tag, _ in decks] == ["deser60", "deser2"]
    params = decks[1][2]
    assert params["amp"] == "2m"
    assert params["demux_setup_fall"] == "116.2p"
    assert params["divider_hold"] == "-84.7p"


def test_deser_decks_without_a_cell_time_fail():
    with pytest.raises(bench.BenchError, match="divider_hold_ps"):
        bench.deser_decks({name: value for name, value in CELLS.items() if name != "divider_hold_ps"})


def fake_context(monkeypatch, figures):
    ran = []

    def run(self, deck_name, tag, params=None, may_fail=None):
        ran.append((tag, params))
        if figures.get(tag) is None:
            raise bench.BenchError(f"{tag}: failed")
        return figures[tag]

    monkeypatch.setattr(bench.Context, "run", run)
    return bench.Context("tt", "tt", 1.8, None, None, []), ran


def test_later_decks_start_from_the_first_decks_figures(monkeypatch):
    ctx, ran = fake_context(monkeypatch, {"cells": {"time": 5.0}, "other": {"x": 1.0}, "after": {"y": 2.0}})
    found = ctx.run_all([("a.sp", "cells", None), ("b.sp", "other", None)],
                        lambda cells: [("c.sp", "after", {"time": cells["time"]})], workers=2)
    assert found["after"] == {"y": 2.0}
    assert ("after", {"time": 5.0}) in ran


def test_a_failed_first_deck_starts_no_later_deck_and_fails_once(monkeypatch):
    ctx, ran = fake_context(monkeypatch, {"cells": None, "other": {"x": 1.0}})
    with pytest.raises(bench.BenchError) as error:
        ctx.run_all([("a.sp", "cells", None), ("b.sp", "other", None)],
                    lambda cells: [("c.sp", "after", None)], workers=2)
    assert str(error.value) == "cells: failed"
    assert all(tag != "after" for tag, _ in ran)


def test_a_later_list_that_fails_fails_the_call(monkeypatch):
    ctx, _ = fake_context(monkeypatch, {"cells": {}, "other": {"x": 1.0}})
    with pytest.raises(bench.BenchError, match="demux2_setup_rise_ps"):
        ctx.run_all([("a.sp", "cells", None), ("b.sp", "other", None)], bench.deser_decks, workers=2)


# SWING TRIM
def swing_context(monkeypatch, millivolts_per_code, offset):
    """Context whose swing deck gives a swing linear in the DAC code."""
    ran = []

    def run(self, deck_name, tag, params=None, may_fail=None):
        code = params["dac_code"]
        ran.append(code)
        swing = offset + millivolts_per_code * code
        return {"swing_mv": swing, "common_mode_mv": 350.0, "near_common_mode_mv": 350.0}

    monkeypatch.setattr(bench.Context, "run", run)
    return bench.Context("tt", "tt", 1.8, None, None, []), ran


@pytest.mark.parametrize("slope, offset", [(5.0, 4.0), (5.0, 1.0), (4.9, 3.0), (2.0, 40.0), (3.0, -30.0), (20.0, -100.0)])
def test_swing_trim_takes_the_nearest_code(monkeypatch, slope, offset):
    ctx, ran = swing_context(monkeypatch, slope, offset)
    code, swing, _, _ = bench.trim_swing(ctx, 4)
    swings = [offset + slope * each for each in range(32)]
    assert code == measure.nearest(swings, bench.SWING_TARGET)
    assert swing == swings[code]
    assert len(ran) == len(set(ran))


def test_swing_trim_runs_four_decks_when_the_estimate_is_right(monkeypatch):
    ctx, ran = swing_context(monkeypatch, 5.0, 4.0)
    code, _, _, _ = bench.trim_swing(ctx, 4)
    assert code == 15
    assert sorted(ran) == [8, 15, 16, 24]
