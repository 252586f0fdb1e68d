"""The blocks, margins, cmloop and lane benches: trims, model, block margins, CM loop and transistor lane at one corner."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import channel, corners, deck, measure, model_runs
from .prbs import prbs

ROOT = corners.ROOT
BENCH = ROOT / "bench"
UI = 500e-12
WORD = 8 * UI
SOURCE_EDGE = 40e-12
TERM_TARGET = 100.0
SWING_TARGET = 80.0
TRIM_MID = 32
BIT_RATE = 2e9

# TX PHASES
# ck1g rises on whole nanoseconds, ck500 edges sit on ck1g falling edges and ck250 edges on
# ck500 falling edges; each complement is the inverse. Name, period and first rising edge.
PHASES = (("ck1g", 1e-9, 1.0e-9), ("ck500", 2e-9, 1.5e-9), ("ck250", 4e-9, 2.5e-9))
# Words change 1 ns after a ck250 falling edge. The aggressor's edges fall about half a UI
# after the victim's, where its near-end crosstalk lands in the middle of the victim's eye.
WORD_LAUNCH = 1.5e-9
# The serializer launches word 0's first bit at the ck1g rising edge 3.5 ns after the ck250
# falling edge at 0.5 ns.
FIRST_LAUNCH = 4.0e-9
AGGRESSOR_LAUNCH = 0.4e-9

# LANE RUNS
# The transient starts from the operating point with the clock lane idle (zero differential,
# the mean of the clock it will carry); the clock starts just before the first ck1g rising
# edge. The AC-coupled clock buffer and the delay line's bias then take about 20 ns to settle,
# so the first 20 ns are preamble. 184 bits leave 18 lane-clock words, 144 bits, to compare
# after it, and an eye window of 142 bits, longer than one PRBS7 period of 127.
CLOCK_START = 0.8e-9
LANE_BITS = 184
EYE_START = 20e-9
EYE_LATENCY = 128
COMPARE_START = 20e-9
MAX_LATENCY = 64
# The lane's sources are behavioural PWLs of time, which set no breakpoints. At each corner
# of a source's edge ngspice cuts the next step to a tenth and the order to one, and those
# corners cost about a third of the lane's time steps. Steps stay at 25 ps or less, because
# the delayed slicer clock moves by up to 40 ps at 50 ps.
TRAN_STEP = 25e-12
TRAN_MAX_STEP = 25e-12
# The deserialiser's words are read at the falling edge of its lane clock, as rx_gearbox
# takes them.
SAMPLE_EDGE = -1
SAMPLE_DELAY = 0.0

# PARALLEL DECKS
# Independent decks run side by side, each ngspice on one thread in its own folder.
# AUTSWING_JOBS lowers the count on a shared machine.
WORKERS = int(os.environ.get("AUTSWING_JOBS", "4"))


# MEASURES THAT MAY FIND NOTHING
# A CM loop that never settles, or whose gain never falls through 1, leaves these measures empty;
# the decks then print no settling time or phase margin, and the rows on them fail.
MAY_FAIL = {"tx_bridge_powerup.sp": ("tlast",), "tx_bridge_loop.sp": ("unity",)}


class BenchError(RuntimeError):
    pass


@dataclass
class Context:
    corner: str
    process: str
    vdd: float
    folder: Path
    header: Path
    netlists: list

    def run(self, bench, tag, params=None, may_fail=None):
        if may_fail is None:
            may_fail = MAY_FAIL.get(bench, ())
        try:
            return deck.run(BENCH / bench, self.folder / tag, self.header, self.netlists, params, may_fail)
        except deck.DeckError as error:
            raise BenchError(f"{tag}: {error}") from error

    def run_all(self, decks, later=None, workers=None):
        """Run (bench, tag, params) decks side by side; their figures by tag. LATER, given the
        first deck's figures, lists decks that start when it ends. Every deck runs to its end,
        and any failure fails the call."""
        found, failures = {}, []
        with ThreadPoolExecutor(max_workers=max(1, workers or WORKERS)) as pool:
            futures = {tag: pool.submit(self.run, bench, tag, params) for bench, tag, params in decks}
            if later is not None:
                first, following = next(iter(futures.values())), []
                if first.exception() is None:
                    try:
                        following = later(first.result())
                    except BenchError as error:
                        failures.append(str(error))
                futures.update({tag: pool.submit(self.run, bench, tag, params) for bench, tag, params in following})
        for tag, future in futures.items():
            try:
                found[tag] = future.result()
            except BenchError as error:
                failures.append(str(error))
        if failures:
            raise BenchError("; ".join(failures))
        return found


def context(corner_name):
    """Sign-off's header and cells when run by signoff, else our own for a design run."""
    levels = deck.levels()
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        return Context(name, os.environ["SIGNOFF_PROCESS"], vdd, folder, Path(os.environ["SIGNOFF_HEADER"]), [Path(os.environ["SIGNOFF_NETLIST"])] + levels)
    folder = ROOT / "build" / "dev" / "bench" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner_name))
    entry = corners.corner(corner_name)
    return Context(corner_name, entry["process"], entry["vdd"], folder, header, deck.leaf_netlists() + levels)


