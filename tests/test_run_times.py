# ==============================================================================
# test_run_times.py   bench times of a sign-off run folder
# ==============================================================================

import os

import pytest

import run_times


def written(path, text, at):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (at, at))


def test_wall_is_first_to_last_file_and_cpu_is_printed(tmp_path):
    written(tmp_path / "header.spice", "* tt\n", 1000.0)
    written(tmp_path / "command.log", "x = 1\n# cpu_s 12.5\n# cpu_s 40.0\n", 1130.0)
    written(tmp_path / "run" / "deck.log", "", 1100.0)
    assert run_times.run_time(tmp_path) == (130.0, 40.0)


def test_plain_deck_has_no_cpu_line(tmp_path):
    written(tmp_path / "deck.log", "", 1045.0)
    written(tmp_path / "header.spice", "", 1000.0)
    assert run_times.run_time(tmp_path) == (45.0, None)


def test_benches_add_their_runs(tmp_path):
    for corner, start, stop in (("tt", 0.0, 30.0), ("ss", 100.0, 150.0)):
        written(tmp_path / "lane" / "spec" / "model" / corner / "header.spice", "", start)
        written(tmp_path / "lane" / "spec" / "model" / corner / "command.log", f"# cpu_s {stop}\n", stop)
        written(tmp_path / "lane" / "spec" / "cdr" / corner / "header.spice", "", start)
        written(tmp_path / "lane" / "spec" / "cdr" / corner / "cdr.log", "", start + 7)
    table = run_times.bench_times(tmp_path)
    assert table[("lane", "model")] == [2, 80.0, 180.0]
    assert table[("lane", "cdr")] == [2, 14.0, None]


@pytest.mark.parametrize("log", ["x = 1\n", "# cpu_s many\n"])
def test_command_without_a_cpu_figure_fails(tmp_path, log):
    written(tmp_path / "command.log", log, 10.0)
    with pytest.raises(run_times.TimesError):
        run_times.run_time(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(run_times.TimesError):
        run_times.bench_times(tmp_path)
