"""Tests of the start-up measurement (benches/measure.py start-up functions, benches/startup_post.py).

Inputs are in tests/cases/startup_*, written by tests/cases/make_startup_cases.py, whose docstring
gives the known answers. Each is tight enough to catch an off-by-one clock, a swapped rail, a margin
doubled or halved, and a worst taken the wrong way; every missing or garbled input must fail.
"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")

import measure as m  # noqa: E402
import startup_post  # noqa: E402


# ---- library functions on small known inputs ----

def test_clock_samples_read_late_in_p2():
    # a value that changes at n + 0.9 us is read new, one that changes at n + 1.0 us old
    t = [0.0, 0.9e-6, 0.901e-6, 1.9e-6, 1.901e-6, 3e-6]
    y = [0.0, 0.0, 1.0, 1.0, 2.0, 2.0]
    assert m.clock_samples(t, y, 0, 2) == pytest.approx([1.0, 2.0])
    t2 = [0.0, 1.0e-6, 1.001e-6, 3e-6]
    y2 = [0.0, 0.0, 1.0, 1.0]
    assert m.clock_samples(t2, y2, 0, 2) == pytest.approx([0.0, 1.0])


def test_clock_samples_outside_record_fails():
    with pytest.raises(m.MeasureError):
        m.clock_samples([0.0, 2e-6], [0.0, 0.0], 1, 2)
    with pytest.raises(m.MeasureError):
        m.clock_samples([0.0, 2e-6], [0.0, 0.0], 0, 0)


def test_steady_band():
    assert m.steady_band([-0.2, 0.1, 0.0], 0.05) == pytest.approx((-0.25, 0.15))
    for bad in (-0.01, float("nan")):
        with pytest.raises(m.MeasureError):
            m.steady_band([0.0], bad)
    with pytest.raises(m.MeasureError):
        m.steady_band([], 0.01)


def test_first_steady_needs_every_series_to_stay():
    bands = {"a": (0.0, 1.0), "b": (0.0, 1.0)}
    # a is in from index 1, b from index 3; a leaves again at index 2 and comes back
    series = {"a": [5, 0.5, 5, 0.5, 0.5], "b": [5, 5, 5, 0.5, 0.5]}
    assert m.first_steady(series, bands) == 3
    assert m.first_steady({"a": [0.5, 0.5]}, {"a": (0.0, 1.0)}) == 0
    assert m.first_steady({"a": [0.5, 5]}, {"a": (0.0, 1.0)}) == 2


def test_first_steady_bad_inputs_fail():
    with pytest.raises(m.MeasureError):
        m.first_steady({"a": [0.0], "b": [0.0, 0.0]}, {"a": (0, 1), "b": (0, 1)})
    with pytest.raises(m.MeasureError):
        m.first_steady({"a": [0.0]}, {})
    with pytest.raises(m.MeasureError):
        m.first_steady({}, {})


def test_clocks_to_steady_band_must_fit():
    t = [0.0, 100e-6]
    y = [0.0, 0.0]
    with pytest.raises(m.MeasureError):
        m.clocks_to_steady(t, {"x": y}, {"x": 0.01}, 16, 40, 25)
    with pytest.raises(m.MeasureError):
        m.clocks_to_steady(t, {"x": y}, {}, 16, 40, 8)


# ---- the post script on the generated records ----

def figures(case, tmp_path):
    run = tmp_path / case
    shutil.copytree(os.path.join(CASES, case), run)
    out, _ = startup_post.figures(str(run))
    return out


def test_vdd_slower(tmp_path):
    out = figures("startup_vdd_slow", tmp_path)
    assert out["clocks_from_vdd"] == 8
    assert out["clocks_from_gnd"] == 4
    assert out["clocks_to_steady"] == 8


def test_gnd_slower(tmp_path):
    out = figures("startup_gnd_slow", tmp_path)
    assert out["clocks_from_vdd"] == 3
    assert out["clocks_from_gnd"] == 11
    assert out["clocks_to_steady"] == 11


def test_margin_edges(tmp_path):
    # x2 90 mV outside the range (inside the 100 mV margin) is steady; x1 110 mV outside is not
    out = figures("startup_margin", tmp_path)
    assert out["clocks_from_vdd"] == 2
    assert out["clocks_from_gnd"] == 1
    assert out["clocks_to_steady"] == 2


@pytest.mark.parametrize("case", ["startup_late", "startup_stuck", "startup_swapped", "startup_garbled",
                                  "startup_truncated", "startup_missing", "startup_no_vdda"])
def test_bad_records_fail(case, tmp_path):
    with pytest.raises(m.MeasureError):
        figures(case, tmp_path)


def run_post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "startup_post.py")], env=env,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "startup_gnd_slow"), run)
    r = run_post(run)
    assert r.returncode == 0, r.stderr
    assert "clocks_from_vdd = 3\n" in r.stdout
    assert "clocks_from_gnd = 11\n" in r.stdout
    assert "clocks_to_steady = 11\n" in r.stdout
    assert "steady from clock 26" in (run / "startup_detail.txt").read_text()


@pytest.mark.parametrize("case", ["startup_swapped", "startup_missing", "startup_garbled", "startup_late"])
def test_post_exits_non_zero(case, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, case), run)
    r = run_post(run)
    assert r.returncode != 0
    assert "=" not in r.stdout


def test_post_without_run_dir_fails(tmp_path):
    r = run_post(tmp_path / "no_such_folder")
    assert r.returncode != 0
    assert "=" not in r.stdout
