"""Package channel: coupled RLGC ladder of the 15 mm stripline, its SPICE netlist and its checks."""

import argparse
import sys
from pathlib import Path

import numpy as np

# GEOMETRY AND TARGETS
LENGTH_MM = 15.0
SECTIONS = 30
DELAY_PS_PER_MM = 6.0
Z_DIFF = 100.0
REFERENCE = 50.0  # ohm per line at both ends
LOSS_TARGET_DB = 4.0
LOSS_FREQUENCY = 1e9

# Conductors in the order vp vn ap an across the stripline. Mutual capacitance is given as a
# fraction of the capacitance to the planes, and the inductance follows from the homogeneous
# dielectric (L = tau^2 C^-1), so inductive and capacitive coupling are equal and FEXT cancels
# in the lossless line. The uncoupled series resistance leaves some FEXT below 2 GHz.
PAIR_COUPLING = 0.15
NEIGHBOUR_COUPLING = 0.10
SECOND_COUPLING = 0.025
FAR_COUPLING = 0.008

# Skin effect: R-L stages in series with the DC resistance, fitted to Rdc (1 + (f / onset)^2)^(1/4),
# which is flat below the onset and rises as sqrt(f) above it. The onset is set by the trace thickness
# and proximity crowding in the coupled pair, and the DC resistance is the free value of the loss fit.
SKIN_ONSET = 0.5e9
SKIN_CORNERS = np.array([1e9, 3e9, 10e9, 30e9])

# Dielectric: one series R-C branch per line to the planes, peaking at its corner
DIELECTRIC_CORNER = 3e9
DIELECTRIC_FRACTION = 0.05  # about tan(delta) 0.015 at 1 GHz


class ChannelDataError(ValueError):
    pass


def coupling_matrix(count):
    """Mutual capacitance between conductors, as a fraction of the capacitance to the planes."""
    table = {(0, 1): PAIR_COUPLING, (2, 3): PAIR_COUPLING, (1, 2): NEIGHBOUR_COUPLING,
             (0, 2): SECOND_COUPLING, (1, 3): SECOND_COUPLING, (0, 3): FAR_COUPLING}
    mutual = np.zeros((count, count))
    for (a, b), value in table.items():
        if a < count and b < count:
            mutual[a, b] = mutual[b, a] = value
    return mutual


def maxwell(ground, mutual):
    matrix = -mutual.copy()
    np.fill_diagonal(matrix, ground + mutual.sum(axis=1))
    return matrix


def skin_resistance(freq, rdc):
    return rdc * ((1 + (freq / SKIN_ONSET) ** 2) ** 0.25 - 1)


def skin_ladder(rdc):
    """Resistances of the R||L stages (per mm) for the skin resistance above DC."""
    freq = np.logspace(8, np.log10(40e9), 200)
    target = skin_resistance(freq, rdc)
    ratio = freq[:, None] / SKIN_CORNERS[None, :]
    basis = ratio**2 / (1 + ratio**2) / target[:, None]
    active = np.ones(len(SKIN_CORNERS), bool)
    while True:
        weights = np.zeros(len(SKIN_CORNERS))
        weights[active], *_ = np.linalg.lstsq(basis[:, active], np.ones_like(freq), rcond=None)
        if np.all(weights[active] > 0):
            return weights
        # drop the most negative stage and refit, so every stage is a real resistor
        active[np.argmin(np.where(active, weights, np.inf))] = False


