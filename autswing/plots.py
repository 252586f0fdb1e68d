"""Small PNG plots for the documents, from the waveforms of a lane run."""

import argparse
import sys

import numpy as np

from . import bench, measure
from .prbs import prbs


def eye_plot(folder, out, signal, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = measure.read_wrdata(f"{folder}/waves.txt", bench.WAVES)
    time, value = waves["time"], waves[signal]
    stop = time[-1] - 2 * bench.UI
    serial = prbs(7, bench.LANE_BITS)
    height, width, centre = measure.eye(time, value, bench.UI, bench.EYE_START, stop, serial, bench.EYE_LATENCY)

    origin = centre - bench.UI
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    phases = np.linspace(0, 2 * bench.UI, 200)
    slot = origin + np.ceil((bench.EYE_START - origin) / bench.UI) * bench.UI
    while slot + 2 * bench.UI < stop:
        axes.plot(phases * 1e12, 1e3 * np.interp(slot + phases, time, value), color="tab:blue", lw=0.4, alpha=0.5)
        slot += bench.UI
    axes.set_xlabel("time in two unit intervals (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"{title}: height {1e3 * height:.0f} mV, width {width:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of a lane run, holding waves.txt")
    parser.add_argument("out")
    parser.add_argument("--signal", default="pad", choices=("pad", "slicer"))
    parser.add_argument("--title", default="receiver pads")
    args = parser.parse_args(argv)
    try:
        eye_plot(args.folder, args.out, args.signal, args.title)
    except measure.MeasureError as error:
        print(f"no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
