import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from autswing.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
LANE_EYE = ROOT / "build" / "model" / "Vlane_eye"
LANE_CHECK = ROOT / "build" / "model" / "Vlane_check"
UI = 500.0
TARGET = 1e-12


def gaussian_inverse(rate):
    """x with Q(x) = RATE, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


PARAMETERS = {
    "ui_ps": UI,
    "pulse_step_ps": 1,
    "v_idle_mv": 0,
    "v_sat_mv": 1e6,
    "preamp_gain": 2.6,
    "preamp_pole_ghz": 2.2,
    "noise_mv": 0,
    "jitter_ps": 0,
    "trim_step_mv": 4.3,
    "aperture_ps": 40,
    "hysteresis_mv": 0,
    "clock_even_ps": 920,
    "clock_odd_ps": 926,
    "aggressor_phase_ps": 0,
    "delay_codes_per_ui": 36.7,
    "odd_launch_ps": 0,
    "rise_fall_ps": 0,
    "quick_edge_ps": 0,
}


def model_folder(folder, pulse, xtalk=(0.0, 0.0), **changes):
    folder.mkdir(parents=True, exist_ok=True)
    parameters = dict(PARAMETERS, **changes)
    (folder / "params.txt").write_text("".join(f"{name} {value}\n" for name, value in parameters.items()))
    (folder / "pulse.txt").write_text("".join(f"{value}\n" for value in pulse))
    (folder / "xtalk.txt").write_text("".join(f"{value}\n" for value in xtalk))
    (folder / "delay.txt").write_text("".join(f"{13.6 * code}\n" for code in range(64)))
    return folder


def rectangle(height):
    return [height] * int(UI) + [0.0] * 100


def trapezoid(height, ramp):
    rising = [height * k / ramp for k in range(ramp)]
    falling = [height * (1 - k / ramp) for k in range(ramp)]
    return rising + [height] * (int(UI) - ramp) + falling + [0.0] * 100


def run_eye(folder, *extra):
    if not LANE_EYE.exists():
        pytest.fail(f"{LANE_EYE} is not built")
    result = subprocess.run([str(LANE_EYE), f"+model_dir={folder}", *extra, "+verilator+quiet"],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return result, figures


def eye_width(folder, *extra):
    result, figures = run_eye(folder, *extra)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures["eye_width_1e12_ui"]


# WAVEFORM AND EYE OF KNOWN PULSES
def test_rectangle_gives_a_full_eye_and_levels_at_the_height(tmp_path):
    height = 100.0
    folder = model_folder(tmp_path / "model", rectangle(height))
    bits = prbs(7, 254)
    (tmp_path / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    (tmp_path / "aggressor.txt").write_text("".join(f"{bit}\n" for bit in prbs(15, 300, seed=0x2A5F)))
    result, figures = run_eye(folder, f"+bits={tmp_path / 'bits.txt'}", f"+aggressor={tmp_path / 'aggressor.txt'}",
                              f"+wave={tmp_path / 'wave.txt'}", f"+bathtub={tmp_path / 'bathtub.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert 0.995 <= figures["eye_width_1e12_ui"] <= 1.0
    assert figures["model_noise_mv"] == 0 and figures["model_jitter_ps"] == 0

    wave = np.loadtxt(tmp_path / "wave.txt")
    time_ps = np.round(wave[:, 0] * 1e12, 3)
    assert np.allclose(np.diff(time_ps), 5.0)
    level = wave[time_ps < len(bits) * UI, 1] * 1e3
    expected = np.array([height if bits[int(t // UI)] else -height for t in time_ps[time_ps < len(bits) * UI]])
    assert np.allclose(level, expected, atol=1e-6)

    bathtub = np.loadtxt(tmp_path / "bathtub.txt")
    assert bathtub.shape[1] == 2
    assert bathtub[:, 1].min() <= TARGET
    assert np.all((bathtub[:, 1] >= 0) & (bathtub[:, 1] <= 1))


def test_jitter_closes_a_rectangle_as_its_gaussian_tails(tmp_path):
    jitter = 5.0
    folder = model_folder(tmp_path, rectangle(100.0), jitter_ps=jitter)
    expected = 1 - 2 * jitter * gaussian_inverse(2 * TARGET) / UI
    assert eye_width(folder) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("noise", [4.0, 8.0])
def test_noise_closes_a_trapezoid_as_computed_by_hand(tmp_path, noise):
    height, ramp = 100.0, 100
    folder = model_folder(tmp_path, trapezoid(height, ramp), noise_mv=noise)
    # on the ramp the previous bit's tail adds height less the cursor: error 0.5 Q((2m - H) / noise)
    expected = (UI - ramp * gaussian_inverse(2 * TARGET) * noise / height) / UI
    assert eye_width(folder) == pytest.approx(expected, abs=0.002)


def test_doubling_the_noise_narrows_the_eye(tmp_path):
    pulse = trapezoid(100.0, 100)
    single = eye_width(model_folder(tmp_path / "single", pulse, noise_mv=5.0, jitter_ps=2.0))
    double = eye_width(model_folder(tmp_path / "double", pulse, noise_mv=10.0, jitter_ps=2.0))
    assert double < single - 0.02


# DATA EDGE SHIFTS
def waveform_width(tmp_path, folder, bits):
    """Eye width in UI of the model's waveform: the UI less the spread of its zero crossings,
    each taken from the nearest launching edge."""
    (tmp_path / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    (tmp_path / "aggressor.txt").write_text("".join(f"{bit}\n" for bit in prbs(15, len(bits) + 64, seed=0x2A5F)))
    result, _ = run_eye(folder, f"+bits={tmp_path / 'bits.txt'}", f"+aggressor={tmp_path / 'aggressor.txt'}",
                        f"+wave={tmp_path / 'wave.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    wave = np.loadtxt(tmp_path / "wave.txt")
    time_ps = wave[:, 0] * 1e12
    keep = (time_ps > 8 * UI) & (time_ps < (len(bits) - 2) * UI)
    time_ps, level = time_ps[keep], wave[keep, 1]
    index = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    crossing = time_ps[index] + 5.0 * level[index] / (level[index] - level[index + 1])
    deviation = (crossing + UI / 2) % UI - UI / 2
    return (UI - np.ptp(deviation)) / UI


@pytest.mark.parametrize("shifts", [
    {"odd_launch_ps": 30.0}, {"odd_launch_ps": -20.0}, {"rise_fall_ps": -26.0}, {"quick_edge_ps": -21.0},
    {"odd_launch_ps": 10.0, "rise_fall_ps": 24.0, "quick_edge_ps": -16.0},
])
def test_edge_shifts_narrow_a_rectangle_by_their_sum(tmp_path, shifts):
    spread = abs(shifts.get("odd_launch_ps", 0)) + abs(shifts.get("rise_fall_ps", 0)) + abs(shifts.get("quick_edge_ps", 0))
    folder = model_folder(tmp_path / "model", rectangle(100.0), **shifts)
    assert eye_width(folder) == pytest.approx(1 - spread / UI, abs=0.003)
    assert waveform_width(tmp_path, folder, prbs(7, 254)) == pytest.approx(1 - spread / UI, abs=0.003)


def test_edge_shifts_place_each_edge(tmp_path):
    # 0 0 1 1 0 1 0 0: rising edge into bit 2 (even), falling into bit 4 (even), rising into bit 5
    # (odd, one UI after an edge) and falling into bit 6 (even, one UI after an edge)
    odd, rise_fall, quick = 30.0, -20.0, -12.0
    folder = model_folder(tmp_path / "model", rectangle(100.0), odd_launch_ps=odd, rise_fall_ps=rise_fall,
                          quick_edge_ps=quick)
    bits = [0, 0, 1, 1, 0, 1, 0, 0] * 2
    (tmp_path / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    (tmp_path / "aggressor.txt").write_text("0\n" * len(bits))
    result, _ = run_eye(folder, f"+bits={tmp_path / 'bits.txt'}", f"+aggressor={tmp_path / 'aggressor.txt'}",
                        f"+wave={tmp_path / 'wave.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    wave = np.loadtxt(tmp_path / "wave.txt")
    time_ps, level = wave[:, 0] * 1e12, wave[:, 1]
    index = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    found = time_ps[index + 1][:4]
    expected = [2 * UI + rise_fall / 2, 4 * UI - rise_fall / 2, 5 * UI + odd + rise_fall / 2 + quick,
                6 * UI - rise_fall / 2 + quick]
    assert found == pytest.approx(expected, abs=5.0)


def test_edge_shifts_keep_the_levels_of_long_runs(tmp_path):
    folder = model_folder(tmp_path / "model", trapezoid(100.0, 100), odd_launch_ps=15.0, rise_fall_ps=-26.0,
                          quick_edge_ps=-21.0)
    bits = prbs(7, 254)
    (tmp_path / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    (tmp_path / "aggressor.txt").write_text("0\n" * len(bits))
    result, _ = run_eye(folder, f"+bits={tmp_path / 'bits.txt'}", f"+aggressor={tmp_path / 'aggressor.txt'}",
                        f"+wave={tmp_path / 'wave.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    wave = np.loadtxt(tmp_path / "wave.txt")
    time_ps, level = wave[:, 0] * 1e12, wave[:, 1] * 1e3
    for k in range(8, len(bits) - 2):
        if bits[k - 1] == bits[k] == bits[k + 1]:
            middle = np.interp((k + 0.5) * UI, time_ps, level)
            assert middle == pytest.approx(100.0 if bits[k] else -100.0, abs=1e-6)


def test_edge_shifts_beyond_half_a_ui_fail(tmp_path):
    folder = model_folder(tmp_path, rectangle(100.0), odd_launch_ps=200.0, rise_fall_ps=120.0)
    result, figures = run_eye(folder)
    assert result.returncode != 0
    assert "eye_width_1e12_ui" not in figures


def test_nominal_parameters_state_their_noise_and_jitter():
    if not LANE_EYE.exists():
        pytest.fail(f"{LANE_EYE} is not built")
    result = subprocess.run([str(LANE_EYE), "+verilator+quiet"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "model_noise_mv = 1" in result.stdout
    assert "model_jitter_ps = 2" in result.stdout
    assert "estimate" in result.stdout
    width = float(result.stdout.split("eye_width_1e12_ui = ")[1].split()[0])
    assert 0.5 < width < 1.0


# INPUTS THAT MUST STOP THE MODEL
@pytest.mark.parametrize("fault", ["no_xtalk", "no_delay", "no_noise_name", "no_rise_fall_name", "bad_number",
                                   "short_delay", "two_numbers"])
def test_bad_model_folder_fails(tmp_path, fault):
    folder = model_folder(tmp_path, rectangle(100.0))
    if fault == "no_xtalk":
        (folder / "xtalk.txt").unlink()
    elif fault == "no_delay":
        (folder / "delay.txt").unlink()
    elif fault == "no_noise_name":
        text = (folder / "params.txt").read_text()
        (folder / "params.txt").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("noise_mv")))
    elif fault == "no_rise_fall_name":
        text = (folder / "params.txt").read_text()
        (folder / "params.txt").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("rise_fall_ps")))
    elif fault == "bad_number":
        text = (folder / "params.txt").read_text()
        (folder / "params.txt").write_text(text.replace("jitter_ps 0", "jitter_ps 2ps"))
    elif fault == "short_delay":
        (folder / "delay.txt").write_text("".join(f"{13.6 * code}\n" for code in range(63)))
    elif fault == "two_numbers":
        (folder / "pulse.txt").write_text("1.0 2.0\n" * 600)
    result, figures = run_eye(folder)
    assert result.returncode != 0
    assert "eye_width_1e12_ui" not in figures


def test_waveform_without_aggressor_bits_fails(tmp_path):
    folder = model_folder(tmp_path / "model", rectangle(100.0))
    (tmp_path / "bits.txt").write_text("1\n0\n" * 20)
    result, _ = run_eye(folder, f"+bits={tmp_path / 'bits.txt'}", f"+wave={tmp_path / 'wave.txt'}")
    assert result.returncode != 0


# LANE MODEL
def test_lane_model_bench():
    if not LANE_CHECK.exists():
        pytest.fail(f"{LANE_CHECK} is not built")
    result = subprocess.run([str(LANE_CHECK), "+verilator+quiet"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    checks = [line for line in lines if line.startswith("check ")]
    assert "failures = 0" in lines
    assert f"cases = {len(checks)}" in lines
    assert len(checks) >= 13 and all(line.endswith(" pass") for line in checks)
