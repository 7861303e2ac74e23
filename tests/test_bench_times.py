"""Tests of tools/bench_times.py on run folders whose file times are set by the test."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import bench_times as bt  # noqa: E402


def make_run(base, bench, run, start, end, post_end=None):
    d = base / "spec" / bench / run
    d.mkdir(parents=True)
    for name, t in (("run.log.cmd", start), ("run.log", end)) + ((("post.log", post_end),) if post_end else ()):
        p = d / name
        p.write_text("x\n")
        os.utime(p, (t, t))
    return d


def test_known_times_and_longest_either_order(tmp_path):
    make_run(tmp_path, "dc_step", "tt", 1000, 1600)             # 600 s
    make_run(tmp_path, "dc_step", "ss_hot", 1000, 1900, 1960)   # 960 s, post.log last
    make_run(tmp_path, "tia_ac", "ff_cold", 50, 110)            # 60 s
    make_run(tmp_path, "tia_ac", "tt", 50, 80)                  # 30 s
    r = bt.bench_times(str(tmp_path))
    assert r["dc_step"] == {"tt": 600, "ss_hot": 960}
    assert bt.longest(r["dc_step"]) == ("ss_hot", 960)
    assert bt.longest({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert bt.longest({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert bt.longest(r["tia_ac"]) == ("ff_cold", 60)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bt.TimesError):
        bt.bench_times(str(tmp_path / "nothing"))
    assert bt.main(["bench_times.py", str(tmp_path / "nothing")]) == 1


def test_run_without_log_fails(tmp_path):
    d = tmp_path / "spec" / "dc_step" / "tt"
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("x\n")
    with pytest.raises(bt.TimesError):
        bt.bench_times(str(tmp_path))


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "dc_step").mkdir(parents=True)
    with pytest.raises(bt.TimesError):
        bt.bench_times(str(tmp_path))


def make_command_run(base, bench, run, start, end):
    d = base / "spec" / bench / run
    d.mkdir(parents=True)
    for name, t in (("command.log.cmd", start), ("command.log", end)):
        p = d / name
        p.write_text("x\n")
        os.utime(p, (t, t))
    return d


def test_command_bench_runs_are_timed(tmp_path):
    make_command_run(tmp_path, "model_cal", "tt_sample_1", 100, 130)    # 30 s
    make_command_run(tmp_path, "model_cal", "tt_sample_2", 100, 145)    # 45 s
    r = bt.bench_times(str(tmp_path))
    assert r["model_cal"] == {"tt_sample_1": 30, "tt_sample_2": 45}


def test_command_run_without_log_fails(tmp_path):
    d = tmp_path / "spec" / "model_dc" / "tt"
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("x\n")
    with pytest.raises(bt.TimesError):
        bt.bench_times(str(tmp_path))


def test_run_with_both_kinds_fails(tmp_path):
    d = make_run(tmp_path, "dc_step", "tt", 1, 2)
    (d / "command.log.cmd").write_text("x\n")
    with pytest.raises(bt.TimesError):
        bt.bench_times(str(tmp_path))


def test_core_minutes_and_sum(tmp_path, capsys):
    a, b = tmp_path / "a", tmp_path / "b"
    make_run(a, "dc_step", "tt", 0, 600)                        # 10 min
    make_command_run(a, "logic_flow", "tt", 0, 300)             # 5 min on 2 cores
    make_run(b, "ota1_ac", "tt", 0, 120)                        # 2 min
    assert bt.main(["bench_times.py", "--cores", "logic_flow=2", str(a), str(b)]) == 0
    out = capsys.readouterr().out
    assert "10.0 core-min" in out and "10.0 core-min (2 cores a run)" in out and "2.0 core-min" in out
    assert out.splitlines()[-1] == "sum 22.0 core-minutes, budget 240: within it"
    make_run(b, "startup", "tt", 0, 240 * 60)
    assert bt.main(["bench_times.py", str(a), str(b)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "sum 257.0 core-minutes, budget 240: OVER IT"


@pytest.mark.parametrize("item", ["logic_flow", "logic_flow=0", "=2", "logic_flow=two"])
def test_bad_cores_fail(tmp_path, item):
    make_run(tmp_path, "dc_step", "tt", 0, 600)
    assert bt.main(["bench_times.py", "--cores", item, str(tmp_path)]) == 1
