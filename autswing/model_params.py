"""Parameters of the real-number lane model, measured at one corner by short transistor runs."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, deck, measure

PULSE_STEP = 1e-12

# PULSE RUN
# Serial bit n leaves the serializer at the ck1g edge SERIAL_START + n UI: d[0] of a word goes at
# the ck1g rising edge 3.5 ns after the ck250 falling edge that precedes the word's change.
SERIAL_START = bench.WORD_LAUNCH + 2.5e-9
# Each step is measured against the window just before it, which is longer than the pulse, so the
# previous step has settled. The window is three ck1g periods; a four-period window, whole periods
# of ck250 too, moved the pulse by 0.13 mV at tt.
PULSE_WINDOW = 3e-9
FIRST_STEP = 5e-9
TAIL_FRACTION = 0.01
# Nothing reaches the slicer input within the serializer's clock to q of the launching edge.
QUIET_START = 100e-12
QUIET_FRACTION = 0.05
# A data edge crosses zero at the slicer input within EDGE_LIMIT of its launch; the quick edge's
# shift is searched within QUICK_LIMIT.
EDGE_LIMIT = 2e-9
QUICK_LIMIT = 150e-12

# CLOCK RUN
# The odd path's delay is within 1.5 ps of its final value 15 ns after the clock starts, and
# 30 ps short of it at 3 ns while the clock buffer's AC coupling settles.
CLOCK_SETTLE = 15e-9
CLOCK_PERIODS = 3
CLOCK_STOP = CLOCK_SETTLE + (CLOCK_PERIODS + 4) * 1e-9
CLOCK_WAVES = ["pads", "preamp", "ckp", "ckd", "ckb", "cka"]
# Both runs take the lane deck's step bound, so the model's instants match the lane deck's
# decisions: a run with a 10 ps bound and rx_lane whole gave clock paths 9 ps shorter at tt.
# Each stage is searched for the first edge of its own polarity within one clock period; the
# delay line, over a period at code 0, is searched around its delay from the delay-line bench.
STAGE_LIMIT = 1e-9
DELAY_LINE_TOLERANCE = 0.25e-9
SLOPE_SPAN = 5e-12


class ModelError(measure.MeasureError):
    pass


def run(ctx, name, tag, extra=None, params=None):
    try:
        return deck.run(bench.BENCH / name, ctx.folder / tag, ctx.header, ctx.netlists, params, extra=extra)
    except deck.DeckError as error:
        raise ModelError(f"{tag}: {error}") from error


def need(found, name, tag):
    if name not in found:
        raise ModelError(f"{tag}: the deck printed no figure {name}")
    value = found[name]
    if not math.isfinite(value):
        raise ModelError(f"{tag}: {name} is {value}")
    return value


def code_sources(codes, vdd):
    lines = bench.static_bits("c", codes.dac, 5, vdd) + bench.static_bits("t", codes.term, 3, vdd)
    lines += bench.static_bits("te", codes.trim_even, 6, vdd) + bench.static_bits("to", codes.trim_odd, 6, vdd)
    lines += bench.static_bits("dc", 0, 6, vdd)
    return "\n".join(lines) + "\n"


# PULSE AND CROSSTALK
def serial_launch(index):
    return SERIAL_START + index * bench.UI


def aggressor_launch(index):
    return bench.AGGRESSOR_LAUNCH + index * bench.UI


def pulse_schedule():
    """Victim and aggressor bit streams and the launch instants of the first bit after each step.
    The victim steps up and down on ck1g rising edges for the pulse, then up and down on falling
    edges, and up again one UI after that last step, for the edge timing. The aggressor follows
    with the victim back at 0."""
    window = round(PULSE_WINDOW / bench.UI)
    victim_up = round((FIRST_STEP - SERIAL_START) / bench.UI)
    victim_down = victim_up + 2 * window
    odd_up = victim_down + window + 1
    odd_down = odd_up + window
    quick_up = odd_down + 1
    last_down = quick_up + window
    quiet_from = serial_launch(last_down) + 2 * PULSE_WINDOW
    aggressor_up = math.ceil((quiet_from - bench.AGGRESSOR_LAUNCH) / bench.UI - 1e-9)
    aggressor_down = aggressor_up + 2 * window
    # The run ends one step past the last window that is read.
    stop = aggressor_launch(aggressor_down) + PULSE_WINDOW + bench.TRAN_STEP

    words = math.ceil((stop - SERIAL_START) / bench.WORD) + 1
    high = [(victim_up, victim_down), (odd_up, odd_down), (quick_up, last_down)]
    serial = [int(any(first <= index < last for first, last in high)) for index in range(8 * words)]
    count = math.ceil((stop - bench.AGGRESSOR_LAUNCH) / bench.UI) + 1
    aggressor = [int(aggressor_up <= index < aggressor_down) for index in range(count)]
    events = {
        "pulse": ((serial_launch(victim_up), 1), (serial_launch(victim_down), -1)),
        "xtalk": ((aggressor_launch(aggressor_up), 1), (aggressor_launch(aggressor_down), -1)),
        # (launch, +1 up or -1 down, 1 on a ck1g falling edge)
        "edges": tuple((serial_launch(index), sign, index % 2) for index, sign in (
            (victim_up, 1), (victim_down, -1), (odd_up, 1), (odd_down, -1), (quick_up, 1), (last_down, -1))),
        "quick": (serial_launch(quick_up), 1),
    }
    return serial, aggressor, events, stop


def pulse_stimulus(ctx, codes, serial, aggressor, stop):
    vdd = ctx.vdd
    lines = bench.clock_sources(vdd)
    words = len(serial) // 8
    for lane in range(8):
        lane_bits = [serial[8 * word + lane] for word in range(words)]
        lines += bench.pwl(f"d{lane}", f"d{lane}", lane_bits, bench.WORD, bench.WORD_LAUNCH, vdd)
    lines += bench.pwl("agd", "agd", aggressor, bench.UI, bench.AGGRESSOR_LAUNCH, vdd)
    lines.append(f".tran {bench.TRAN_STEP:.3e} {stop:.4e}")
    return "\n".join(lines) + "\n" + code_sources(codes, vdd)


def step_pulse(time, value, events, window=PULSE_WINDOW, ui=bench.UI, step=PULSE_STEP):
    """Pulse from steps of the bit stream: each step's change against the window before it, signed
    by the step, is 2 (p(t) + p(t - UI) + ...), so half its difference over one UI is p(t). Averaged
    over the events (launch of the first bit after the step, +1 up or -1 down). Returns the pulse on
    a grid of STEP from each launch and the pulse of each event."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    grid = np.arange(round(window / step)) * step
    lag = round(ui / step)
    each = []
    for launch, sign in events:
        if launch - window < time[0] or launch + window > time[-1]:
            raise ModelError(f"the waveform does not cover the step at {launch * 1e9:.2f} ns and the window before it")
        change = sign * (np.interp(launch + grid, time, value) - np.interp(launch - window + grid, time, value))
        earlier = np.concatenate([np.zeros(lag), change[:-lag]])
        each.append((change - earlier) / 2)
    return np.mean(each, axis=0), each


