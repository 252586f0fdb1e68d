import pytest

from autswing import cputime


def log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_samples_add_up_by_bench_and_corner(tmp_path):
    spec = tmp_path / "spec"
    log(spec / "offset" / "tt_25C_1v80_sample_1", "even_after_mv = 1\ncpu_s = 60\n")
    log(spec / "offset" / "tt_25C_1v80_sample_2", "cpu_s = 90\n")
    log(spec / "lane" / "ss_125C_1v71", "cpu_s = 1200\n")
    log(spec / "logic" / "tt_25C_1v80", "failures = 0\ncpu_s = 30\n")
    table = cputime.gather(tmp_path)
    assert table == {
        ("sign-off", "offset", "tt_25C_1v80"): (150.0, 2),
        ("sign-off", "lane", "ss_125C_1v71"): (1200.0, 1),
        ("sign-off", "logic", "tt_25C_1v80"): (30.0, 1),
    }
    assert cputime.gather(spec) == table
    out = tmp_path / "cpu.rst"
    cputime.write(table, "a test run", out, machine="a test CPU, 8 cores")
    text = out.read_text()
    assert "2.5" in text and "20.0" in text and "a test CPU, 8 cores" in text


def test_fault_reruns_are_counted_apart(tmp_path):
    log(tmp_path / "spec" / "blocks" / "tt_25C_1v80", "cpu_s = 600\n")
    for corner in ("tt_25C_1v80", "ss_125C_1v71", "ff_n40C_1v89"):
        log(tmp_path / "faults" / "slicer_trim_reversed" / "run" / "spec" / "blocks" / corner, "cpu_s = 300\n")
    log(tmp_path / "faults" / "clean-spec" / "run" / "spec" / "cmloop" / "tt_25C_1v80", "cpu_s = 60\n")
    table = cputime.gather(tmp_path)
    assert table[("sign-off", "blocks", "tt_25C_1v80")] == (600.0, 1)
    assert sum(seconds for (label, _, _), (seconds, _) in table.items() if label == "fault slicer_trim_reversed") == 900.0
    assert table[("clean spec for the faults", "cmloop", "tt_25C_1v80")] == (60.0, 1)
    out = tmp_path / "cpu.rst"
    cputime.write(table, "a test run", out, machine="a test CPU, 8 cores")
    text = out.read_text()
    assert "fault slicer_trim_reversed" in text and "In all 26 CPU minutes" in text


def test_a_bench_without_its_cpu_time_fails(tmp_path):
    log(tmp_path / "spec" / "blocks" / "tt_25C_1v80", "swing_mv = 79\n")
    with pytest.raises(ValueError, match="no cpu_s"):
        cputime.gather(tmp_path)
    with pytest.raises(ValueError, match="no bench"):
        cputime.gather(tmp_path / "nothing")


def test_deck_runs_are_ranked(tmp_path):
    log(tmp_path / "spec" / "blocks" / "tt_25C_1v80", "cpu_s = 100\n")
    for corner, seconds in (("tt_25C_1v80", 30), ("ss_125C_1v71", 90)):
        run = tmp_path / "spec" / "margins" / corner / "deser60"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"deser_errors = 0\nngspice cpu {seconds}.00 s\n")
    decks = cputime.gather_decks(tmp_path)
    assert decks == {("sign-off", "margins", "deser60"): 120.0}
    out = tmp_path / "cpu.rst"
    cputime.write(cputime.gather(tmp_path), "a test run", out, decks, machine="a test CPU, 8 cores")
    assert "deser60" in out.read_text() and "2.0" in out.read_text()


def test_host_names_the_cpu_and_its_cores(tmp_path):
    info = tmp_path / "cpuinfo"
    info.write_text("processor\t: 0\nmodel name\t: Some CPU 1234\n\nprocessor\t: 1\nmodel name\t: Some CPU 1234\n")
    assert cputime.host(info) == "Some CPU 1234, 2 cores"
    info.write_text("processor\t: 0\n")
    with pytest.raises(ValueError, match="names no CPU model"):
        cputime.host(info)
