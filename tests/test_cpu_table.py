import pytest

from medrx import cpu_table


def test_command_bench_figure():
    assert cpu_table.run_seconds("cpu_lane_s = 700.0\ncpu_total_s = 812.5\n") == (812.5, "cpu_total_s")


def test_deck_figure():
    text = "boost_min_db = 2.9\nTotal elapsed time (seconds) = 41.25 \n"
    assert cpu_table.run_seconds(text) == (41.25, "ngspice elapsed")


def test_no_figure():
    assert cpu_table.run_seconds("cpu_lane_s = 700\n") is None


def test_table(tmp_path):
    runs = [("lane/slow", "command.log", "cpu_total_s = 90\n"), ("lane/typical", "command.log", "cpu_total_s = 30\n"),
            ("lane/fast", "command.log", "nothing\n"), ("ctle/typical", "run.log", "Total elapsed time (seconds) = 4.5 \n")]
    for run, name, text in runs:
        folder = tmp_path / "spec" / run
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    rows = {name: seconds for name, seconds, _ in cpu_table.table(tmp_path)}
    assert rows == {"spec/lane/fast": None, "spec/lane/slow": 90.0, "spec/lane/typical": 30.0, "spec/ctle/typical": 4.5}


def test_missing_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_table.table(tmp_path / "absent")


def test_empty_folder(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.table(tmp_path)