def check_pulse(pulse, name, reference=None, step=PULSE_STEP):
    """Peak of a pulse; it must be quiet at its start and its tail must fall below TAIL_FRACTION
    of the peak (or of REFERENCE, the victim's peak for crosstalk) within the window, with half a
    unit interval to spare."""
    peak_index = int(np.argmax(np.abs(pulse)))
    peak = float(pulse[peak_index])
    if peak == 0 or not np.all(np.isfinite(pulse)):
        raise ModelError(f"{name}: no response")
    scale = abs(reference if reference is not None else peak)
    quiet = round(QUIET_START / step)
    if np.max(np.abs(pulse[:quiet])) > QUIET_FRACTION * scale:
        raise ModelError(f"{name}: the response starts before the launching edge's clock to q; the launch instants are wrong")
    above = np.nonzero(np.abs(pulse) >= TAIL_FRACTION * scale)[0]
    if above.size == 0:
        return peak, peak_index * step, 0.0
    span = (above[-1] + 1) * step
    if span > len(pulse) * step - bench.UI / 2:
        raise ModelError(f"{name}: the tail is still above {100 * TAIL_FRACTION:.0f}% of the peak at the window's end")
    return peak, peak_index * step, span


def cursors(pulse, phase, ui=bench.UI, step=PULSE_STEP):
    """Samples of the pulse at PHASE + k UI for every k inside the pulse."""
    count = len(pulse)
    index = np.arange(round(phase / step), count, round(ui / step))
    return pulse[index]


