import pytest

from autswing import cputime


def log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_samples_add_up_by_bench_and_corner(tmp_path):
    log(tmp_path / "offset" / "tt_25C_1v80_sample_1", "even_after_mv = 1\ncpu_s = 60\n")
    log(tmp_path / "offset" / "tt_25C_1v80_sample_2", "cpu_s = 90\n")
    log(tmp_path / "lane" / "ss_125C_1v71", "cpu_s = 1200\n")
    log(tmp_path / "logic" / "tt_25C_1v80", "failures = 0\n")
    table = cputime.gather(tmp_path)
    assert table == {("offset", "tt_25C_1v80"): (150.0, 2), ("lane", "ss_125C_1v71"): (1200.0, 1)}
    out = tmp_path / "cpu.rst"
    cputime.write(table, "a test run", out)
    assert "2.5" in out.read_text() and "20.0" in out.read_text()


def test_a_bench_without_its_cpu_time_fails(tmp_path):
    log(tmp_path / "blocks" / "tt_25C_1v80", "swing_mv = 79\n")
    with pytest.raises(ValueError, match="no cpu_s"):
        cputime.gather(tmp_path)
    with pytest.raises(ValueError, match="no bench"):
        cputime.gather(tmp_path / "nothing")


def test_deck_runs_are_ranked(tmp_path):
    log(tmp_path / "blocks" / "tt_25C_1v80", "cpu_s = 100\n")
    for corner, seconds in (("tt_25C_1v80", 30), ("ss_125C_1v71", 90)):
        run = tmp_path / "blocks" / corner / "deser60"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"deser_errors = 0\nngspice cpu {seconds}.00 s\n")
    decks = cputime.gather_decks(tmp_path)
    assert decks == {("blocks", "deser60"): 120.0}
    out = tmp_path / "cpu.rst"
    cputime.write(cputime.gather(tmp_path), "a test run", out, decks)
    assert "deser60" in out.read_text() and "2.0" in out.read_text()
