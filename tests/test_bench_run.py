"""Jobs run side by side: one folder each, results by name, every job ended before an error is raised."""

import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from bench_run import BenchError, log, side_by_side  # noqa: E402


def corner_at(folder):
    return SimpleNamespace(folder=folder, vdd=1.8, name="tt")


def test_results_by_name_each_in_its_own_folder(tmp_path):
    corner = corner_at(tmp_path)

    def job(value):
        def run(place):
            (place.folder / "out.txt").write_text(str(value))
            return value, place.folder
        return run

    done = side_by_side(corner, {"a": job(1), "b": job(2)})
    assert done["a"] == (1, tmp_path / "a")
    assert done["b"] == (2, tmp_path / "b")
    assert (tmp_path / "a" / "out.txt").read_text() == "1"
    assert (tmp_path / "b" / "out.txt").read_text() == "2"
    # the corner given keeps its own folder
    assert corner.folder == tmp_path


def test_jobs_run_at_once(tmp_path):
    # each job waits for the other, which only ends if both run at the same time
    barrier = threading.Barrier(2, timeout=10)
    done = side_by_side(corner_at(tmp_path), {"a": lambda place: barrier.wait() is not None,
                                               "b": lambda place: barrier.wait() is not None})
    assert done == {"a": True, "b": True}


def test_first_error_in_order_after_every_job_ended(tmp_path):
    ended = []

    def slow(place):
        time.sleep(0.2)
        ended.append("slow")
        return 0

    def failing(name):
        def run(place):
            raise BenchError(f"{name} failed")
        return run

    with pytest.raises(BenchError, match="first failed"):
        side_by_side(corner_at(tmp_path), {"first": failing("first"), "slow": slow, "second": failing("second")})
    assert ended == ["slow"]
    with pytest.raises(BenchError, match="second failed"):
        side_by_side(corner_at(tmp_path), {"slow": slow, "second": failing("second"), "first": failing("first")})


def test_log_lines_name_their_job(tmp_path, capsys):
    side_by_side(corner_at(tmp_path), {"low": lambda place: log("inside")})
    log("outside")
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["[low] inside", "outside"]


def test_no_jobs_fails(tmp_path):
    with pytest.raises(BenchError):
        side_by_side(corner_at(tmp_path), {})


def test_lines_of_jobs_side_by_side_stay_whole(tmp_path, capsys):
    def many(name):
        def run(place):
            for k in range(300):
                log(f"{name} line {k}")
        return run

    side_by_side(corner_at(tmp_path), {"a": many("a"), "b": many("b"), "c": many("c")})
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 900
    for line in lines:
        name = line[1]
        assert line.startswith(f"[{name}] {name} line ")