def pulse_eye(pulse, ui=bench.UI, step=PULSE_STEP):
    """Long-run level and worst-case eye height (main cursor less the sum of the others' magnitudes,
    twice) at the best phase; returns (level, height, phase)."""
    best = None
    for phase_index in range(round(ui / step)):
        samples = cursors(pulse, phase_index * step, ui, step)
        main = int(np.argmax(samples))
        height = 2 * (samples[main] - (np.sum(np.abs(samples)) - abs(samples[main])))
        if best is None or height > best[1]:
            best = (float(np.sum(samples)), float(height), phase_index * step)
    return best


def pulse_responses(ctx, codes):
    serial, aggressor, events, stop = pulse_schedule()
    extra = {"stimulus.spice": pulse_stimulus(ctx, codes, serial, aggressor, stop)}
    tag = "params_pulse"
    found = run(ctx, "model_pulse.sp", tag, extra)
    idle = need(found, "v_idle_mv", tag)
    waves = measure.read_wrdata(ctx.folder / tag / "waves.txt", ["slicer", "pads"])
    _, pulse_each = step_pulse(waves["time"], waves["slicer"], events["pulse"])
    xtalk, _ = step_pulse(waves["time"], waves["slicer"], events["xtalk"])
    pulse, timing = edge_timing(waves["time"], waves["slicer"], pulse_each, events)
    return pulse, pulse_each, xtalk, idle, timing


# EDGE TIMING
# The pulse is the mean of a rising and a falling step launched on ck1g rising edges, aligned.
# The serializer's data edges do not all leave alike: a rising edge leaves about 25 ps before a
# falling one at tt, and an edge one UI after the previous one leaves early while the TX has not
# settled from it. Steps on both launch parities and an edge one UI after another measure the
# shifts that the model adds to each data edge.
def step_response(pulse, ui=bench.UI, step=PULSE_STEP):
    """Response to a step from a long run of 0s to 1s, 2 (p(t) + p(t - UI) + ...)."""
    lag = round(ui / step)
    response = np.array(pulse, dtype=float)
    for start in range(lag, len(response), lag):
        response[start:] += pulse[: len(response) - start]
    return 2 * response


def edge_crossing(time, value, launch, sign, name):
    """First zero crossing of the given sense after the launch, within the crossing limit."""
    found = measure.crossings(time, value, 0.0, sign)
    found = found[(found > launch + QUIET_START) & (found < launch + EDGE_LIMIT)]
    if found.size == 0:
        raise ModelError(f"edge timing: no {name} crossing within {EDGE_LIMIT * 1e12:.0f} ps of the launch at {launch * 1e9:.2f} ns")
    return float(found[0])


def predicted_crossing(response, edges, shifts, sign, after, step=PULSE_STEP):
    """Zero crossing of the given sense, after AFTER, of the model's waveform for the victim's edges
    (launch, sign) with the edge shifts given, starting from a long run of 0s."""
    grid = np.arange(after, after + EDGE_LIMIT, step / 4)
    settled = response[-1]
    value = np.full_like(grid, -settled / 2)
    for (launch, edge_sign), shift in zip(edges, shifts):
        age = (grid - launch - shift) / step
        value += edge_sign * np.interp(age, np.arange(len(response)), response, left=0.0, right=settled)
    found = measure.crossings(grid, value, 0.0, sign)
    if found.size == 0:
        raise ModelError("edge timing: the model's waveform does not cross zero after the quick edge")
    return float(found[0])