def need(found, name, tag):
    if name not in found:
        raise BenchError(f"{tag}: the deck printed no figure {name}")
    return found[name]


# TRIMS
def trim_termination(ctx):
    found = ctx.run("rx_term.sp", "term")
    ohms = [need(found, f"r_diff_code{code}", "term") for code in range(8)]
    code = measure.nearest(ohms, TERM_TARGET)
    return code, ohms[code]


def trim_swing(ctx, term_code):
    """DAC code nearest the target swing: two codes give the slope, then the search steps from the
    estimate towards the target while the swing comes nearer (the swing rises with the code)."""
    found = {}

    def swing_at(code):
        if code not in found:
            found[code] = ctx.run("swing.sp", f"swing{code}", {"term_code": term_code, "dac_code": code})
            need(found[code], "swing_mv", "swing")
        return found[code]["swing_mv"]

    low, high = swing_at(8), swing_at(24)
    if high <= low:
        raise BenchError(f"swing: {low:.1f} mV at code 8 and {high:.1f} mV at code 24 do not rise")
    code = min(31, max(0, round(8 + (SWING_TARGET - low) * 16 / (high - low))))
    step = 1 if swing_at(code) < SWING_TARGET else -1
    while 0 <= code + step <= 31 and abs(swing_at(code + step) - SWING_TARGET) < abs(swing_at(code) - SWING_TARGET):
        code += step
    figures = found[code]
    return code, figures["swing_mv"], need(figures, "common_mode_mv", "swing"), need(figures, "near_common_mode_mv", "swing")


# DELAY LINE
def delay_table(ctx):
    """Delays of the 64 codes (s) on the rising and on the falling clock edge, from one stepped run."""
    found = ctx.run("rx_delay.sp", "delay")
    rising = [need(found, f"delay_ps_{code:02d}", "delay") * 1e-12 for code in range(64)]
    falling = [need(found, f"delay_fall_ps_{code:02d}", "delay") * 1e-12 for code in range(64)]
    return rising, falling


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


# LANE STIMULUS
@dataclass
class Codes:
    term: int
    dac: int
    delay: int
    trim_even: int = TRIM_MID
    trim_odd: int = TRIM_MID


def source(name, node, points, behavioural):
    """Ideal source of the given (time, level) points behind 50 ohm."""
    if behavioural and len(points) > 1:
        # ngspice's pwl() goes on along its last segment, so the last level is held to 1 s.
        held = points + [(points[-1][0] + 1.0, points[-1][1])]
        body = ", ".join(f"{time:.5e}, {level:.4g}" for time, level in held)
        line = f"b{name} {node}_s 0 v=pwl(time, {body})"
    else:
        line = f"v{name} {node}_s 0 pwl({' '.join(f'{time:.5e} {level:.4g}' for time, level in points)})"
    return [line, f"r{name} {node}_s {node} 50"]


