"""The clock-path bench: the forwarded clock through the clock lane and one lane's delay line at every code."""

import argparse
import sys

import numpy as np

from . import bench, deck, measure

PERIOD = 1e-9

# CODE SCHEDULE
# Code 0 holds through the preamble, in which the AC-coupled clock buffer settles, then each
# code holds for one window. The code owns the clock period that enters the line SETTLE after
# the change, once the line's loads and bias have settled, and that period must leave the line
# before the next change, so the window also holds the line's longest delay. A 0.5 ns settle
# and a 15 ns preamble moved steps by up to 4 ps.
PREAMBLE = 20e-9
SETTLE = 1e-9
LONGEST = 3e-9
WINDOW = SETTLE + PERIOD + LONGEST
CODES = 64
# The run goes on past the last window for the longest delay through the line and splitter.
TAIL = 4e-9
# A 20 ps step bound moved steps by up to 1.1 ps against 10 ps, for 25% less time.
TRAN_STEP = 20e-12

WAVES = ["tx_pad", "rx_pad", "ckp", "ckn", "ckd", "cka", "ckb"]


class ClockPathError(measure.MeasureError):
    pass


# STIMULUS
def code_start(code):
    return PREAMBLE + code * WINDOW


def code_sources(vdd):
    """dc0 to dc5 counting from 0 to 63, one code a window, each bit through 50 ohm."""
    lines = []
    for bit in range(6):
        points = [(0.0, 0.0)]
        for code in range(1, CODES):
            level, previous = (code >> bit) & 1, ((code - 1) >> bit) & 1
            if level != previous:
                instant = code_start(code) - bench.SOURCE_EDGE / 2
                points += [(instant, vdd * previous), (instant + bench.SOURCE_EDGE, vdd * level)]
        lines += bench.source(f"dc{bit}", f"dc{bit}", points, False)
    return lines


def stimulus(vdd, codes, stop):
    lines = [line for line in bench.clock_sources(vdd) if line.split()[0] in ("vck1g", "rck1g", "vck1gb", "rck1gb")]
    lines.append(f"vcidle cidle_s 0 pwl(0 {vdd} {bench.CLOCK_START:.3e} {vdd} {bench.CLOCK_START + bench.SOURCE_EDGE:.3e} 0)")
    lines.append("rcidle cidle_s cidle 50")
    lines += bench.static_bits("c", codes.dac, 5, vdd) + bench.static_bits("t", codes.term, 3, vdd)
    lines += code_sources(vdd)
    lines.append(f".tran {TRAN_STEP:.3e} {stop:.4e} 0 {TRAN_STEP:.3e}")
    return "\n".join(lines) + "\n"


# ANALYSIS
def edges(time, value, level):
    return measure.crossings(time, value, level, 1), measure.crossings(time, value, level, -1)


def high_times(rising, falling, start, stop):
    """High time of each pulse that rises in [START, STOP) and falls before the next rise."""
    highs = []
    for index, instant in enumerate(rising):
        if not start <= instant < stop:
            continue
        after = falling[falling > instant]
        following = rising[index + 1] if index + 1 < rising.size else np.inf
        if after.size and after[0] < following:
            highs.append(after[0] - instant)
    return np.asarray(highs)


def first_delay(source_rising, line_rising, start):
    """Delay of the line's first rising edge after START from the first input rising edge before
    it: the line is still before the clock starts, so its first edge is the input's first."""
    first_in = source_rising[source_rising > start]
    if first_in.size == 0:
        raise ClockPathError(f"no input edge after {start * 1e9:.3g} ns")
    first_out = line_rising[line_rising > first_in[0]]
    if first_out.size == 0:
        raise ClockPathError("the line passed no edge")
    return first_out[0] - first_in[0]


def follow(source, line, delay, period=PERIOD):
    """Each input edge's output edge: the line's edge nearest the input edge plus the delay so far,
    within half a period, else none (NaN, as for an input edge that is NaN itself). The delay follows
    every matched pair, so it tracks the slow drift while the clock buffer settles and the steps from
    code to code."""
    matched = np.full(source.size, np.nan)
    for index, instant in enumerate(source):
        if line.size == 0 or np.isnan(instant):
            continue
        nearest = line[np.argmin(np.abs(line - (instant + delay)))]
        if abs(nearest - instant - delay) < period / 2:
            matched[index] = nearest
            delay = nearest - instant
    return matched


def one_pulse(leading, trailing, instant, period=PERIOD):
    """The trailing edge of the single pulse whose leading edge is INSTANT, when the signal has
    exactly one leading and one trailing edge from a quarter period before INSTANT to three
    quarters after it; else None."""
    low, high = instant - period / 4, instant + 3 * period / 4
    if np.count_nonzero((leading >= low) & (leading < high)) != 1:
        return None
    ends = trailing[(trailing >= low) & (trailing < high)]
    if ends.size != 1 or ends[0] < instant:
        return None
    return float(ends[0])