def edge_delays(time, value, events):
    """Extra delay (s) of edges launched on ck1g falling edges, and of rising edges against
    falling ones, from the zero crossings of the steps at the slicer input."""
    quick = events["quick"]
    delays = {}
    for launch, sign, odd in events["edges"]:
        if (launch, sign) != quick:
            delays.setdefault((sign, odd), []).append(
                edge_crossing(time, value, launch, sign, "rising" if sign > 0 else "falling") - launch)
    if sorted(delays) != [(-1, 0), (-1, 1), (1, 0), (1, 1)]:
        raise ModelError("edge timing: the schedule lacks a step of each sense on each launch parity")
    mean = {key: float(np.mean(found)) for key, found in delays.items()}
    odd_launch = (mean[(1, 1)] + mean[(-1, 1)] - mean[(1, 0)] - mean[(-1, 0)]) / 2
    rise_fall = (mean[(1, 0)] + mean[(1, 1)] - mean[(-1, 0)] - mean[(-1, 1)]) / 2
    return odd_launch, rise_fall, float(np.mean(list(mean.values())))


def aligned_pulse(pulse_each, rise_fall, step=PULSE_STEP):
    """Mean of the pulses of a rising and a falling step, each moved by half the rise-fall delay
    towards the other, so that the model's shifted edges give back each step's own response."""
    grid = np.arange(len(pulse_each[0])) * step
    rising = np.interp(grid + rise_fall / 2, grid, pulse_each[0], left=0.0, right=0.0)
    falling = np.interp(grid - rise_fall / 2, grid, pulse_each[1], left=0.0, right=0.0)
    return (rising + falling) / 2


def quick_shift(time, value, pulse, events, odd_launch, rise_fall):
    """Shift of the quick edge that brings the model's crossing onto the measured one, by bisection."""
    edges = [(launch, sign) for launch, sign, _ in events["edges"]]
    quick = edges.index(events["quick"])
    response = step_response(pulse)
    launch, sign = edges[quick]
    measured = edge_crossing(time, value, launch, sign, "quick")
    shifts = [odd * odd_launch + edge_sign * rise_fall / 2 for (_, edge_sign, odd) in events["edges"]]
    low, high = -QUICK_LIMIT, QUICK_LIMIT
    for _ in range(40):
        middle = (low + high) / 2
        trial = list(shifts)
        trial[quick] += middle
        if predicted_crossing(response, edges, trial, sign, launch + QUIET_START) < measured:
            low = middle
        else:
            high = middle
    found = (low + high) / 2
    if abs(found) > QUICK_LIMIT * 0.99:
        raise ModelError(f"edge timing: the quick edge needs a shift beyond {QUICK_LIMIT * 1e12:.0f} ps")
    return found


def edge_timing(time, value, pulse_each, events):
    """The model's pulse, with its rising and falling steps aligned, and its edge shifts."""
    odd_launch, rise_fall, delay = edge_delays(time, value, events)
    pulse = aligned_pulse(pulse_each, rise_fall)
    quick_edge = quick_shift(time, value, pulse, events, odd_launch, rise_fall)
    return pulse, {
        "odd_launch_ps": 1e12 * odd_launch,
        "rise_fall_ps": 1e12 * rise_fall,
        "quick_edge_ps": 1e12 * quick_edge,
        "edge_delay_ps": 1e12 * delay,
    }