def clock_sources(vdd, stop=None):
    """The six TX phases and their complements through 50 ohm, as the serializer needs them;
    given STOP, as behavioural sources up to that time."""
    lines = []
    for name, period, rise in PHASES:
        half = period / 2 - SOURCE_EDGE
        for suffix, offset in (("", 0.0), ("b", period / 2)):
            node = f"{name}{suffix}"
            start = (rise + offset - SOURCE_EDGE / 2) % period
            if stop is None:
                lines.append(
                    f"v{node} {node}_s 0 pulse(0 {vdd} {start:.4e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {half:.4e} {period:.4e})"
                )
                lines.append(f"r{node} {node}_s {node} 50")
                continue
            points = [(0.0, 0.0)]
            edge = start
            while edge < stop:
                points += [(edge, 0.0), (edge + SOURCE_EDGE, vdd), (edge + period / 2, vdd),
                           (edge + period / 2 + SOURCE_EDGE, 0.0)]
                edge += period
            lines += source(node, node, points, True)
    return lines


def pwl(name, node, bits, period, start, vdd, behavioural=False):
    """Bit source through 50 ohm: bit k from START + k PERIOD, bit 0 from time zero."""
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            instant = start + index * period - SOURCE_EDGE / 2
            points.append((instant, vdd * bits[index - 1]))
            points.append((instant + SOURCE_EDGE, vdd * bits[index]))
    return source(name, node, points, behavioural)


def static_bits(prefix, value, width, vdd):
    return [f"v{prefix}{index} {prefix}{index} 0 {vdd * bit:.4g}" for index, bit in enumerate(bits_of(value, width))]


def stimulus(ctx, serial, aggressor, codes, stop, reset_release=2e-9):
    """Bench sources of the lane deck: clocks, parallel data, aggressor, codes and reset."""
    vdd = ctx.vdd
    lines = clock_sources(vdd, stop)
    words = len(serial) // 8
    for lane in range(8):
        lane_bits = [serial[8 * word + lane] for word in range(words)]
        lines += pwl(f"d{lane}", f"d{lane}", lane_bits, WORD, WORD_LAUNCH, vdd, behavioural=True)
    lines += pwl("agd", "agd", aggressor, UI, AGGRESSOR_LAUNCH, vdd, behavioural=True)
    lines += static_bits("c", codes.dac, 5, vdd)
    lines += static_bits("t", codes.term, 3, vdd)
    lines += static_bits("te", codes.trim_even, 6, vdd)
    lines += static_bits("to", codes.trim_odd, 6, vdd)
    lines += static_bits("dc", codes.delay, 6, vdd)
    lines.append(f"vrst rst_s 0 pwl(0 {vdd} {reset_release:.3e} {vdd} {reset_release + SOURCE_EDGE:.3e} 0)")
    lines.append("rrst rst_s rst 50")
    lines.append(f"vcidle cidle_s 0 pwl(0 {vdd} {CLOCK_START:.3e} {vdd} {CLOCK_START + SOURCE_EDGE:.3e} 0)")
    lines.append("rcidle cidle_s cidle 50")
    lines.append(f".tran {TRAN_STEP:.3e} {stop:.4e} 0 {TRAN_MAX_STEP:.3e}")
    return "\n".join(lines) + "\n"


def run_lane(ctx, tag, serial, aggressor, codes, stop):
    text = stimulus(ctx, serial, aggressor, codes, stop)
    try:
        deck.run(BENCH / "lane.sp", ctx.folder / tag, ctx.header, ctx.netlists, extra={"stimulus.spice": text})
    except deck.DeckError as error:
        raise BenchError(f"{tag}: {error}") from error
    waves = measure.read_wrdata(ctx.folder / tag / "waves.txt", WAVES)
    supplies = measure.read_wrdata(ctx.folder / tag / "supplies.txt", SUPPLIES)
    return waves, supplies


WAVES = ["pad", "slicer", "cka", "ckb", "ck250", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "ck1g", "near", "fp", "fn"]
SUPPLIES = ["vtx", "vck", "vrx", "vcl"]
SUPPLY_WEIGHTS = {"vcl": 1 / 8}