def analyse(waves, vdd, windows, period=PERIOD):
    """Figures of the clock path. WINDOWS gives each code's (start, stop) for the input edges
    that are its own and the instant of the next code change, which their output edges must
    precede. ckd follows ckp, cka follows ckd and ckb is its complement, so the even
    slicer decides on ckb's falling edge and the odd slicer on cka's."""
    if len(windows) < 2:
        raise ClockPathError("a delay line needs at least two codes")
    time = waves["time"]
    ckp_rise, ckp_fall = edges(time, waves["ckp"], vdd / 2)
    ckd_rise, ckd_fall = edges(time, waves["ckd"], vdd / 2)
    cka_rise, cka_fall = edges(time, waves["cka"], vdd / 2)
    ckb_rise, ckb_fall = edges(time, waves["ckb"], vdd / 2)

    delay = first_delay(ckp_rise, ckd_rise, bench.CLOCK_START)
    out_rise = follow(ckp_rise, ckd_rise, delay, period)
    out_fall = follow(ckp_fall, ckd_fall, delay, period)
    # The splitter's delay is under a period, so its first edges give it modulo one period.
    odd_rise = follow(out_rise, cka_rise, first_delay(ckd_rise, cka_rise, bench.CLOCK_START) % period, period)
    even_fall = follow(out_rise, ckb_fall, first_delay(ckd_rise, ckb_fall, bench.CLOCK_START) % period, period)

    lost_codes, lost_periods = 0, 0
    rise_delays, fall_delays, ckd_highs, spacings = [], [], [], []
    for start, stop, change in windows:
        own = np.nonzero((ckp_rise >= start) & (ckp_rise < stop))[0]
        own_fall = np.nonzero((ckp_fall >= start) & (ckp_fall < stop))[0]
        if own.size == 0 or own_fall.size == 0:
            raise ClockPathError(f"no input edge between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        lost = np.count_nonzero(np.isnan(out_fall[own_fall]))
        for index in own:
            line, odd, even = out_rise[index], odd_rise[index], even_fall[index]
            if np.isnan(line) or np.isnan(odd) or np.isnan(even):
                lost += 1
                continue
            line_end = one_pulse(ckd_rise, ckd_fall, line, period)
            odd_end = one_pulse(cka_rise, cka_fall, odd, period)
            even_end = one_pulse(ckb_fall, ckb_rise, even, period)
            if line_end is None or odd_end is None or even_end is None:
                lost += 1
                continue
            ckd_highs.append(line_end - line)
            spacings.append(odd_end - even)
        late = np.concatenate([out_rise[own], out_fall[own_fall]])
        if np.any(late[~np.isnan(late)] >= change):
            raise ClockPathError(f"an edge that entered the line before {stop * 1e9:.4g} ns left it after the next "
                                 f"code change at {change * 1e9:.4g} ns: the window is shorter than the line's delay")
        lost_codes += int(lost > 0)
        lost_periods += lost
        pairs = own[~np.isnan(out_rise[own])]
        fall_pairs = own_fall[~np.isnan(out_fall[own_fall])]
        rise_delays.append(float(np.mean(out_rise[pairs] - ckp_rise[pairs])) if pairs.size else np.nan)
        fall_delays.append(float(np.mean(out_fall[fall_pairs] - ckp_fall[fall_pairs])) if fall_pairs.size else np.nan)

    first, last = windows[0][0], windows[-1][1]
    figures = {"codes_lost": lost_codes, "periods_lost": lost_periods}
    for name, level in (("ckp", vdd / 2), ("ckn", vdd / 2), ("tx_pad", 0.0), ("rx_pad", 0.0)):
        highs = high_times(*edges(time, waves[name], level), first, last)
        if highs.size == 0:
            raise ClockPathError(f"{name} has no whole pulse between {first * 1e9:.4g} and {last * 1e9:.4g} ns")
        figures[f"{name}_high_ps"] = 1e12 * float(highs.mean())
        if name == "ckp":
            figures["ckp_high_min_ps"] = 1e12 * float(highs.min())
            figures["ckp_high_max_ps"] = 1e12 * float(highs.max())
    if ckd_highs:
        figures["ckd_high_min_ps"] = 1e12 * min(ckd_highs)
        figures["ckd_high_max_ps"] = 1e12 * max(ckd_highs)
        figures["decision_spacing_error_ps"] = 1e12 * max(abs(spacing - period / 2) for spacing in spacings)

    monotonic = 1
    for label, delays in (("rise", rise_delays), ("fall", fall_delays)):
        if np.any(np.isnan(delays)):
            monotonic = 0
            continue
        steps = np.diff(delays)
        figures[f"delay_{label}_range_ps"] = 1e12 * float(delays[-1] - delays[0])
        figures[f"delay_{label}_step_max_ps"] = 1e12 * float(steps.max())
        figures[f"delay_{label}_step_min_ps"] = 1e12 * float(steps.min())
        figures[f"delay_{label}_code0_ps"] = 1e12 * float(delays[0])
        monotonic = min(monotonic, int(steps.min() >= 0))
    figures["delay_monotonic"] = monotonic
    return figures


def code_windows():
    return [(code_start(code) + SETTLE, code_start(code) + SETTLE + PERIOD, code_start(code + 1)) for code in range(CODES)]


# BENCH
def clock_path(ctx):
    figures, codes = bench.trims(ctx)
    stop = code_start(CODES) + TAIL
    try:
        deck.run(bench.BENCH / "clock_path.sp", ctx.folder / "clock_path", ctx.header, ctx.netlists,
                 extra={"stimulus.spice": stimulus(ctx.vdd, codes, stop)})
    except deck.DeckError as error:
        raise bench.BenchError(f"clock_path: {error}") from error
    waves = measure.read_wrdata(ctx.folder / "clock_path" / "waves.txt", WAVES)
    figures.update(analyse(waves, ctx.vdd, code_windows()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80", help="design runs outside sign-off")
    args = parser.parse_args(argv)
    return bench.report("clock path", bench.context(args.corner), clock_path)


if __name__ == "__main__":
    sys.exit(main())
