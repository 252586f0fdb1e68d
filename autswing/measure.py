"""Lane measurements: bit compare, eye, far-end levels, energy and delay-line steps."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# WAVEFORM FILES
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written as 'wrdata FILE v1 v2 ...' (time, value pairs)."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform file ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time does not increase")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise MeasureError(f"{path}: values that are not numbers")
    return columns


# BIT COMPARE
def compare_bits(sent, received, max_latency, min_compared=1, min_latency=0):
    """Errors of RECEIVED against SENT at the latency in MIN_LATENCY..MAX_LATENCY that fits best.

    received[k] is compared with sent[k - latency]; a negative latency means that the received
    bits start later in the stream than the sent ones. The fewest errors win, then the most bits
    compared. Returns (errors, compared, latency).
    """
    sent = [int(bit) for bit in sent]
    received = [int(bit) for bit in received]
    if any(bit not in (0, 1) for bit in sent + received):
        raise MeasureError("bits must be 0 or 1")
    best = None
    for latency in range(min_latency, max_latency + 1):
        first = max(0, latency)
        last = min(len(received), len(sent) + latency)
        compared = last - first
        if compared < min_compared:
            continue
        errors = sum(received[index] != sent[index - latency] for index in range(first, last))
        if best is None or (errors, -compared) < (best[0], -best[1]):
            best = (errors, compared, latency)
    if best is None:
        raise MeasureError(f"fewer than {min_compared} bits to compare at any latency")
    return best


def align(received, sent, max_offset, min_compared=8):
    """Offset o in -MAX_OFFSET..MAX_OFFSET that best matches received[k] with sent[k + o]."""
    return -compare_bits(sent, received, max_offset, min_compared, -max_offset)[2]


def sample_bits(time, value, instants, threshold):
    """Logic levels of VALUE at the given instants, by linear interpolation."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    levels = np.interp(instants, time, value)
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a sampled level is not a number")
    return [int(level > threshold) for level in levels]


def crossings(time, value, threshold=0.0, direction=0):
    """Times where VALUE crosses THRESHOLD (direction +1 rising, -1 falling, 0 both)."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - threshold
    if time.shape != above.shape or time.size < 2:
        raise MeasureError(f"a waveform needs two or more (time, value) pairs, not {time.size} times and {above.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(above))):
        raise MeasureError("the waveform holds values that are not numbers")
    sign = above > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if direction > 0:
        index = index[sign[index + 1]]
    elif direction < 0:
        index = index[~sign[index + 1]]
    left, right = above[index], above[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-left) / (right - left)


# EYE
def eye(time, value, ui, start, stop, sent, max_latency, bins=100):
    """Eye of a differential NRZ waveform between START and STOP against the bits SENT.

    The slots are placed between the mean data crossings and matched to the sent bits at the
    latency that fits the waveform's signs at the slot centres best. Height is the inner opening
    (lowest one less highest zero) at the best phase, negative where the eye is shut; width is
    the unit interval less the spread of the zero crossings, in UI. MAX_LATENCY bounds the
    offset, either way, between the window's first slot and the sent bit it carries.
    Returns (height, width_ui, centre): the centre is an instant half a UI after the mean
    crossing, the middle of the eye at the threshold.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= start) & (time <= stop)
    if stop - start < 8 * ui or np.count_nonzero(keep) < 16:
        raise MeasureError("eye window shorter than eight unit intervals or too few points")
    edges = crossings(time[keep], value[keep], 0.0)
    if edges.size < 4:
        raise MeasureError("fewer than four data crossings in the eye window")
    angle = 2 * math.pi * (edges - start) / ui
    mean_phase = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * math.pi)) % 1.0 * ui
    deviation = (edges - start - mean_phase + ui / 2) % ui - ui / 2
    width = (ui - (deviation.max() - deviation.min())) / ui

    origin = start + mean_phase
    slots = int((stop - origin) // ui)
    centres = origin + (np.arange(slots) + 0.5) * ui
    signs = [int(level > 0) for level in np.interp(centres, time, value)]
    offset = align(signs, sent, max_latency)
    phases = (np.arange(bins) + 0.5) / bins * ui
    lowest_one = np.full(bins, np.inf)
    highest_zero = np.full(bins, -np.inf)
    for slot in range(max(0, -offset), min(slots, len(sent) - offset)):
        trace = np.interp(origin + slot * ui + phases, time, value)
        if sent[slot + offset]:
            lowest_one = np.minimum(lowest_one, trace)
        else:
            highest_zero = np.maximum(highest_zero, trace)
    if not np.isfinite(lowest_one).all() or not np.isfinite(highest_zero).all():
        raise MeasureError("the eye window holds only ones or only zeros")
    opening = lowest_one - highest_zero
    return float(opening.max()), float(width), float(origin + ui / 2)


# FAR-END LEVELS
def swing_and_cm(high, low):
    """Differential swing and common mode from the pad voltages (p, n) with data 1 and data 0."""
    (p1, n1), (p0, n0) = high, low
    swing = ((p1 - n1) - (p0 - n0)) / 2
    if swing <= 0:
        raise MeasureError("data 1 does not give the higher differential level")
    return swing, (p1 + n1 + p0 + n0) / 4


def nearest(values, target):
    """Index of the entry of VALUES nearest TARGET (the lower index on a tie)."""
    if not values:
        raise MeasureError("nothing to choose from")
    return min(range(len(values)), key=lambda index: (abs(values[index] - target), index))


# ENERGY
def energy_per_bit(powers, bit_rate, weights=None):
    """Energy per bit in pJ from supply powers in W, each scaled by its weight (clock lane: 1/8)."""
    if not powers:
        raise MeasureError("no supply powers")
    weights = weights or {}
    total = 0.0
    for name, power in powers.items():
        if not math.isfinite(power) or power < 0:
            raise MeasureError(f"supply {name} delivers {power} W")
        total += power * weights.get(name, 1.0)
    return total / bit_rate * 1e12


# DELAY LINE
def delay_steps(delays):
    """Largest step, smallest step and range of a delay line's delays in code order."""
    if len(delays) < 2:
        raise MeasureError("a delay line needs at least two codes")
    steps = np.diff(np.asarray(delays, dtype=float))
    return float(steps.max()), float(steps.min()), float(delays[-1] - delays[0])