# PREAMP
def fit_saturation(pad, out, gain):
    """v_sat of out = v_sat tanh(gain pad / v_sat), least squares over the points given."""
    linear = gain * np.asarray(pad, dtype=float)
    target = np.asarray(out, dtype=float)
    if linear.size < 8 or linear.size != target.size or gain <= 0:
        raise ModelError("saturation: too few points or no gain")

    def error(level):
        return float(np.sum((level * np.tanh(linear / level) - target) ** 2))

    reach = float(np.max(np.abs(linear)))
    candidates = reach * np.logspace(-1, 2, 301)
    errors = [error(level) for level in candidates]
    best = int(np.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise ModelError("saturation: the fit lies at the end of its search range")
    low, high = candidates[best - 1], candidates[best + 1]
    for _ in range(60):
        first = low + (high - low) / 3
        second = high - (high - low) / 3
        if error(first) < error(second):
            high = second
        else:
            low = first
    return (low + high) / 2


def preamp(ctx, codes):
    tag = "params_preamp"
    found = run(ctx, "model_preamp.sp", tag, {"codes.spice": code_sources(codes, ctx.vdd)})
    figures = {name: need(found, name, tag) for name in ("preamp_gain", "preamp_pole_ghz", "noise_mv", "clock_noise_mv")}
    for name in ("noise_mv", "clock_noise_mv"):
        if not 0.01 < figures[name] < 20:
            raise ModelError(f"{tag}: {name} = {figures[name]:.4g} is not a plausible integrated noise")
    transfer = measure.read_wrdata(ctx.folder / tag / "transfer.txt", ["pad", "out"])
    figures["v_sat_mv"] = 1000 * float(fit_saturation(transfer["pad"], transfer["out"], figures["preamp_gain"]))
    return figures


# CLOCK PATHS
def clock_stimulus(ctx, codes, stop):
    vdd = ctx.vdd
    lines = [line for line in bench.clock_sources(vdd) if line.split()[0] in ("vck1g", "rck1g", "vck1gb", "rck1gb")]
    lines.append(f"vrst rst_s 0 pwl(0 {vdd} 2e-9 {vdd} {2e-9 + bench.SOURCE_EDGE:.3e} 0)")
    lines.append("rrst rst_s rst 50")
    lines.append(f"vcidle cidle_s 0 pwl(0 {vdd} {bench.CLOCK_START:.3e} {vdd} {bench.CLOCK_START + bench.SOURCE_EDGE:.3e} 0)")
    lines.append("rcidle cidle_s cidle 50")
    lines.append(f".tran {bench.TRAN_STEP:.3e} {stop:.4e}")
    return "\n".join(lines) + "\n" + code_sources(codes, vdd)


def next_crossing(time, value, level, direction, after, limit, name):
    found = measure.crossings(time, value, level, direction)
    found = found[found > after]
    if found.size == 0 or found[0] - after > limit:
        raise ModelError(f"clock: no {name} edge within {limit * 1e12:.0f} ps of {after * 1e9:.3f} ns")
    return float(found[0])


def clock_path(waves, vdd, edges, direction, slicer, line_delay):
    """Delay from each ck1g source edge to the slicer's clock-pin falling edge, stage by stage so that
    every stage's edge is the one its input edge caused. The ck1g rising edge reaches ckp and ckd
    rising, and ckb (even) falls with ckd rising while cka (odd) falls with ckd falling."""
    time = waves["time"]
    delays = []
    for edge in edges:
        pads = next_crossing(time, waves["pads"], 0.0, direction, edge, STAGE_LIMIT, "far-end pad")
        buffered = next_crossing(time, waves["ckp"], vdd / 2, direction, pads, STAGE_LIMIT, "ckp")
        delayed = next_crossing(time, waves["ckd"], vdd / 2, direction, buffered + line_delay - DELAY_LINE_TOLERANCE,
                                2 * DELAY_LINE_TOLERANCE, "ckd")
        pin = next_crossing(time, waves[slicer], vdd / 2, -1, delayed, STAGE_LIMIT, slicer)
        delays.append(pin - edge)
    return np.asarray(delays)


def crossing_slope(time, value, start):
    """Mean magnitude of the slope of VALUE at its zero crossings after START, over +-SLOPE_SPAN."""
    instants = measure.crossings(time, value, 0.0)
    instants = instants[(instants > start + SLOPE_SPAN) & (instants < time[-1] - SLOPE_SPAN)]
    if instants.size < 2:
        raise ModelError("clock: too few crossings at the clock buffer's input")
    after = np.interp(instants + SLOPE_SPAN, time, value)
    before = np.interp(instants - SLOPE_SPAN, time, value)
    return float(np.mean(np.abs(after - before)) / (2 * SLOPE_SPAN))


def clock_paths(ctx, codes, line_delay):
    tag = "params_clock"
    run(ctx, "model_clock.sp", tag, {"stimulus.spice": clock_stimulus(ctx, codes, CLOCK_STOP)})
    waves = measure.read_wrdata(ctx.folder / tag / "waves.txt", CLOCK_WAVES)
    return analyse_clock(waves, ctx.vdd, line_delay)


def analyse_clock(waves, vdd, line_delay):
    name, period, rise = bench.PHASES[0]
    if name != "ck1g":
        raise ModelError("clock: the first TX phase is not ck1g")
    first = rise + math.ceil((CLOCK_SETTLE - rise) / period) * period
    rising = first + period * np.arange(CLOCK_PERIODS)
    even = clock_path(waves, vdd, rising, 1, "ckb", line_delay)
    odd = clock_path(waves, vdd, rising + period / 2, -1, "cka", line_delay)
    slope = crossing_slope(waves["time"], waves["preamp"], CLOCK_SETTLE)
    return {
        "clock_even_ps": 1e12 * float(np.mean(even)),
        "clock_odd_ps": 1e12 * float(np.mean(odd)),
        "clock_spread_ps": 1e12 * float(max(np.ptp(even), np.ptp(odd))),
        "clock_slope_mv_per_ps": slope * 1e3 / 1e12,
    }


# SLICER
def trim_step(ctx):
    tag = "params_trim"
    found = run(ctx, "model_trim.sp", tag)
    return need(found, "trim_step_mv", tag), need(found, "trim_step_pads_mv", tag)


def aperture(ctx, codes, sense):
    """Decision instant after the clock-pin falling edge for a rising (+1) or falling (-1) step."""
    tag = f"params_aperture_{'rise' if sense > 0 else 'fall'}"
    found = run(ctx, "model_aperture.sp", tag, {"codes.spice": code_sources(codes, ctx.vdd)}, {"sense": sense})
    return need(found, "aperture_ps", tag)


def hysteresis(ctx):
    path = bench.BENCH / "rx_slicer_hyst.sp"
    if not path.exists():
        raise ModelError(f"hysteresis: the slicer hysteresis deck {path.name} is missing")
    tag = "params_hysteresis"
    return need(run(ctx, path.name, tag), "hysteresis_mv", tag)


# FILES
PARAMETERS = (
    "ui_ps", "pulse_step_ps", "v_idle_mv", "v_sat_mv", "preamp_gain", "preamp_pole_ghz", "noise_mv",
    "jitter_ps", "trim_step_mv", "aperture_ps", "hysteresis_mv", "clock_even_ps", "clock_odd_ps",
    "aggressor_phase_ps", "delay_codes_per_ui", "odd_launch_ps", "rise_fall_ps", "quick_edge_ps",
)


def write_folder(folder, parameters, pulse, xtalk, delay_table):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise ModelError(f"model parameter {name} is {parameters[name]}")
    if not 0 < len(pulse) <= 8192 or not 0 < len(xtalk) <= 8192 or len(delay_table) != 64:
        raise ModelError("model tables of the wrong length")
    (folder / "params.txt").write_text("".join(f"{name} {parameters[name]:.6g}\n" for name in PARAMETERS))
    for name, table in (("pulse.txt", pulse), ("xtalk.txt", xtalk), ("delay.txt", delay_table)):
        (folder / name).write_text("".join(f"{value:.6g}\n" for value in table))


def read_folder(folder):
    """The parameters and tables back from a model folder, for checks."""
    folder = Path(folder)
    parameters = {}
    for line in (folder / "params.txt").read_text().splitlines():
        name, value = line.split()
        parameters[name] = float(value)
    tables = {name: np.loadtxt(folder / f"{name}.txt", ndmin=1) for name in ("pulse", "xtalk", "delay")}
    return parameters, tables


# MEASUREMENT
def run_side_by_side(jobs, workers):
    """Results of independent runs by name, WORKERS at a time, longest first. Every run goes to its
    end, and any failure fails the call."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
    found, failures = {}, []
    for name, future in futures.items():
        try:
            found[name] = future.result()
        except measure.MeasureError as error:
            failures.append(str(error))
    if failures:
        raise ModelError("; ".join(failures))
    return found


def measure_all(ctx, codes, delay_table, workers=None):
    """Measure every model parameter at the context's corner, write them to ctx.folder / model and
    return the figures to print. DELAY_TABLE returns the delay line's 64 delays, and may wait for
    them."""
    workers = workers or getattr(bench, "WORKERS", 1)

    def line_delays():
        delays = delay_table()
        if len(delays) != 64:
            raise ModelError(f"the delay line has {len(delays)} codes, not 64")
        return delays

    found = run_side_by_side({
        "pulse": lambda: pulse_responses(ctx, codes),
        "hysteresis": lambda: hysteresis(ctx),
        "rise": lambda: aperture(ctx, codes, 1),
        "fall": lambda: aperture(ctx, codes, -1),
        "trim": lambda: trim_step(ctx),
        "preamp": lambda: preamp(ctx, codes),
        # Last, because it waits for the delay line.
        "clock": lambda: clock_paths(ctx, codes, line_delays()[0]),
    }, workers)
    pulse, pulse_each, xtalk, idle, timing = found["pulse"]
    peak, peak_time, span = check_pulse(pulse, "pulse")
    xtalk_peak, xtalk_time, _ = check_pulse(xtalk, "crosstalk", peak)
    level, height, _ = pulse_eye(pulse)
    front = found["preamp"]
    paths = found["clock"]
    trim_input, trim_pads = found["trim"]

    delays = line_delays()
    relative = [delay - delays[0] for delay in delays]
    _, _, delay_span = measure.delay_steps(delays)
    parameters = {
        "ui_ps": bench.UI * 1e12,
        "pulse_step_ps": PULSE_STEP * 1e12,
        "v_idle_mv": idle,
        "v_sat_mv": front["v_sat_mv"],
        "preamp_gain": front["preamp_gain"],
        "preamp_pole_ghz": front["preamp_pole_ghz"],
        "noise_mv": front["noise_mv"],
        # Only the clock lane's preamp noise moves the sampling instant: the clock buffer, delay
        # line and phase splitter are rail to rail and their own noise is left out.
        "jitter_ps": front["clock_noise_mv"] / paths["clock_slope_mv_per_ps"],
        "trim_step_mv": trim_input,
        "aperture_ps": (found["rise"] + found["fall"]) / 2,
        "hysteresis_mv": found["hysteresis"],
        "clock_even_ps": paths["clock_even_ps"],
        "clock_odd_ps": paths["clock_odd_ps"],
        "aggressor_phase_ps": ((bench.AGGRESSOR_LAUNCH - bench.PHASES[0][2]) % bench.UI) * 1e12,
        "delay_codes_per_ui": bench.UI / (delay_span / (len(delays) - 1)),
        "odd_launch_ps": timing["odd_launch_ps"],
        "rise_fall_ps": timing["rise_fall_ps"],
        "quick_edge_ps": timing["quick_edge_ps"],
    }
    write_folder(ctx.folder / "model", parameters, 1000 * pulse, 1000 * xtalk, [1e12 * value for value in relative])

    figures = {f"model_{name}": value for name, value in parameters.items() if name not in ("ui_ps", "pulse_step_ps")}
    figures.update({
        "model_pulse_peak_mv": 1000 * peak,
        "model_pulse_peak_ps": 1e12 * peak_time,
        "model_pulse_span_ps": 1e12 * span,
        "model_pulse_asymmetry_pct": 100 * float(np.max(pulse_each[0]) - np.max(pulse_each[1])) / peak,
        "model_long_run_mv": 1000 * level,
        "model_pulse_eye_mv": 1000 * height,
        "model_xtalk_peak_mv": 1000 * xtalk_peak,
        "model_xtalk_peak_ps": 1e12 * xtalk_time,
        "model_noise_clock_mv": front["clock_noise_mv"],
        "model_clock_spread_ps": paths["clock_spread_ps"],
        "model_trim_step_pads_mv": trim_pads,
        "model_aperture_spread_ps": abs(found["rise"] - found["fall"]),
        "model_edge_delay_ps": timing["edge_delay_ps"],
    })
    return figures
