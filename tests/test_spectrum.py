"""Tests of the spectrum measurement (model/spectrum.py): SNDR, dynamic range and the command line.

Known answers: a sine plus white noise of known variance; tones of known amplitude on either side
of each bin edge (DC, band edge), where the periodic Hann window puts 1/6 of a tone's power in each
neighbour bin; the ideal second-order loop of the signal-chain page against the linear theory for
OSR 250; the method's own floor; lines of known offset for the dynamic range. Bad files are in
tests/cases/spectrum/ (make_spectrum_cases.py says what each plants).
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases", "spectrum")

from model import spectrum as sp  # noqa: E402

N = sp.RECORD
K0 = sp.SIGNAL_CYCLES
KB = 262                    # floor(2000 Hz / 7.63 Hz)
ONE_SIXTH_DB = 10 * math.log10(6)
FIVE_SIXTHS_DB = 10 * math.log10(6 / 5)


def tone(k, amp, n=N, phase=0.3):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def modulator(u):
    """Ideal second-order loop (Boser-Wooley): x2 takes x1 as it stood before the clock."""
    x1 = x2 = 0.0
    v = np.empty(len(u))
    for n, un in enumerate(u.tolist()):
        v[n] = vn = 1.0 if x2 >= 0 else -1.0
        x1, x2 = x1 + 0.5 * (un - vn), x2 + 0.5 * (x1 - vn)
    return v


@pytest.fixture(scope="module")
def ideal_6db():
    """The ideal loop at -6.02 dBFS (amplitude 0.4 in v), 67 cycles in 2^17 clocks."""
    return modulator(tone(K0, 0.4, phase=0.0))


def linear_theory_db(amp, osr):
    """SQNR of a second-order loop, white quantisation error of step 2 (power 1/3)."""
    noise = (1 / 3) * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(amp ** 2 / 2 / noise)


# ---- SNDR: known answers ----

def test_sine_white_noise_known_sndr():
    # noise power in 2 kHz = sigma^2 * 2 * 2000 / 1e6 = 0.08 / 1e6: 60 dB; mean of four fixed seeds
    sigma = math.sqrt(0.08 / 1e6 / 0.004)
    ratios = []
    for seed in (1, 2, 3, 4):
        rng = np.random.default_rng(seed)
        r = sp.sndr(tone(K0, 0.4) + rng.normal(0, sigma, N), signal_bin=K0)
        ratios.append(10 ** (-r.sndr_db / 10))
    got = -10 * math.log10(np.mean(ratios))
    assert got == pytest.approx(60.0, abs=0.5)
    # 255 bins are counted against the band's 262.1: the method reads 0.12 dB high on white noise
    assert got == pytest.approx(60.0 + 10 * math.log10(262.144 / 255), abs=0.2)


@pytest.mark.parametrize("k, expect", [
    (150, 40.0),
    (4, 40.0),                       # bins 3..5, all counted
    (3, 40.0 + FIVE_SIXTHS_DB),      # bin 2 (DC, left out) takes 1/6
    (2, 40.0 + ONE_SIXTH_DB),        # only bin 3 counted
    (1, None),                       # bins 0..2: none counted
    (261, 40.0),
    (262, 40.0 + FIVE_SIXTHS_DB),    # bin 263 is out of band
    (263, 40.0 + ONE_SIXTH_DB),      # only bin 262 counted
    (264, None),
    (63, 40.0),                      # bins 62..64, below the signal bins 65..69
    (64, 40.0 + FIVE_SIXTHS_DB),     # bin 65 belongs to the signal
])
def test_tone_edges(k, expect):
    r = sp.sndr(tone(K0, 0.4) + tone(k, 0.004, phase=1.1), signal_bin=K0)
    assert (r.dc_bins, r.noise_bins, r.signal_bins, r.noise_count) == ((0, 2), (3, 262), (65, 69), 255)
    if expect is None:
        assert r.sndr_db > 200
    else:
        assert r.sndr_db == pytest.approx(expect, abs=0.01)


def test_signal_dbfs_and_bit_levels(ideal_6db):
    assert sp.sndr(tone(K0, 0.8), signal_bin=K0).signal_dbfs == pytest.approx(0.0, abs=1e-6)
    assert sp.sndr(tone(K0, 0.4), signal_bin=K0).signal_dbfs == pytest.approx(-6.021, abs=1e-3)
    pm = sp.sndr(ideal_6db, signal_bin=K0)
    zo = sp.sndr(((ideal_6db + 1) / 2).astype(np.int8), signal_bin=K0)
    assert zo.sndr_db == pm.sndr_db and zo.signal_dbfs == pm.signal_dbfs
    assert pm.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    by_hz = sp.sndr(ideal_6db, signal_hz=K0 * 1e6 / N)
    assert by_hz.sndr_db == pm.sndr_db


def test_ideal_modulator_against_theory(ideal_6db):
    # linear theory at amplitude 0.4, OSR 250: 100.8 dB; a single-bit loop reads a few dB less
    theory = linear_theory_db(0.4, 250)
    assert theory == pytest.approx(100.8, abs=0.1)
    hann = sp.sndr(ideal_6db, signal_bin=K0)
    print(f"ideal loop at -6 dBFS: {hann.sndr_db:.2f} dB (theory {theory:.2f})")
    assert theory - 6 <= hann.sndr_db <= theory + 0.5
    bh = sp.sndr(ideal_6db, signal_bin=K0, window="blackmanharris")
    assert bh.sndr_db == pytest.approx(hann.sndr_db, abs=1.0)


def test_method_floor():
    # A longer run of the ideal loop, its band (and the bin above) removed by an exact DFT filter,
    # cut to 2^17 clocks: out-of-band noise with its record edges as a real record has them, and no
    # in-band noise. With the pure sine added, every noise bin the method reads is its own leakage.
    long_n = 2 * N
    v = modulator(tone(2 * K0, 0.4, n=long_n, phase=0.0))
    spec = np.fft.rfft(v)
    spec[:2 * (KB + 1) + 1] = 0
    rest = np.fft.irfft(spec, long_n)
    floors = []
    for start in (0, 40000, N):
        x = tone(K0, 0.4) + rest[start:start + N]
        floors.append(sp.sndr(x, signal_bin=K0).sndr_db)
        # the same cut through no window leaks badly: the construction can see leakage
        p = np.abs(np.fft.rfft(x - x.mean())) ** 2
        noise = np.r_[3:K0 - 2, K0 + 3:KB + 1]
        assert 10 * math.log10(p[K0 - 2:K0 + 3].sum() / p[noise].sum()) < 115
    print(f"method floor, Hann: {min(floors):.1f} dB")
    assert min(floors) > 120


def test_band_edge_4khz(ideal_6db):
    r2 = sp.sndr(ideal_6db, signal_bin=K0)
    r4 = sp.sndr(ideal_6db, signal_bin=K0, band_hz=4000)
    assert r4.noise_bins == (3, 524)
    # second order: 50 log10(2) = 15.1 dB less for twice the band
    assert 12 < r2.sndr_db - r4.sndr_db < 17
    x = tone(K0, 0.4) + tone(393, 0.004)      # 3.0 kHz
    assert sp.sndr(x, signal_bin=K0).sndr_db > 200
    assert sp.sndr(x, signal_bin=K0, band_hz=4000).sndr_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("kwargs", [
    dict(signal_hz=500.0),                        # 65.5 bins: not coherent
    dict(signal_bin=K0 + 0.5),
    dict(signal_bin=4),                           # lobe 2..6 reaches the DC bins
    dict(signal_bin=261),                         # lobe reaches bin 263, out of band
    dict(signal_bin=K0, signal_hz=511.0),
    dict(),
    dict(signal_bin=K0, window="flattop"),
])
def test_bad_arguments_fail(kwargs):
    with pytest.raises(sp.SpectrumError):
        sp.sndr(tone(K0, 0.4) + tone(150, 1e-3), **kwargs)


@pytest.mark.parametrize("x", [np.zeros(N), np.ones(N), np.r_[tone(K0, 0.4)[:-1], np.nan], np.ones((2, 8))])
def test_bad_records_fail(x):
    with pytest.raises(sp.SpectrumError):
        sp.sndr(x, signal_bin=K0)


# ---- dynamic range ----

LINE = [(-90.0, 0.0), (-80.0, 10.5), (-70.0, 20.0), (-60.0, 29.5), (-50.0, 40.0), (-40.0, 50.5),
        (-30.0, 59.5), (-20.0, 70.0)]     # SNDR = A + 90; fitted residuals sum to zero; -90 under 6 dB
HIGH = [(-10.0, 76.0), (-3.0, 80.0), (0.0, 70.0), (2.0, 40.0)]
BELOW = [(-100.0, 2.0)]                                   # under 6 dB: not fitted (10 dB off)


def test_dr_known_line():
    a, s = zip(*(LINE + HIGH + BELOW))
    d = sp.dynamic_range(a, s)
    assert d.dr_db == pytest.approx(90.0, abs=1e-9)
    assert d.zero_dbfs == pytest.approx(-90.0, abs=1e-9)
    assert [p[0] for p in d.fit_points] == [-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0]
    assert d.max_residual_db == pytest.approx(0.5)
    assert (d.peak_sndr_db, d.peak_dbfs) == (80.0, -3.0)


def test_dr_order_independent():
    pts = LINE + HIGH + BELOW
    want = sp.dynamic_range(*zip(*pts))
    rng = np.random.default_rng(7)
    for order in (pts[::-1], [pts[i] for i in rng.permutation(len(pts))]):
        d = sp.dynamic_range(*zip(*order))
        assert (d.dr_db, d.fit_points) == (want.dr_db, want.fit_points)


def test_dr_fit_limit_picks_low_points():
    # at fit_below_dbfs = 0 the compressed points join the fit and it must fail, not average them
    with pytest.raises(sp.SpectrumError):
        sp.dynamic_range(*zip(*(LINE + HIGH)), fit_below_dbfs=0.0)
    # a line of offset 85 below -50 dBFS and 95 above: the low points give 85
    pts = [(-80.0, 5.0), (-70.0, 15.0), (-60.0, 25.0), (-40.0, 55.0), (-30.0, 65.0)]
    d = sp.dynamic_range(*zip(*pts), fit_below_dbfs=-55.0)
    assert d.dr_db == pytest.approx(85.0)
    with pytest.raises(sp.SpectrumError):
        sp.dynamic_range(*zip(*pts))                      # both parts at -20: 4 and 6 dB off


@pytest.mark.parametrize("a, s", [
    ([-60.0, -50.0], [30.0]),                             # lengths differ
    ([-60.0, -50.0, -40.0], [30.0, float("nan"), 50.0]),
    ([-60.0, -60.0, -40.0], [30.0, 31.0, 50.0]),          # two points at one amplitude
    ([-60.0, -10.0, -5.0], [30.0, 80.0, 84.0]),           # one fit point
    ([-60.0, -50.0, -40.0], [30.0, 30.0, 30.0]),          # flat: not a slope-1 line
    ([-60.0], [30.0]),
])
def test_dr_bad_inputs_fail(a, s):
    with pytest.raises(sp.SpectrumError):
        sp.dynamic_range(a, s)


# ---- bitstream files and the command line ----

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.spectrum", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def call_main(capsys, *args):
    """The command line in this process (no interpreter start-up): exit code, stdout, stderr."""
    try:
        rc = sp.main(list(args))
    except SystemExit as e:
        rc = e.code
    out, err = capsys.readouterr()
    return rc, out, err


def write_bits(path, v, head=()):
    with open(path, "w") as f:
        f.write("".join(f"{h}\n" for h in head))
        f.write("\n".join("1" if b > 0 else "0" for b in v) + "\n")


def figures(out):
    got = {}
    for line in out.splitlines():
        if line.startswith("#"):
            continue
        name, eq, value = line.partition(" = ")
        assert eq, f"unparsed line {line!r}"
        got[name] = float(value)
    return got


@pytest.mark.parametrize("name", ["good.txt", "good_pm1.txt", "comments.txt"])
def test_read_good_files(name):
    v = sp.read_bits(os.path.join(CASES, name))
    assert v.size == 64 and int((v == 1).sum()) == 32


def test_cli_sndr(tmp_path, ideal_6db):
    f = tmp_path / "bits.txt"
    write_bits(f, np.r_[np.ones(100), ideal_6db], head=["# start-up and 2^17 clocks"])
    r = run_cli(str(f), "--skip", "100")
    assert r.returncode == 0, r.stderr
    want = sp.sndr(ideal_6db, signal_bin=K0)
    got = figures(r.stdout)
    assert got["sndr_db"] == pytest.approx(want.sndr_db, abs=1e-3)
    assert got["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    # the script form reads the same; without the skip the file is 100 values too long
    r2 = subprocess.run([sys.executable, "model/spectrum.py", str(f), "--skip", "100"], cwd=ROOT,
                        capture_output=True, text=True, timeout=120)
    assert r2.returncode == 0 and figures(r2.stdout) == got
    r3 = run_cli(str(f))
    assert r3.returncode != 0 and "sndr_db" not in r3.stdout and "131172 values" in r3.stderr


@pytest.mark.parametrize("name, says", [
    ("missing.txt", "No such file"),
    ("empty.txt", "no bits"),
    ("only_comments.txt", "no bits"),
    ("garbled.txt", ":10:"),
    ("two_columns.txt", ":5:"),
    ("blank_line.txt", ":33:"),
    ("nonbinary.txt", ":20:"),
    ("half.txt", ":7:"),
    ("mixed.txt", "mixes 0 and -1"),
    ("short.txt", "63 values"),
])
def test_cli_bad_files_fail(capsys, name, says):
    rc, out, err = call_main(capsys, os.path.join(CASES, name), "--points", "64")
    assert rc != 0 and "sndr_db" not in out and says in err


def test_cli_exit_codes():
    # the interpreter's exit code: a missing file, a record of 64 values against 2^17
    r = run_cli(os.path.join(CASES, "missing.txt"))
    assert r.returncode != 0 and r.stdout == ""
    r = run_cli(os.path.join(CASES, "good.txt"))
    assert r.returncode != 0 and "sndr_db" not in r.stdout and "expected 0 skipped + 131072" in r.stderr


def test_cli_sweep_dr(tmp_path, capsys):
    # Gaussian noise of sigma 1e-3 (in v) added at the loop input: in the 255 counted bins it is
    # 1e-6 * 510 / 2^17, so a 0 dBFS sine (power 0.32) would read 79.15 dB: the dynamic range.
    rng = np.random.default_rng(11)
    items = []
    for dbfs in (-70.0, -60.0, -50.0, -40.0, -30.0, -6.0):
        u = tone(K0, 0.8 * 10 ** (dbfs / 20)) + rng.normal(0, 1e-3, N)
        f = tmp_path / f"a{int(-dbfs)}.txt"
        write_bits(f, modulator(u))
        items.append(f"{f}:{dbfs:g}")
    rc, out, err = call_main(capsys, "--sweep", *items)
    assert rc == 0, err
    got = figures(out)
    expect = 10 * math.log10(0.32 / (1e-6 * 510 / N))
    assert got["dr_db"] == pytest.approx(expect, abs=1.0)
    with capsys.disabled():
        print(f"dithered loop: dynamic range {got['dr_db']:.2f} dB (expected {expect:.2f})")
    rc, out, _ = call_main(capsys, "--sweep", items[0], items[1].rpartition(":")[0] + ":x")
    assert rc != 0 and "dr_db" not in out
    rc, out, _ = call_main(capsys, "--sweep", items[0], os.path.join(CASES, "garbled.txt") + ":-50")
    assert rc != 0 and "dr_db" not in out


def test_windows_match_scipy():
    from scipy.signal import get_window
    for name in sp.MAIN_LOBE:
        assert np.allclose(sp.window_of(name, 4096), get_window(name, 4096), atol=1e-12)
