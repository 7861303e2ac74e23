"""Tests of the project's measurement code (benches/measure.py and the whole-circuit post scripts).

Known answers are built into the inputs (tests/cases/make_cases.py says how); each is tight enough
to catch a factor of 2, a swapped window, edge or sign, and every missing or garbled input must fail.
"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")

import dc_step_post  # noqa: E402
import full_scale_post  # noqa: E402
import measure as m  # noqa: E402


def pattern(p, n):
    return [int(p[i % len(p)]) for i in range(n)]


# ---- sinc2 code ----

@pytest.mark.parametrize("p, density", [("1", 1.0), ("0", 0.0), ("1000", 0.25), ("11111000", 0.625)])
def test_sinc2_constant_density(p, density):
    assert m.sinc2_code(pattern(p, 256), 64, 128) == pytest.approx(density, abs=1e-12)


def test_sinc2_triangle_weights():
    # one 1 in a window of 128 clocks (M = 64): weight 0 at the first clock, M at the middle,
    # 1 at the last; normalised by M^2. A filter read at the wrong edge or a single boxcar fails.
    def single(pos):
        bits = [0] * 128
        bits[pos] = 1
        return m.sinc2_code(bits, 0, 128)
    assert single(0) == 0.0
    assert single(127) == pytest.approx(1 / 4096)
    assert single(64) == pytest.approx(64 / 4096)
    assert single(1) == pytest.approx(1 / 4096)


def test_sinc2_window_position():
    # 0.125 density before clock 160, 0.625 after: windows 32-159 and 192-319 see one level each
    bits = pattern("10000000", 160) + pattern("11111000", 160)
    assert m.sinc2_code(bits, 32, 128) == pytest.approx(0.125)
    assert m.sinc2_code(bits, 192, 128) == pytest.approx(0.625)


@pytest.mark.parametrize("first, length", [(-1, 128), (200, 128), (0, 127), (0, 0)])
def test_sinc2_bad_window_fails(first, length):
    with pytest.raises(m.MeasureError):
        m.sinc2_code([0] * 320, first, length)


def test_sinc2_non_bit_fails():
    with pytest.raises(m.MeasureError):
        m.sinc2_code([0, 1, 2, 1], 0, 4)


# ---- errors against the ideal ----

def test_step_error_sign_and_scale():
    assert m.step_error_pct(0.1, 0.5, 0.4) == pytest.approx(0.0)
    assert m.step_error_pct(0.1, 0.504, 0.4) == pytest.approx(0.5)      # +0.004 density = +0.5 %FS
    assert m.step_error_pct(0.504, 0.1, 0.4) == pytest.approx(-100.5)   # swapped windows
    assert m.ideal_difference(10e-6, 25e3) == pytest.approx(0.4)
    assert m.ideal_difference(10e-6, 29e3) == pytest.approx(0.464)


@pytest.mark.parametrize("rt", [0.0, -25e3, float("nan")])
def test_ideal_difference_bad_rt_fails(rt):
    with pytest.raises(m.MeasureError):
        m.ideal_difference(10e-6, rt)


# ---- waveform functions ----

def test_value_at_and_window_mean():
    t = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 10.0, 10.0, 40.0]
    assert m.value_at(t, y, 0.5) == pytest.approx(5.0)
    assert m.window_mean(t, y, 1.0, 2.0) == pytest.approx(10.0)
    assert m.window_mean(t, y, 0.0, 1.0) == pytest.approx(5.0)
    assert m.window_mean(t, y, 2.0, 3.0) == pytest.approx(25.0)
    with pytest.raises(m.MeasureError):
        m.value_at(t, y, 3.5)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, y, 2.0, 1.0)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, y, -1.0, 1.0)


@pytest.mark.parametrize("y, peak", [([0.0, -0.7, 0.5], 0.7), ([0.0, 0.5, -0.7], 0.7),
                                     ([0.0, 0.7, -0.5], 0.7), ([0.0, -0.5, 0.7], 0.7)])
def test_peak_abs_either_order_and_sign(y, peak):
    assert m.peak_abs([0.0, 1.0, 2.0], y, 0.5) == pytest.approx(peak)


def test_peak_abs_ignores_before_start():
    assert m.peak_abs([0.0, 1.0, 2.0], [5.0, 0.1, -0.2], 0.5) == pytest.approx(0.2)


def test_sample_bits_reads_at_400ns():
    # B high from 300 ns to 1.5 us: read at 0.4 and 1.4 us it is 1, at 2.4 us it is 0
    t = [0.0, 300e-9, 301e-9, 1.5e-6, 1.501e-6, 3e-6]
    v = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert m.sample_bits(t, v, 3, 0.9) == [1, 1, 0]
    # B high only from 450 ns: clock 0 reads 0
    t2 = [0.0, 450e-9, 451e-9, 2e-6]
    v2 = [0.0, 0.0, 1.8, 1.8]
    assert m.sample_bits(t2, v2, 2, 0.9) == [0, 1]


# ---- readers: missing and garbled inputs fail ----

@pytest.mark.parametrize("name", ["wr_garbled.txt", "wr_short_line.txt", "wr_no_scale.txt"])
def test_garbled_wrdata_fails(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, name), ["bs"])


def test_missing_wrdata_fails():
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, "no_such_file.wr"), ["bs"])


def test_missing_column_fails():
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, "dc_step_run", "dc_step.wr"), ["bs", "x3"])


@pytest.mark.parametrize("name", ["factory_garbled.txt", "factory_no_rt.txt", "no_such_factory.txt"])
def test_bad_factory_fails(name):
    with pytest.raises(m.MeasureError):
        m.read_figures(os.path.join(CASES, name), ["rt_ohm", "rtrim_code", "vddd_v"])


# ---- post scripts end to end on known records ----

def test_dc_step_post_known_answer():
    out, bits = dc_step_post.figures(os.path.join(CASES, "dc_step_run"))
    assert len(bits) == 320
    assert out["code_low"] == pytest.approx(0.125)
    assert out["code_high"] == pytest.approx(0.625)
    assert out["err_corner_pct"] == pytest.approx(0.0, abs=1e-9)
    assert out["err_nominal_pct"] == pytest.approx(12.5)
    assert out["idda_ua"] == pytest.approx(310.0, rel=1e-6)
    assert out["iddd_ua"] == pytest.approx(20.0, rel=1e-6)
    assert out["x1_c32_v"] == pytest.approx(0.032)
    assert out["x2_c32_v"] == pytest.approx(-0.064)
    assert out["x2_peak_v"] == pytest.approx(0.641)
    assert out["rt_from_vtia_ohm"] == pytest.approx(25e3)
    assert out["offset_low_na"] == pytest.approx(500.0)
    assert out["startup_clocks"] == 25


def dips_record(dip_clocks):
    """x1 at 0 V but 0.3 V below in the given clocks, x2 and the common modes flat (320 clocks)."""
    t, x1 = [0.0], [0.0]
    for n in sorted(dip_clocks):
        t += [n * 1e-6 + 0.1e-6, n * 1e-6 + 0.2e-6, (n + 1) * 1e-6 + 0.1e-6, (n + 1) * 1e-6 + 0.2e-6]
        x1 += [0.0, -0.3, -0.3, 0.0]
    t.append(320e-6)
    x1.append(0.0)
    flat = [0.0] * len(t)
    return t, {"x1": x1, "x2": flat, "cm1": [0.8] * len(t), "cm2": [0.8] * len(t)}


def test_dc_step_startup_band_spans_clocks_48_to_159():
    # a dip before the band that recurs at clock 150 is the steady loop's own: steady from clock 16
    t, wr = dips_record([30, 150])
    assert dc_step_post.startup_clocks(t, wr) == 1
    # one that does not recur ends the start: the last one at clock 46 makes clock 47 the first steady
    t, wr = dips_record([20, 46])
    assert dc_step_post.startup_clocks(t, wr) == 32
    # a dip at clock 47 leaves the start inside the band window: the record shows no steady state
    t, wr = dips_record([47])
    with pytest.raises(m.MeasureError):
        dc_step_post.startup_clocks(t, wr)
    # the span ends at clock 159: a dip after the step at clock 160 does not widen the band
    t, wr = dips_record([30, 165])
    assert dc_step_post.startup_clocks(t, wr) == 16


def test_input_current_sign():
    assert m.input_current(0.1, 25e3) == 0.0
    assert m.input_current(0.104, 25e3) == pytest.approx(100e-9)
    assert m.input_current(0.096, 25e3) == pytest.approx(-100e-9)


def test_full_scale_post_known_answer():
    out = full_scale_post.figures(os.path.join(CASES, "full_scale_run"))
    assert out["density"] == pytest.approx(0.875)
    assert out["ideal_density"] == pytest.approx(0.9)
    assert out["err_pct"] == pytest.approx(-3.125)


def run_post(script, run_dir):
    env = dict(os.environ, SIGNOFF_DIR=run_dir)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], env=env,
                          capture_output=True, text=True)


def test_post_scripts_fail_on_missing_record(tmp_path):
    for script in ("dc_step_post.py", "full_scale_post.py"):
        r = run_post(script, str(tmp_path))
        assert r.returncode != 0
        assert "=" not in r.stdout


def test_dc_step_post_fails_on_truncated_record(tmp_path):
    # the record stops at clock 200: the second window cannot be read
    src = os.path.join(CASES, "dc_step_run")
    shutil.copy(os.path.join(src, "factory.txt"), tmp_path)
    with open(os.path.join(src, "dc_step.wr")) as f, open(tmp_path / "dc_step.wr", "w") as g:
        for ln in f:
            parts = ln.split()
            if parts[0] != "time" and float(parts[0]) > 200e-6:
                break
            g.write(ln)
    r = run_post("dc_step_post.py", str(tmp_path))
    assert r.returncode != 0


def test_dc_step_post_prints_figures(tmp_path):
    run_dir = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "dc_step_run"), run_dir)
    r = run_post("dc_step_post.py", str(run_dir))
    assert r.returncode == 0, r.stderr
    assert "err_nominal_pct = 12.5" in r.stdout
    assert (run_dir / "bits.txt").read_text().startswith("10000000")
