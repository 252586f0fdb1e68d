"""The offset bench: slicer trims and offsets and the clock lane's duty, one mismatch sample a run."""

import argparse
import math
import os
import sys

import numpy as np

from . import bench, corners, deck, measure

ROOT = corners.ROOT
CLOCK_PERIOD = 1e-9
# The AC-coupled buffer starts at its self-bias point with the clock's mean at the pads, so its
# output is settled after a few cycles; the high times are taken from 4 ns to the end.
DUTY_START = 4e-9
MIN_CYCLES = 5
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# CLOCK MEASUREMENTS
def high_times(time, value, threshold, start):
    """Length of every whole high pulse of VALUE that begins after START."""
    rises = measure.crossings(time, value, threshold, +1)
    falls = measure.crossings(time, value, threshold, -1)
    rises = rises[rises >= start]
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
    return np.array(highs)


def duty_error(time, value, threshold, start, period, min_cycles=MIN_CYCLES):
    """Mean high time after START less half the period; at least MIN_CYCLES whole pulses,
    each within a quarter period of the others."""
    highs = high_times(time, value, threshold, start)
    if highs.size < min_cycles:
        raise measure.MeasureError(f"{highs.size} whole clock pulses after {start:.3g} s, expected {min_cycles}")
    if highs.max() - highs.min() > period / 4:
        raise measure.MeasureError(f"high times from {highs.min():.4g} to {highs.max():.4g} s do not settle")
    return highs.mean() - period / 2


def equivalent_offset(error, amplitude, period):
    """Pad difference at which a sine of AMPLITUDE must be sliced to lengthen its high time by ERROR."""
    if abs(error) >= period / 2:
        raise measure.MeasureError(f"duty error {error:.4g} s is not less than half the period")
    return -amplitude * math.sin(math.pi * error / period)


# SLICER TRIM
def trim_figures(found):
    """Offsets before and after the trim search, the codes and the crossing check of each slicer."""
    figures = {}
    for side in ("even", "odd"):
        code = found[f"{side}_code"]
        if code != int(code) or not 0 <= code <= 63:
            raise measure.MeasureError(f"{side} code {code} is not a 6-bit code")
        final = found[f"{side}_final_decision"]
        following = found[f"{side}_next_decision"]
        if final not in (0, 1) or following not in (0, 1):
            raise measure.MeasureError(f"{side} decisions {final}, {following} are not 0 or 1")
        figures[f"{side}_before_mv"] = found[f"{side}_before_mv"]
        figures[f"{side}_after_mv"] = abs(found[f"{side}_trimmed_mv"])
        figures[f"{side}_code"] = int(code)
        neighbour = code + 1 if final == 0 else code - 1
        figures[f"{side}_trim_crossed"] = int(0 <= neighbour <= 63 and following != final)
    return figures


# CONTEXT
def design_context(corner_name, seed):
    """Our own header with mismatch at SEED and signoff's simulator settings, for a design run."""
    folder = ROOT / "build" / "dev" / "offset" / f"{corner_name}_seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner_name, seed))
    (folder / ".spiceinit").write_text(SPICE_INIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    entry = corners.corner(corner_name)
    return bench.Context(corner_name, entry["process"], entry["vdd"], folder, header, deck.leaf_netlists() + deck.levels())


def need_all(found, names, tag):
    for name in names:
        bench.need(found, name, tag)
    return found


def sample(ctx):
    figures = {}
    term_code, term_ohm = bench.trim_termination(ctx)
    figures["term_code"] = term_code

    found = ctx.run("offset_frontend.sp", "frontend", {"term_code": term_code})
    need_all(found, [f"{side}_{name}" for side in ("even", "odd") for name in (
        "before_mv", "trimmed_mv", "code", "final_decision", "next_decision")], "frontend")
    figures.update(trim_figures(found))

    found = ctx.run("offset_clock.sp", "clock", {"term_code": term_code})
    need_all(found, ["clock_preamp_offset_mv", "clock_preamp_dc_gain", "clock_pad_peak_mv"], "clock")
    waves = measure.read_wrdata(ctx.folder / "clock" / "clock.txt", ["ckp", "pads"])
    error = duty_error(waves["time"], waves["ckp"], ctx.vdd / 2, DUTY_START, CLOCK_PERIOD)
    amplitude = found["clock_pad_peak_mv"] / 1000
    figures["clock_duty_error_ps"] = error * 1e12
    figures["clock_offset_mv"] = 1000 * equivalent_offset(error, amplitude, CLOCK_PERIOD)
    figures["clock_preamp_offset_mv"] = found["clock_preamp_offset_mv"]
    figures["clock_pad_peak_mv"] = found["clock_pad_peak_mv"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80", help="design runs outside sign-off")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of a design run")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        ctx = bench.context(args.corner)
    else:
        ctx = design_context(args.corner, args.seed)
    return bench.report("offset", ctx, sample)


if __name__ == "__main__":
    sys.exit(main())
