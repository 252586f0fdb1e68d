"""Runs of the real-number model at a bench's corner: training of eight lanes, eye and waveform."""

import re
import subprocess
from pathlib import Path

import numpy as np

from .corners import ROOT
from .measure import MeasureError

TRAINING = ROOT / "build" / "logic" / "Vtb_autswing"
LANE_EYE = ROOT / "build" / "model" / "Vlane_eye"
TIMEOUT = 1800
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TRAINING_FIGURES = ("training_cycles", "lane0_trim_even", "lane0_trim_odd", "lane0_delay_code")
EYE_FIGURES = ("eye_width_1e12_ui", "eye_centre_ps", "model_noise_mv", "model_jitter_ps")


class ModelRunError(MeasureError):
    pass


def simulate(binary, arguments, folder, log_name):
    """Printed figures of one model binary; a missing binary, a crash or a time-out fails."""
    if not binary.is_file():
        raise ModelRunError(f"{binary.relative_to(ROOT)} is missing: make model builds it")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(
            [str(binary), "+verilator+quiet", *arguments], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT
        )
    except subprocess.TimeoutExpired as error:
        raise ModelRunError(f"{binary.name} ran past {TIMEOUT} s") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelRunError(f"{binary.name} exited with {result.returncode}, see {folder / log_name}")
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def required(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelRunError(f"{what} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


# TRAINING OF EIGHT LANES
def train(model_dir, ui_codes):
    """The real logic closing its loops around eight model lanes with the corner's parameters."""
    model_dir = Path(model_dir).resolve()
    found = simulate(
        TRAINING, ["+case=train", f"+model_dir={model_dir}", f"+ui_codes={ui_codes}"], Path(model_dir), "training.log"
    )
    figures = required(found, TRAINING_FIGURES, "the training run")
    log = (Path(model_dir) / "training.log").read_text()
    figures["training_case_passed"] = 1.0 if re.search(r"^case train pass$", log, re.MULTILINE) else 0.0
    return figures


# STATISTICAL EYE AND WAVEFORM
def statistical_eye(model_dir):
    model_dir = Path(model_dir).resolve()
    found = simulate(LANE_EYE, [f"+model_dir={model_dir}", "+bathtub=bathtub.txt"], Path(model_dir), "eye.log")
    return required(found, EYE_FIGURES, "the statistical eye")


def waveform(model_dir, bits, aggressor, first_launch):
    """Noiseless slicer-input waveform of the model for BITS, on the transistor lane's time axis:
    the first bit leaves at FIRST_LAUNCH and the aggressor's bits are those of the same instants."""
    folder = Path(model_dir).resolve()
    (folder / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    (folder / "aggressor.txt").write_text("".join(f"{bit}\n" for bit in aggressor))
    simulate(
        LANE_EYE, ["+bits=bits.txt", "+aggressor=aggressor.txt", "+wave=wave.txt", f"+model_dir={folder}"],
        folder, "wave.log",
    )
    try:
        table = np.loadtxt(folder / "wave.txt", comments="#", ndmin=2)
    except ValueError as error:
        raise ModelRunError(f"model waveform unreadable: {error}") from error
    if table.shape[0] < 16 or table.shape[1] != 2:
        raise ModelRunError("model waveform holds too few points or columns")
    return table[:, 0] + first_launch, table[:, 1]
