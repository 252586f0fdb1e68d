"""Eye and bathtub plots for the documents, drawn from a bench's folder of one signoff run."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import bench, deck, measure
from .prbs import prbs

SIGNALS = {"pad": ("receiver pads", "pad_eye_height_mv", "pad_eye_width_ui"),
           "slicer": ("slicer input", "slicer_eye_height_mv", "slicer_eye_width_ui")}


class PlotError(RuntimeError):
    pass


def run_name(folder, bench_name="lane"):
    """Words naming a signoff run from its bench folder (.../NAME[.sim.BENCH]/spec/BENCH/CORNER)."""
    folder = Path(folder).resolve()
    if folder.parent.name != bench_name or folder.parent.parent.name != "spec":
        raise PlotError(f"{folder}: not the {bench_name} bench's folder of a signoff run (.../spec/{bench_name}/CORNER)")
    configuration = folder.parent.parent.parent.name
    command = "signoff sim" if ".sim." in configuration else "signoff run"
    return f"{command} {configuration.split('.')[0]}, {bench_name} at {folder.name}"


def netlist_kind(folder):
    """What signoff simulated at that corner (schematic or extracted), from its values table."""
    folder = Path(folder).resolve()
    table = folder.parent.parent / "values.csv"
    if not table.is_file():
        raise PlotError(f"{table}: missing, so the netlist of the run is unknown")
    with open(table, newline="") as handle:
        # Rows of commands that simulate no netlist (the logic bench) say "configured".
        kinds = {row["netlist"] for row in csv.DictReader(handle)
                 if row["where"] == folder.name and row["netlist"] in ("schematic", "extracted")}
    if not kinds:
        raise PlotError(f"{table}: no row at {folder.name}")
    return " and ".join(sorted(kinds))


def printed_figures(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing, so the run's own figures are unknown")
    return deck.figures(log.read_text())


def eye_plot(folder, out, signal):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    label, height_name, width_name = SIGNALS[signal]
    title = f"{run_name(folder)} ({netlist_kind(folder)})"
    printed = printed_figures(folder)
    missing = [name for name in (height_name, width_name) if name not in printed]
    if missing:
        raise PlotError(f"the run printed no {', '.join(missing)}")

    # The bit count follows the run's own stop time, not today's bench.
    waves = measure.read_wrdata(Path(folder) / "lane" / "waves.txt", bench.WAVES)
    time, value = waves["time"], waves[signal]
    bits = round(time[-1] / bench.UI)
    stop = bits * bench.UI - 2 * bench.UI
    serial = prbs(7, bits)
    height, width, centre = measure.eye(time, value, bench.UI, bench.EYE_START, stop, serial, bench.EYE_LATENCY)

    # A folder whose waves no longer give its printed figure (a later run, a changed eye) is refused.
    if abs(1e3 * height - printed[height_name]) > 0.05 or abs(width - printed[width_name]) > 0.005:
        raise PlotError(f"the waves give {1e3 * height:.2f} mV and {width:.3f} UI, the run printed "
                        f"{printed[height_name]:.2f} mV and {printed[width_name]:.3f} UI")

    origin = centre - bench.UI
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    phases = np.linspace(0, 2 * bench.UI, 200)
    slot = origin + np.ceil((bench.EYE_START - origin) / bench.UI) * bench.UI
    while slot + 2 * bench.UI < stop:
        axes.plot(phases * 1e12, 1e3 * np.interp(slot + phases, time, value), color="tab:blue", lw=0.4, alpha=0.5)
        slot += bench.UI
    axes.set_xlabel("time in two unit intervals (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"{title}\n{label}: height {printed[height_name]:.1f} mV, "
                   f"width {printed[width_name]:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def bathtub_plot(folder, out):
    """The model's bathtub at the blocks bench's corner, with the noise and jitter it assumed."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    title = run_name(folder, "blocks")
    printed = printed_figures(folder)
    missing = [name for name in ("eye_width_1e12_ui", "model_noise_mv", "model_jitter_ps") if name not in printed]
    if missing:
        raise PlotError(f"the run printed no {', '.join(missing)}")
    table = np.loadtxt(Path(folder) / "model" / "bathtub.txt", comments="#", ndmin=2)
    if table.shape[0] < 16 or table.shape[1] != 2:
        raise PlotError("the bathtub holds too few points or columns")
    rate = np.clip(table[:, 1], 1e-30, 1)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.semilogy(table[:, 0], rate, color="tab:blue")
    axes.axhline(1e-12, color="tab:red", lw=0.8, ls="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("estimated bit error rate")
    axes.set_title(f"{title} (model estimate)\nwidth at 1e-12: {printed['eye_width_1e12_ui']:.3f} UI, "
                   f"noise {printed['model_noise_mv']:.2f} mV, jitter {printed['model_jitter_ps']:.2f} ps rms",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the lane bench's folder of a signoff run, e.g. build/signoff/autswing/spec/lane/tt_25C_1v80")
    parser.add_argument("out")
    parser.add_argument("--signal", default="pad", choices=tuple(SIGNALS))
    parser.add_argument("--bathtub", action="store_true", help="the model's bathtub from a blocks bench folder")
    args = parser.parse_args(argv)
    try:
        if args.bathtub:
            bathtub_plot(args.folder, args.out)
        else:
            eye_plot(args.folder, args.out, args.signal)
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