class Ladder:
    """Per-mm line constants of the coupled lines and their lumped sections."""

    def __init__(self, count=4, rdc=2.0):
        tau = DELAY_PS_PER_MM * 1e-12
        mutual = coupling_matrix(count)
        unit = maxwell(1.0, mutual)
        inverse = np.linalg.inv(unit)
        zdiff_unit = tau * (inverse[0, 0] + inverse[1, 1] - 2 * inverse[0, 1])
        self.ground = zdiff_unit / Z_DIFF  # F/mm to the planes
        self.count = count
        self.mutual = mutual * self.ground
        self.capacitance = maxwell(self.ground, self.mutual)
        self.inductance = tau**2 * np.linalg.inv(self.capacitance)
        self.rdc = rdc  # ohm/mm
        stages = skin_ladder(rdc)
        keep = stages > 0
        self.skin_r = stages[keep]
        self.skin_l = self.skin_r / (2 * np.pi * SKIN_CORNERS[keep])
        self.dielectric_c = DIELECTRIC_FRACTION * self.ground
        self.dielectric_r = 1 / (2 * np.pi * DIELECTRIC_CORNER * self.dielectric_c)

    @property
    def step(self):
        return LENGTH_MM / SECTIONS

    def zdiff(self):
        tau = DELAY_PS_PER_MM * 1e-12
        inductance = self.inductance
        return (inductance[0, 0] + inductance[1, 1] - 2 * inductance[0, 1]) / tau

    def zdiff_at(self, freq):
        """Odd-mode characteristic impedance of the victim pair, times two, with its losses."""
        jw = 2j * np.pi * freq
        internal = np.diag(self.series(2 * np.pi * freq)).mean() / self.step - jw * self.inductance[0, 0]
        inductance = self.inductance[0, 0] - self.inductance[0, 1]
        capacitance = self.capacitance[0, 0] - self.capacitance[0, 1]
        branch = jw * self.dielectric_c / (1 + jw * self.dielectric_r * self.dielectric_c)
        return 2 * np.sqrt((internal + jw * inductance) / (jw * capacitance + branch))

    def series(self, omega):
        jw = 1j * omega
        internal = self.rdc + np.sum(self.skin_r * jw * self.skin_l / (self.skin_r + jw * self.skin_l))
        return (internal * np.eye(self.count) + jw * self.inductance) * self.step

    def shunt(self, omega):
        jw = 1j * omega
        branch = jw * self.dielectric_c / (1 + jw * self.dielectric_r * self.dielectric_c)
        return (jw * self.capacitance + branch * np.eye(self.count)) * self.step

    def chain(self, omega):
        """ABCD matrix of the whole ladder, half shunts at both ends."""
        n = self.count
        eye = np.eye(n)
        zero = np.zeros((n, n))
        half = np.block([[eye, zero], [self.shunt(omega) / 2, eye]])
        series = np.block([[eye, self.series(omega)], [zero, eye]])
        section = half @ series @ half
        return np.linalg.matrix_power(section, SECTIONS)

    def response(self, freq, drive):
        """Near- and far-end voltages for line sources DRIVE behind REFERENCE, loads REFERENCE."""
        near = np.zeros((len(freq), self.count), complex)
        far = np.zeros((len(freq), self.count), complex)
        n = self.count
        for index, f in enumerate(freq):
            abcd = self.chain(2 * np.pi * f)
            a, b, c, d = abcd[:n, :n], abcd[:n, n:], abcd[n:, :n], abcd[n:, n:]
            to_near = a + b / REFERENCE
            current = c + d / REFERENCE
            far[index] = np.linalg.solve(to_near + REFERENCE * current, drive)
            near[index] = to_near @ far[index]
        return near, far

    def sdd21(self, freq):
        drive = np.zeros(self.count)
        drive[:2] = (1, -1)
        _, far = self.response(freq, drive)
        return far[:, 0] - far[:, 1]

    def crosstalk(self, freq):
        drive = np.zeros(self.count)
        drive[2:4] = (1, -1)
        near, far = self.response(freq, drive)
        return near[:, 0] - near[:, 1], far[:, 0] - far[:, 1]


def loss_db(ladder, freq=LOSS_FREQUENCY):
    return -20 * np.log10(abs(ladder.sdd21(np.array([freq]))[0]))


def fit(count=4):
    """DC resistance per mm that gives LOSS_TARGET_DB at LOSS_FREQUENCY."""
    low, high = 0.1, 20.0
    for _ in range(50):
        middle = (low + high) / 2
        if loss_db(Ladder(count, middle)) > LOSS_TARGET_DB:
            high = middle
        else:
            low = middle
    return Ladder(count, (low + high) / 2)


# SPICE NETLIST
def number(value):
    return f"{value:.6g}"


