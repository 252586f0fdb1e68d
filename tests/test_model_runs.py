import stat

import numpy as np
import pytest

from autswing import model_runs


def script(path, text):
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_runs, "TRAINING", model_runs.ROOT / "build" / "nothing" / "Vnone")
    with pytest.raises(model_runs.ModelRunError, match="missing"):
        model_runs.train(tmp_path, 37)


def test_training_figures_and_case(tmp_path, monkeypatch):
    binary = script(tmp_path / "Vtrain", "echo training_cycles = 8716\necho lane0_trim_even = 31\n"
                    "echo lane0_trim_odd = 33\necho lane0_delay_code = 34\necho case train pass\n")
    monkeypatch.setattr(model_runs, "TRAINING", binary)
    figures = model_runs.train(tmp_path, 37)
    assert figures == {"training_cycles": 8716, "lane0_trim_even": 31, "lane0_trim_odd": 33,
                       "lane0_delay_code": 34, "training_case_passed": 1.0}


def test_garbled_or_failing_runs_fail(tmp_path, monkeypatch):
    garbled = script(tmp_path / "Vgarbled", "echo training_cycles = many\necho lane0_trim_even = 31\n")
    monkeypatch.setattr(model_runs, "TRAINING", garbled)
    with pytest.raises(model_runs.ModelRunError, match="printed no"):
        model_runs.train(tmp_path, 37)
    crashing = script(tmp_path / "Vcrash", "echo eye_width_1e12_ui = 0.9\nexit 3\n")
    monkeypatch.setattr(model_runs, "LANE_EYE", crashing)
    with pytest.raises(model_runs.ModelRunError, match="exited with 3"):
        model_runs.statistical_eye(tmp_path)


def test_waveform_on_the_lane_time_axis(tmp_path, monkeypatch):
    binary = script(tmp_path / "Vwave", "printf '0 0.1\\n1e-12 0.2\\n' > wave.txt\n" * 1
                    + "i=2; while [ $i -lt 20 ]; do echo \"${i}e-12 0.3\" >> wave.txt; i=$((i+1)); done\n")
    monkeypatch.setattr(model_runs, "LANE_EYE", binary)
    time, value = model_runs.waveform(tmp_path, [1, 0, 1], [0, 1, 1], 4e-9)
    assert np.isclose(time[0], 4e-9) and np.isclose(time[1], 4e-9 + 1e-12)
    assert value[0] == pytest.approx(0.1)
    assert (tmp_path / "bits.txt").read_text() == "1\n0\n1\n"
