import numpy as np
import pytest

from autswing import channel

STEP = 10e6
FREQ = np.arange(1, 2001) * STEP  # 10 MHz to 20 GHz, as the bench sweeps


def trapezoid(start=100e-12, edge=30e-12, flat=470e-12, amplitude=1.0, stop=4e-9, dt=1e-12):
    time = np.arange(0, stop, dt)
    corners = [0, start, start + edge, start + edge + flat, start + 2 * edge + flat, stop]
    return time, np.interp(time, corners, [0, 0, amplitude, amplitude, 0, 0])


def low_pass(source, time, corner):
    """First-order low-pass of SOURCE by direct convolution in time."""
    dt = time[1] - time[0]
    tau = 1 / (2 * np.pi * corner)
    return np.convolve(source, np.exp(-time / tau) / tau * dt)[: len(time)]


# PULSE FROM SDD21
def test_delay_and_gain_come_through():
    time, source = trapezoid()
    delay, corner = 200e-12, 3e9
    sdd21 = 2 * 0.6 * np.exp(-2j * np.pi * FREQ * delay) / (1 + 1j * FREQ / corner)
    response = channel.pulse_response(FREQ, sdd21, time, source)
    expected = 0.6 * np.interp(time - delay, time, low_pass(source, time, corner), left=0)
    assert response.max() == pytest.approx(expected.max(), rel=0.02)
    assert time[np.argmax(response > 0.3)] == pytest.approx(time[np.argmax(expected > 0.3)], abs=3e-12)
    assert channel.pulse_error_pct(expected, response) < 2


def test_low_pass_matches_time_domain_convolution():
    time, source = trapezoid()
    corner = 2e9
    response = channel.pulse_response(FREQ, 2 / (1 + 1j * FREQ / corner), time, source)
    assert channel.pulse_error_pct(low_pass(source, time, corner), response) < 2


def test_inverted_channel_gives_negative_pulse():
    time, source = trapezoid()
    corner = 3e9
    response = channel.pulse_response(FREQ, -2 / (1 + 1j * FREQ / corner), time, source)
    expected = low_pass(source, time, corner)
    assert response.min() == pytest.approx(-expected.max(), rel=0.02)
    assert channel.pulse_error_pct(expected, response) > 150


def test_uneven_grid_is_refused():
    time, source = trapezoid()
    freq = np.logspace(7, np.log10(20e9), 200)
    with pytest.raises(ValueError):
        channel.pulse_response(freq, np.ones_like(freq, complex), time, source)


# ERROR FIGURE
def test_error_figure():
    time, source = trapezoid()
    assert channel.pulse_error_pct(source, source) == 0
    assert channel.pulse_error_pct(source, 2 * source) == pytest.approx(100)
    assert channel.pulse_error_pct(source, -source) == pytest.approx(200)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(np.zeros(10), np.ones(10))


# RUN FOLDER FILES
def write_ac(path, rows=FREQ[:50]):
    lines = [" frequency sdd21_re sdd21_im next_re next_im fext_re fext_im"]
    lines += [f" {f:.8e} 0.5 -0.1 1e-3 0 1e-4 0" for f in rows]
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    write_ac(tmp_path / "channel_ac.txt")
    with pytest.raises(FileNotFoundError):
        channel.check(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_ac(tmp_path / "channel_ac.txt")
    (tmp_path / "channel_pulse.txt").write_text(" time source far\n 0 0 0\n 1e-12 0.5 nan?\n")
    with pytest.raises(ValueError):
        channel.check(tmp_path)


def test_missing_column_fails(tmp_path):
    write_ac(tmp_path / "channel_ac.txt")
    (tmp_path / "channel_pulse.txt").write_text(" time source\n 0 0\n 1e-12 0.5\n")
    with pytest.raises(ValueError):
        channel.check(tmp_path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time source far\n 0 0 0\n 1e-12 0.5\n")
    with pytest.raises(ValueError):
        channel.read_table(path, ["time", "far"])


# FITTED LADDER
def test_fitted_loss_and_impedance():
    ladder = channel.fit(4)
    assert channel.loss_db(ladder) == pytest.approx(channel.LOSS_TARGET_DB, abs=0.01)
    assert ladder.zdiff() == pytest.approx(100, abs=0.5)
    near, far = ladder.crosstalk(np.array([1e9]))
    assert abs(far[0]) < abs(near[0])
