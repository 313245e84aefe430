import os

import pytest

from benches import run_times


def make_run(folder, seconds, log="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (1000.0, 1000.0))
    os.utime(folder / log, (1000.0 + seconds, 1000.0 + seconds))


def test_core_seconds_and_longest_run(tmp_path):
    make_run(tmp_path / "ac/tt", 20)
    make_run(tmp_path / "ac/ss_hot", 35)
    make_run(tmp_path / "model/tt", 150, log="command.log")
    make_run(tmp_path / "testmode/tt/sample_3", 400)
    (tmp_path / "ac/tt/post.log.cmd").write_text("python3 benches/ac_post.py\n")
    times = run_times.bench_times(tmp_path)
    assert times["ac"] == (2, 55.0, 35.0)
    assert times["model"] == (1, 150.0, 150.0)
    assert times["testmode"] == (1, 400.0, 400.0)


def test_order_of_runs_does_not_pick_the_longest(tmp_path):
    make_run(tmp_path / "ac/a", 35)
    make_run(tmp_path / "ac/b", 20)
    assert run_times.bench_times(tmp_path)["ac"][2] == 35.0


def test_missing_log_or_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folder"):
        run_times.bench_times(tmp_path / "nothing")
    (tmp_path / "ac/tt").mkdir(parents=True)
    (tmp_path / "ac/tt/run.log.cmd").write_text("x")
    with pytest.raises(SystemExit, match="no run.log"):
        run_times.bench_times(tmp_path)


def test_empty_run_fails(tmp_path):
    (tmp_path / "ac").mkdir()
    with pytest.raises(SystemExit, match="no runs"):
        run_times.bench_times(tmp_path)