def subcircuit(name, ladder, ports, names):
    n = ladder.count
    step = ladder.step
    lines = [f".subckt {name} {' '.join(ports)} ref rscale=1 cscale=1"]

    def node(line, index):
        if index == 0:
            return ports[line]
        if index == SECTIONS:
            return ports[n + line]
        return f"{names[line]}_{index}"

    # series branches
    for index in range(1, SECTIONS + 1):
        for line in range(n):
            tag = f"{names[line]}_{index}"
            start = node(line, index - 1)
            lines.append(f"r{tag} {start} {tag}_s0 {{{number(ladder.rdc * step)}*rscale}}")
            for stage, (resistance, inductance) in enumerate(zip(ladder.skin_r, ladder.skin_l)):
                a, b = f"{tag}_s{stage}", f"{tag}_s{stage + 1}"
                lines.append(f"rs{stage}{tag} {a} {b} {{{number(resistance * step)}*rscale}}")
                lines.append(f"ls{stage}{tag} {a} {b} {{{number(inductance * step)}*rscale}}")
            last = f"{tag}_s{len(ladder.skin_r)}"
            lines.append(f"l{tag} {last} {node(line, index)} {number(ladder.inductance[line, line] * step)}")
        for a in range(n):
            for b in range(a + 1, n):
                coupling = ladder.inductance[a, b] / np.sqrt(ladder.inductance[a, a] * ladder.inductance[b, b])
                lines.append(f"k{names[a]}{names[b]}_{index} l{names[a]}_{index} l{names[b]}_{index} {number(coupling)}")

    # shunt branches, half sections at both ends
    for index in range(SECTIONS + 1):
        weight = 0.5 if index in (0, SECTIONS) else 1.0
        for line in range(n):
            here = node(line, index)
            tag = f"{names[line]}_{index}"
            ground = ladder.capacitance[line].sum()
            lines.append(f"cg{tag} {here} ref {{{number(ground * step * weight)}*cscale}}")
            lines.append(f"rd{tag} {here} {tag}_d {number(ladder.dielectric_r / (step * weight))}")
            lines.append(f"cd{tag} {tag}_d ref {{{number(ladder.dielectric_c * step * weight)}*cscale}}")
            for other in range(line + 1, n):
                mutual = -ladder.capacitance[line, other]
                lines.append(f"cm{names[line]}{names[other]}_{index} {here} {node(other, index)} "
                             f"{{{number(mutual * step * weight)}*cscale}}")
    lines.append(f".ends {name}")
    return lines


def netlist(four, two):
    text = [
        "* Generated by autswing/channel.py; not edited by hand.",
        f"* {LENGTH_MM:g} mm coupled stripline, {SECTIONS} RLGC sections, "
        f"SDD21 {loss_db(four):.3f} dB at {LOSS_FREQUENCY / 1e9:g} GHz, Zdiff {four.zdiff():.1f} ohm",
        "* rscale scales the conductor (DC and skin), cscale the capacitance; both 1 at every kit corner",
        "",
    ]
    text += subcircuit("channel4", four, ["nvp", "nvn", "nap", "nan", "fvp", "fvn", "fap", "fan"], ["vp", "vn", "ap", "an"])
    text.append("")
    text += subcircuit("channel2", two, ["nvp", "nvn", "fvp", "fvn"], ["vp", "vn"])
    return "\n".join(text) + "\n"