# LANE ANALYSIS
def received_bits(waves, vdd, start):
    """Deserialiser words read at the lane clock edges after START, serialised with q0 first."""
    edges = measure.crossings(waves["time"], waves["ck250"], vdd / 2, SAMPLE_EDGE)
    edges = edges[edges > start] + SAMPLE_DELAY
    edges = edges[edges < waves["time"][-1]]
    if edges.size == 0:
        raise BenchError(f"lane: no ck250 edge to read the deserialiser at after {start * 1e9:.3g} ns")
    bits = []
    for instant in edges:
        for lane in range(8):
            bits += measure.sample_bits(waves["time"], waves[f"q{lane}"], [instant], vdd / 2)
    return bits


def decisions(waves, vdd, start):
    """Decision instants of both slicers: the falling edges of their clock pins."""
    even = measure.crossings(waves["time"], waves["ckb"], vdd / 2, -1)
    odd = measure.crossings(waves["time"], waves["cka"], vdd / 2, -1)
    even, odd = even[even > start], odd[odd > start]
    if even.size == 0 or odd.size == 0:
        raise BenchError(f"lane: {even.size} ckb and {odd.size} cka falling edges after {start * 1e9:.3g} ns")
    return even, odd


def supply_powers(supplies, vdd, start, stop):
    time = supplies["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2 or time[keep][-1] <= time[keep][0]:
        raise BenchError(f"lane: {np.count_nonzero(keep)} supply samples from {start * 1e9:.3g} to {stop * 1e9:.3g} ns")
    powers = {}
    for name in SUPPLIES:
        average = np.trapezoid(supplies[name][keep], time[keep]) / (time[keep][-1] - time[keep][0])
        if not np.isfinite(average):
            raise BenchError(f"lane: the current of {name} is not a number")
        powers[name] = -vdd * average
    return powers


def centring_error(instants, centre):
    """Worst distance of the decision instants from the eye centre, in UI (modulo one UI)."""
    offsets = [((instant - centre + UI / 2) % UI - UI / 2) / UI for instant in instants]
    if not offsets or not np.all(np.isfinite(offsets)):
        raise BenchError(f"lane: {len(offsets)} decision instants, or some that are not numbers")
    return max(abs(offset) for offset in offsets)


def lane(ctx, codes, model_dir, aperture):
    """The transistor lane on the trained codes, and the model's slicer-input eye for the very
    bits it carries."""
    serial = prbs(7, LANE_BITS)
    aggressor = prbs(15, LANE_BITS + 64, seed=0x2A5F)
    stop = LANE_BITS * UI
    waves, supplies = run_lane(ctx, "lane", serial, aggressor, codes, stop)
    figures = {}

    received = received_bits(waves, ctx.vdd, COMPARE_START)
    errors, compared, latency = measure.compare_bits(serial, received, MAX_LATENCY, min_compared=64, min_latency=-MAX_LATENCY)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["latency_bits"] = latency

    for name, key in (("pad", "pad"), ("slicer", "slicer")):
        height, width, centre = measure.eye(waves["time"], waves[key], UI, EYE_START, stop - 2 * UI, serial, EYE_LATENCY)
        figures[f"{name}_eye_height_mv"] = 1000 * height
        figures[f"{name}_eye_width_ui"] = width
        if name == "slicer":
            even, odd = decisions(waves, ctx.vdd, EYE_START)
            figures["centring_error_ui"] = centring_error(np.concatenate([even, odd]) + aperture, centre)

    # MODEL AGAINST TRANSISTORS
    # The model's waveform starts at the first bit's launching edge; the aggressor bit of the
    # same instant is the one launched FIRST_LAUNCH later in the lane deck.
    shift = round(FIRST_LAUNCH / UI)
    time, value = model_runs.waveform(model_dir, serial, aggressor[shift:], FIRST_LAUNCH)
    height, width, _ = measure.eye(time, value, UI, EYE_START, stop - 2 * UI, serial, EYE_LATENCY)
    figures["model_slicer_eye_height_mv"] = 1000 * height
    figures["model_slicer_eye_width_ui"] = width
    figures["eye_height_error_pct"] = 100 * abs(height / (figures["slicer_eye_height_mv"] / 1000) - 1)
    figures["eye_width_error_pct"] = 100 * abs(width / figures["slicer_eye_width_ui"] - 1)

    powers = supply_powers(supplies, ctx.vdd, EYE_START, stop)
    figures["energy_pj_per_bit"] = measure.energy_per_bit(powers, BIT_RATE, SUPPLY_WEIGHTS)
    for name, label in (("vtx", "tx"), ("vck", "tx_clock"), ("vrx", "rx"), ("vcl", "clock_lane")):
        figures[f"energy_{label}_pj_per_bit"] = measure.energy_per_bit({name: powers[name]}, BIT_RATE, SUPPLY_WEIGHTS)
    return figures


# MARGIN AND LOOP DECKS
def renamed(found, tag, names):
    """Figures of one block deck, under the names the bench prints them by."""
    return {printed: need(found, name, tag) for name, printed in names.items()}


def present(found, names):
    """Those of the figures that the deck printed, under the bench's names."""
    return {name_out: found[name] for name, name_out in names.items() if name in found}


def forwarded(found, tag, prefix):
    """Every figure of a deck, under the deck's prefix."""
    if not found:
        raise BenchError(f"{tag}: the deck printed no figure")
    return {f"{prefix}_{name}": value for name, value in found.items()}


FRONTEND_CM = (300, 400)
DESER_AMPLITUDES = (60, 2)
LOOP_CODES = (0, 31)


CELL_TIMES = {"demux_setup_rise": "demux2_setup_rise_ps", "demux_setup_fall": "demux2_setup_fall_ps",
              "demux_hold_rise": "demux2_hold_rise_ps", "demux_hold_fall": "demux2_hold_fall_ps",
              "divider_setup": "divider_setup_ps", "divider_hold": "divider_hold_ps"}
CELL_FIGURES = ("demux2_setup_rise_ps", "demux2_setup_fall_ps", "demux2_hold_rise_ps", "demux2_hold_fall_ps",
                "divider_release_setup_ps", "divider_assert_setup_ps", "divider_release_hold_ps",
                "divider_assert_hold_ps", "setup_sweeps_open")


def deser_decks(cells=None):
    """The deserialiser at both slicer-input amplitudes, its margins against the swept cell times
    when they are given."""
    times = {}
    if cells is not None:
        times = {name: f"{need(cells, figure, 'deser_cells')}p" for name, figure in CELL_TIMES.items()}
    return [("rx_deser.sp", f"deser{amplitude}", {"amp": f"{amplitude}m", **times}) for amplitude in DESER_AMPLITUDES]


def margin_decks(ctx, codes):
    """The block-margin decks and the cheap block decks, longest first, without the deserialiser,
    which waits for the swept cell times. The CM power-up with PRBS7 runs at the extreme corners
    only, and needs the corner's trim codes."""
    decks = [("rx_deser_cells.sp", "deser_cells", None), ("rx_slicer_trim.sp", "slicer_trim", None)]
    if codes is not None:
        decks.append(("tx_bridge_powerup.sp", "powerup_data", {"term_code": codes.term, "code": codes.dac, "mode": 1}))
    decks.append(("clk_buffer.sp", "clk_buffer", None))
    decks += [("rx_frontend.sp", f"frontend{padcm}", {"padcm": padcm / 1000}) for padcm in FRONTEND_CM]
    decks += [("tx_serializer.sp", "serializer", None), ("channel.sp", "channel", None), ("tx_dac.sp", "dac", None)]
    decks += [("rx_preamp_ac.sp", f"preamp{padcm}", {"padcm": padcm / 1000}) for padcm in FRONTEND_CM]
    return decks


def margin_figures(ctx, codes):
    found = ctx.run_all(margin_decks(ctx, codes), deser_decks)
    figures = {}
    for padcm in FRONTEND_CM:
        figures.update(forwarded(found[f"frontend{padcm}"], f"frontend{padcm}", f"frontend{padcm}"))
    figures.update(renamed(found["slicer_trim"], "slicer_trim", {name: name for name in (
        "trim_lsb_mv_max", "trim_lsb_mv_min", "trim_range_low_mv", "trim_range_high_mv", "trim_monotonic")}))
    cells = renamed(found["deser_cells"], "deser_cells", {name: name for name in CELL_FIGURES})
    for amplitude in DESER_AMPLITUDES:
        figures.update(forwarded(found[f"deser{amplitude}"], f"deser{amplitude}", f"deser{amplitude}"))
        figures.update({f"deser{amplitude}_{name}": value for name, value in cells.items()})
    figures.update(renamed(found["clk_buffer"], "clk_buffer", {
        "ckp_duty_pct": "clk_buffer_duty_pct", "ck_skew_ps": "clk_buffer_skew_ps",
        "clk_buffer_delay_ps": "clk_buffer_delay_ps", "power_uw": "clk_buffer_power_uw"}))
    if codes is not None:
        figures.update(powerup_figures(found["powerup_data"], "powerup_data", "data"))
    figures.update(renamed(found["dac"], "dac", {name: name for name in (
        "dac_lsb_pct_max", "dac_range_low_pct", "dac_range_high_pct", "dac_monotonic", "dac_power_mw")}))
    figures.update(renamed(found["serializer"], "serializer", {name: name for name in (
        "serializer_errors", "serializer_bits", "clk_to_q_ps", "clk_to_q_min_ps", "clk_to_q_max_ps")}))
    for padcm in FRONTEND_CM:
        figures.update(renamed(found[f"preamp{padcm}"], f"preamp{padcm}", {name: f"{name}_cm{padcm}" for name in (
            "preamp_gain", "preamp_bw_ghz", "preamp_out_cm_mv", "vsd_min_mv")}))
    figures.update(renamed(found["channel"], "channel", {name: name for name in (
        "channel_loss_db_1ghz", "channel_pads_loss_db_1ghz", "channel2_loss_db_1ghz")}))
    try:
        checked = channel.check(ctx.folder / "channel")
    except (OSError, ValueError) as error:
        raise BenchError(f"channel: {error}") from error
    for name in ("channel_pulse_error_pct", "channel_delay_ps", "channel_next_db_1ghz", "channel_fext_db_1ghz"):
        figures[name] = checked[name]
    return figures


def loop_decks(ctx, codes):
    """The CM loop's .ac run at both DAC ends and its idle power-up from 0 V, longest first."""
    decks = [("tx_bridge_powerup.sp", "powerup_idle", {"term_code": codes.term, "code": codes.dac, "mode": 0})]
    decks += [("tx_bridge_loop.sp", f"loop{dac_code}", {"term_code": codes.term, "code": dac_code}) for dac_code in LOOP_CODES]
    return decks


def powerup_figures(found, tag, label):
    """The power-up's figures; a common mode that did not settle has no settling time."""
    figures = renamed(found, tag, {"cm_error_mv": f"cm_error_{label}_mv", "cm_ripple_mv": f"cm_ripple_{label}_mv",
                                   "cm_settled": f"cm_settled_{label}"})
    figures.update(present(found, {"cm_settle_ns": f"cm_settle_{label}_ns"}))
    return figures


def loop_figures(ctx, codes):
    found = ctx.run_all(loop_decks(ctx, codes))
    figures = {}
    for dac_code in LOOP_CODES:
        tag = f"loop{dac_code}"
        figures.update(renamed(found[tag], tag, {
            "cm_loop_gain_low": f"cm_loop_gain_low_code{dac_code}", "cm_unity_found": f"cm_unity_found_code{dac_code}"}))
        figures.update(present(found[tag], {
            "cm_phase_margin_deg": f"cm_phase_margin_code{dac_code}_deg",
            "cm_unity_hz": f"cm_unity_code{dac_code}_hz",
            "cm_phase_margin_idle_deg": f"cm_phase_margin_idle_code{dac_code}_deg",
        }))
    figures.update(powerup_figures(found["powerup_idle"], "powerup_idle", "idle"))
    return figures


def block_decks(ctx, codes):
    """Every block deck of the margins and cmloop benches at this corner, for the crossings."""
    return margin_decks(ctx, codes if ctx.process != "tt" else None) + deser_decks() + loop_decks(ctx, codes)


def trims(ctx):
    """Termination and swing trims."""
    term_code, term_ohm = trim_termination(ctx)
    dac_code, swing, cm, near_cm = trim_swing(ctx, term_code)
    figures = {"term_code": term_code, "term_ohm": term_ohm, "dac_code": dac_code, "swing_mv": swing,
               "common_mode_mv": cm, "near_common_mode_mv": near_cm}
    return figures, Codes(term_code, dac_code, 0)


def delay_figures(delays, falling=None):
    largest, smallest, span = measure.delay_steps(delays)
    figures = {"delay_step_max_ps": largest * 1e12, "delay_step_min_ps": smallest * 1e12,
               "delay_range_ps": span * 1e12, "delay_codes_per_ui": UI / (span / (len(delays) - 1))}
    if falling is not None:
        largest, smallest, span = measure.delay_steps(falling)
        figures.update({"delay_fall_step_max_ps": largest * 1e12, "delay_fall_step_min_ps": smallest * 1e12,
                        "delay_fall_range_ps": span * 1e12})
    return figures


def trims_and_delay(ctx):
    """Both trims, with the delay line's deck running beside them."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        delay_run = pool.submit(delay_table, ctx) if WORKERS > 1 else None
        figures, codes = trims(ctx)
        delays, falling = delay_run.result() if delay_run else delay_table(ctx)
    figures.update(delay_figures(delays, falling))
    return figures, codes, delays


def trims_delay_and_parameters(ctx):
    """Both trims, then the model parameters with the delay line's deck beside them, WORKERS decks
    at a time in all; only the clock path's parameters wait for the delay line."""
    from . import model_params

    figures, codes = trims(ctx)
    with ThreadPoolExecutor(max_workers=1) as pool:
        delay_run = pool.submit(delay_table, ctx)
        figures.update(model_params.measure_all(ctx, codes, lambda: delay_run.result()[0], max(1, WORKERS - 1)))
        delays, falling = delay_run.result()
    figures.update(delay_figures(delays, falling))
    return figures, codes, delays


def cpu_seconds():
    """CPU time of this bench and every simulation it ran, for the CPU-time table."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def model_bench(ctx, mode):
    """Trims, delay table and model parameters, the training of eight lanes on the model, then
    the statistical eye (blocks) or the transistor lane on lane 0's codes (lane)."""
    model_dir = ctx.folder / "model"
    figures, codes, _ = trims_delay_and_parameters(ctx)
    figures.update(model_runs.train(model_dir, round(figures["model_delay_codes_per_ui"])))
    if mode == "blocks":
        figures.update(model_runs.statistical_eye(model_dir))
        return figures
    codes.trim_even = int(figures["lane0_trim_even"])
    codes.trim_odd = int(figures["lane0_trim_odd"])
    codes.delay = int(figures["lane0_delay_code"])
    figures["delay_code"] = codes.delay
    figures.update(lane(ctx, codes, model_dir, figures["model_aperture_ps"] * 1e-12))
    return figures


def margins_bench(ctx):
    """The block-margin decks; only the CM power-up needs the trim codes."""
    figures, codes = {}, None
    if ctx.process != "tt":
        figures, codes = trims(ctx)
    figures.update(margin_figures(ctx, codes))
    return figures


def cmloop_bench(ctx):
    figures, codes = trims(ctx)
    figures.update(loop_figures(ctx, codes))
    return figures


def report(label, ctx, measured):
    """Print the figures of MEASURED(ctx) and the bench's CPU time; 1 when the bench failed."""
    try:
        figures = measured(ctx)
    except (BenchError, measure.MeasureError) as error:
        print(f"{label} failed at {ctx.corner}: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("blocks", "lane", "margins", "cmloop"))
    parser.add_argument("--corner", default="tt_25C_1v80", help="design runs outside sign-off")
    args = parser.parse_args(argv)
    benches = {"margins": margins_bench, "cmloop": cmloop_bench}
    measured = benches.get(args.mode, lambda ctx: model_bench(ctx, args.mode))
    return report(args.mode, context(args.corner), measured)


if __name__ == "__main__":
    sys.exit(main())