# RUN FOLDER DATA
def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise ChannelDataError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    try:
        data = np.array([[float(item) for item in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise ChannelDataError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise ChannelDataError(f"{path}: {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: values not finite")
    return {name: data[:, header.index(name)] for name in columns}


def pulse_response(freq, sdd21, time, source):
    """Far-end differential response to the differential source voltage SOURCE(TIME).

    SDD21 is sampled on a uniform grid freq = k * df (k >= 1); the source is a differential
    Thevenin voltage behind REFERENCE per line, so the transfer to the far end is SDD21 / 2.
    """
    freq = np.asarray(freq, float)
    sdd21 = np.asarray(sdd21, complex)
    step = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6) or abs(freq[0] / step - round(freq[0] / step)) > 1e-6:
        raise ChannelDataError("SDD21 must be on a uniform grid of multiples of its step")
    dt = 1e-12
    count = int(round(1 / (step * dt)))
    grid = np.arange(count) * dt
    samples = np.interp(grid, time, source, right=source[-1])
    if abs(source[-1]) > 1e-9 * max(abs(source).max(), 1e-30):
        raise ChannelDataError("source must return to zero within the record")
    bins = np.fft.rfftfreq(count, dt)
    transfer = np.zeros(len(bins), complex)
    index = np.rint(freq / step).astype(int)
    transfer[index[index < len(bins)]] = sdd21[index < len(bins)] / 2
    transfer[0] = sdd21[0].real / 2

    # raised-cosine taper over the top fifth, so the cut at the last point does not ring
    top = freq[-1]
    taper = np.clip((top - bins) / (0.2 * top), 0, 1)
    transfer *= np.sin(np.pi / 2 * taper) ** 2
    response = np.fft.irfft(np.fft.rfft(samples) * transfer, count)
    return np.interp(time, grid, response)


def pulse_error_pct(reference, estimate):
    """Peak of the difference over the peak of the reference pulse."""
    reference = np.asarray(reference, float)
    peak = np.abs(reference).max()
    if peak == 0:
        raise ChannelDataError("reference pulse is zero")
    return 100 * np.abs(np.asarray(estimate, float) - reference).max() / peak


def at_frequency(freq, values, target):
    return complex(np.interp(target, freq, values.real), np.interp(target, freq, values.imag))


def check(folder):
    folder = Path(folder)
    ac = read_table(folder / "channel_ac.txt", ["frequency", "sdd21_re", "sdd21_im", "next_re", "next_im", "fext_re", "fext_im"])
    tran = read_table(folder / "channel_pulse.txt", ["time", "source", "far"])
    freq = ac["frequency"]
    sdd21 = ac["sdd21_re"] + 1j * ac["sdd21_im"]
    near = ac["next_re"] + 1j * ac["next_im"]
    far = ac["fext_re"] + 1j * ac["fext_im"]
    estimate = pulse_response(freq, sdd21, tran["time"], tran["source"])
    peak = np.argmax(tran["far"])
    half = tran["far"][peak] / 2
    rising = np.argmax(tran["far"] > half)
    source_half = np.argmax(tran["source"] > tran["source"].max() / 2)
    return {
        "channel_loss_db_1ghz": -20 * np.log10(abs(at_frequency(freq, sdd21, 1e9))),
        "channel_pulse_error_pct": pulse_error_pct(tran["far"], estimate),
        "channel_pulse_peak_mv": 1e3 * tran["far"][peak],
        "channel_delay_ps": 1e12 * (tran["time"][rising] - tran["time"][source_half]),
        "channel_next_db_1ghz": 20 * np.log10(abs(at_frequency(freq, near, 1e9))),
        "channel_fext_db_1ghz": 20 * np.log10(abs(at_frequency(freq, far, 1e9))),
    }


def plot(path, four, folder=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(20e9), 120)
    sdd21 = four.sdd21(freq)
    near, far = four.crosstalk(freq)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    axis.semilogx(freq / 1e9, 20 * np.log10(abs(sdd21)), label="SDD21")
    axis.semilogx(freq / 1e9, 20 * np.log10(abs(near)), label="NEXT")
    axis.semilogx(freq / 1e9, 20 * np.log10(abs(far) + 1e-12), label="FEXT")
    if folder is not None:
        ac = read_table(Path(folder) / "channel_ac.txt", ["frequency", "sdd21_re", "sdd21_im"])
        pick = np.unique(np.geomspace(1, len(ac["frequency"]), 40).astype(int) - 1)
        points = np.abs(ac["sdd21_re"] + 1j * ac["sdd21_im"])[pick]
        axis.semilogx(ac["frequency"][pick] / 1e9, 20 * np.log10(points), ".", markersize=3, label="ngspice")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_ylim(-80, 2)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"{LENGTH_MM:g} mm stripline, differential, 100 ohm reference", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", help="write the channel4 and channel2 subcircuits")
    parser.add_argument("--check", metavar="RUNFOLDER", help="figures from a bench/channel.sp run folder")
    parser.add_argument("--plot", help="PNG of SDD21 loss and crosstalk")
    args = parser.parse_args(argv)

    four = fit(4) if args.spice or args.plot else None
    if args.spice:
        two = fit(2)
        Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
        Path(args.spice).write_text(netlist(four, two))
        near, far = four.crosstalk(np.array([1e9]))
        print(f"channel_model_loss_db_1ghz = {loss_db(four):.4f}")
        print(f"channel2_model_loss_db_1ghz = {loss_db(two):.4f}")
        print(f"channel_model_zdiff_ohm = {four.zdiff():.2f}")
        print(f"channel2_model_zdiff_ohm = {two.zdiff():.2f}")
        print(f"channel_model_zdiff_1ghz_ohm = {abs(four.zdiff_at(1e9)):.2f}")
        print(f"channel_model_zdiff_10ghz_ohm = {abs(four.zdiff_at(10e9)):.2f}")
        print(f"channel_model_rdc_ohm = {four.rdc * LENGTH_MM:.2f}")
        print(f"channel_model_next_db_1ghz = {20 * np.log10(abs(near[0])):.2f}")
        print(f"channel_model_fext_db_1ghz = {20 * np.log10(abs(far[0])):.2f}")
    if args.check:
        try:
            found = check(args.check)
        except (OSError, ValueError) as error:
            print(f"FAILED: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.4g}")
    if args.plot:
        plot(args.plot, four, args.check)
    return 0


if __name__ == "__main__":
    sys.exit(main())
