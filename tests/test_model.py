"""The real-number model, its parameter files and the model benches' readers."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench as B  # noqa: E402
import measure as m  # noqa: E402
import params as P  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
IDEAL = os.path.join(ROOT, "model", "ideal.params")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    out = str(tmp_path_factory.mktemp("model") / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", out, os.path.join(ROOT, "model", "rolux_model.sv"),
                    os.path.join(ROOT, "rtl", "rolux_sinc3.sv"), os.path.join(ROOT, "model", "rolux_model_tb.sv")], check=True)
    return out


# Known answers from the signal-chain transfer d = 0.1 + 0.8 (I + I_trim) Rt / 0.5 V, on the ideal
# channel (model/ideal.params) through model/rolux_model_tb.sv: a factor of 2 or a swapped sign in
# Rt, the trim table, the offset or the references moves a density by far more than the tolerances.

def run(vvp, tmp_path, params, i_a, clocks=2000, trim=64, extra=()):
    bits = str(tmp_path / "bits.txt")
    r = subprocess.run(["vvp", "-n", vvp, "+params=" + params, "+bits=" + bits, "+clocks=%d" % clocks,
                        "+step", "+i1=%g" % i_a, "+k=0", "+trim=%d" % trim] + list(extra),
                       capture_output=True, text=True)
    return r, bits


def density(vvp, tmp_path, params, i_a, trim=64, chop=0):
    r, bits = run(vvp, tmp_path, params, i_a, trim=trim, extra=["+chop=%d" % chop])
    assert r.returncode == 0 and "FATAL" not in r.stdout, r.stdout
    b = m.read_bits(bits, 2000)
    return m.sinc2_code(b, 2000 - 1024, 1024)


def edited(tmp_path, changes, drop=()):
    """A copy of the ideal file with lines changed (name -> value text) or dropped."""
    out = []
    for line in open(IDEAL):
        name = line.split("#")[0].split()
        name = name[0] if name else None
        if name in drop:
            continue
        if name in changes:
            line = "%s %s\n" % (name, changes[name])
        out.append(line)
    path = tmp_path / "case.params"
    path.write_text("".join(out))
    return str(path)


def test_ideal_transfer(vvp, tmp_path):
    # 0 uA at 10 %, 10 uA at 50 %, 20 uA at 90 % (sinc2 residue well under 0.001)
    assert density(vvp, tmp_path, IDEAL, 0.0) == pytest.approx(0.1, abs=1e-3)
    assert density(vvp, tmp_path, IDEAL, 10e-6) == pytest.approx(0.5, abs=1e-3)
    assert density(vvp, tmp_path, IDEAL, 20e-6) == pytest.approx(0.9, abs=1e-3)


def test_trim_and_offset_signs(vvp, tmp_path):
    # code 96 sources 200 nA into IIN: d = 0.1 + 0.8 * 200e-9 * 25e3 / 0.5 = 0.108
    assert density(vvp, tmp_path, IDEAL, 0.0, trim=96) == pytest.approx(0.108, abs=1e-3)
    # TIA offset: VTIA 5 mV below VCM reads as +200 nA at the input
    p = edited(tmp_path, {"tia_vos_v": "-0.005", "trim_a_080": "2e-7"})
    assert density(vvp, tmp_path, p, 2e-6) == pytest.approx(0.1 + 0.8 * 2.2e-6 * 25e3 / 0.5, abs=1e-3)
    # the table, not an ideal LSB: code 80 planted at 200 nA (ideal 100 nA) gives 400 nA in all
    assert density(vvp, tmp_path, p, 0.0, trim=80) == pytest.approx(0.1 + 0.8 * 400e-9 * 25e3 / 0.5, abs=1e-3)


def test_rt_scales_the_transfer(vvp, tmp_path):
    p = edited(tmp_path, {"rt_ohm": "12500"})
    assert density(vvp, tmp_path, p, 10e-6) == pytest.approx(0.3, abs=1e-3)


def test_ios_matches_the_parameters(vvp, tmp_path):
    # the model's own offset estimate used by the calibration bench
    p = P.ideal()
    p.update(tia_vos_v=-0.002, vos1_v=0.001, trim_a_064=1e-9)
    # -(-2 mV + 0.75 * 1 mV) / 25 kohm + 1 nA = 50 nA + 1 nA
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model_cal
    assert model_cal.ios_estimate(p) == pytest.approx(51e-9, rel=1e-6)


def test_ios_without_ota1_when_chopped():
    # CHOP high: OTA1's 1 mV leaves the DC, -(-2 mV) / 25 kohm + 1 nA = 81 nA
    p = P.ideal()
    p.update(tia_vos_v=-0.002, vos1_v=0.001, trim_a_064=1e-9)
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model_cal
    assert model_cal.ios_estimate(p, chop=True) == pytest.approx(81e-9, rel=1e-6)
    assert model_cal.ios_estimate(p, chop=False) == pytest.approx(51e-9, rel=1e-6)


# ---- CHOP: OTA1's offset and flicker times (-1)^n ----
#
# On the ideal channel at 0 uA int1 steps by q1 / Ci1 = (2 Cs (VREFN - VTIA) - (2b - 1) 2 Cr
# (VREFP - VREFN) - (Cs + Cr) c vos1) / Ci1 = -1/6 - (2b - 1) 5/24 - c vos1 / 2 V a clock, with
# VTIA = VCM + noise at VTIA (2 Cs / Ci1 = 2/3 of it in the step). What is left of int1's step
# once the known terms are taken off is OTA1's and the noise's share, clock by clock.

def int1_residue(vvp, tmp_path, params, chop, clocks=1200):
    """Per clock n >= 16 (after RST): x1[n] - x1[n-1] + 1/6 + (2 b[n] - 1) 5/24, V."""
    x1 = str(tmp_path / "x1.txt")
    r, bits = run(vvp, tmp_path, params, 0.0, clocks=clocks, extra=["+chop=%d" % chop, "+x1=" + x1])
    assert r.returncode == 0 and "FATAL" not in r.stdout, r.stdout
    b = m.read_bits(bits, clocks)
    x = [float(v) for v in open(x1).read().split()]
    assert len(x) == clocks
    return [x[n] - x[n - 1] + 1 / 6 + (2 * b[n] - 1) * 5 / 24 for n in range(16, clocks)]


def test_chop_multiplies_ota1_offset_by_alternating_sign(vvp, tmp_path):
    p = edited(tmp_path, {"vos1_v": "0.01"})
    # CHOP low: -vos1 / 2 = -5 mV every clock
    r0 = int1_residue(vvp, tmp_path, p, 0)
    assert all(v == pytest.approx(-5e-3, abs=1e-6) for v in r0)
    # CHOP high: -5 mV in even clocks (clock 16 is the first here), +5 mV in odd ones, mean 0
    r1 = int1_residue(vvp, tmp_path, p, 1)
    assert all(v == pytest.approx(-5e-3 if n % 2 == 0 else +5e-3, abs=1e-6) for n, v in enumerate(r1))
    assert abs(sum(r1) / len(r1)) < 1e-6


def test_chop_removes_ota1_offset_from_the_density(vvp, tmp_path):
    # OTA1 10 mV: 0.75 x 10 mV at VTIA reads as -300 nA, d = 0.1 - 0.8 x 300 nA x 25 k / 0.5 V
    p = edited(tmp_path, {"vos1_v": "0.01"})
    assert density(vvp, tmp_path, p, 0.0, chop=0) == pytest.approx(0.088, abs=1e-3)
    assert density(vvp, tmp_path, p, 0.0, chop=1) == pytest.approx(0.1, abs=1e-3)
    # the TIA's offset stays: VTIA 5 mV below VCM reads as +200 nA with CHOP high too
    p = edited(tmp_path, {"vos1_v": "0.01", "tia_vos_v": "-0.005"})
    assert density(vvp, tmp_path, p, 0.0, chop=1) == pytest.approx(0.108, abs=1e-3)


def flicker_step_variance(k_v2hz):
    """Variance of f[n+1] - f[n] of a 13-pole sequence of density k_v2hz / f (poles 0.1 Hz x sqrt(10)^k,
    each of variance k ln sqrt(10)): the sum over poles of 2 (1 - a_k) k ln sqrt(10), a_k = exp(-2 pi f_k / fs)."""
    r = 10 ** 0.5
    return sum(2 * (1 - math.exp(-2 * math.pi * 0.1 * r ** k / 1e6)) * k_v2hz * math.log(r) for k in range(13))


def step_variance(v):
    d = [v[n + 1] - v[n] for n in range(len(v) - 1)]
    mu = sum(d) / len(d)
    return sum((x - mu) ** 2 for x in d) / (len(d) - 1)


@pytest.mark.parametrize("ota1_share", [1.0, 0.0])
def test_chop_multiplies_only_ota1_flicker(vvp, tmp_path, ota1_share):
    # 1e-8 V^2/Hz of flicker at VTIA alone, all OTA1's or none of it; int1 takes 2/3 of it, so the
    # residue is -2/3 f[n] (times (-1)^n where chopped). Its clock-to-clock variance is known from
    # the poles (within 15 % over 3000 steps); a chopped sequence alternates, a step of about 2 f,
    # over 8 times more.
    k = 1e-8
    p = edited(tmp_path, {"flicker_v2hz": "%g" % k, "flicker1_v2hz": "%g" % (ota1_share * k)})
    want = (2 / 3) ** 2 * flicker_step_variance(k)
    r0 = int1_residue(vvp, tmp_path, p, 0, clocks=3016)
    r1 = int1_residue(vvp, tmp_path, p, 1, clocks=3016)
    assert step_variance(r0) == pytest.approx(want, rel=0.15)
    demod = [v * (-1) ** n for n, v in enumerate(r1)]
    if ota1_share:
        # OTA1's: chopped (and nothing left unchopped), the same density once demodulated
        assert step_variance(demod) == pytest.approx(want, rel=0.15)
        assert step_variance(r1) > 8 * want
    else:
        # the TIA's, trim DAC's and bias's: not chopped, the same draws as with CHOP low (the two
        # runs' bits differ, and OTA gain 1e9 leaves about 1e-9 V of x1 between them)
        assert step_variance(r1) == pytest.approx(want, rel=0.15)
        assert step_variance(demod) > 8 * want
        assert r1 == pytest.approx(r0, abs=1e-8)


@pytest.mark.parametrize("arg", ["+chop=2", "+chop=x"])
def test_bad_chop_stops_the_bench(vvp, tmp_path, arg):
    r, _ = run(vvp, tmp_path, IDEAL, 0.0, clocks=10, extra=[arg])
    assert r.returncode != 0 or "FATAL" in r.stdout


def test_model_cal_chop_known_answer(tmp_path, monkeypatch):
    # TIA +100 nA (VTIA 2.5 mV below VCM) and OTA1 +120 nA (vos1 -4 mV): the calibration bench's
    # run reads +220 nA at code 64 with CHOP low and +100 nA with it high, and trims each within 15 nA
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model_cal
    p = P.ideal()
    p.update(tia_vos_v=-2.5e-3, vos1_v=-4e-3)
    path = str(tmp_path / "case.params")
    P.write(path, p, "test")
    vvp = B.compile_model(["rtl/rolux_cal.sv", "model/rolux_cal_model_tb.sv"], "cal.vvp")
    before0, after0, _ = model_cal.calibrate(vvp, path, 25e3, 0)
    before1, after1, _ = model_cal.calibrate(vvp, path, 25e3, 1)
    assert before0 == pytest.approx(220e-9, abs=2e-9)
    assert before1 == pytest.approx(100e-9, abs=2e-9)
    assert abs(after0) < 15e-9 and abs(after1) < 15e-9
    # the missing record fails
    os.remove(str(tmp_path / "after_chop.txt"))
    with pytest.raises(m.MeasureError):
        m.read_bits(str(tmp_path / "after_chop.txt"), model_cal.KEEP)


@pytest.mark.parametrize("case", ["missing_name", "unknown_name", "garbled_value", "twice", "no_value",
                                  "missing_flicker1", "flicker1_over_total"])
def test_bad_parameter_files_stop_the_model(vvp, tmp_path, case):
    if case == "missing_name":
        p = edited(tmp_path, {}, drop=("trim_a_017",))
    elif case == "missing_flicker1":
        p = edited(tmp_path, {}, drop=("flicker1_v2hz",))
    elif case == "flicker1_over_total":
        p = edited(tmp_path, {"flicker_v2hz": "1e-12", "flicker1_v2hz": "2e-12"})
    elif case == "unknown_name":
        p = edited(tmp_path, {})
        open(p, "a").write("rt_ohms 25000\n")
    elif case == "garbled_value":
        p = edited(tmp_path, {"rt_ohm": "25k"})
    elif case == "twice":
        p = edited(tmp_path, {})
        open(p, "a").write("cs1_f 4e-12\n")
    else:
        p = edited(tmp_path, {})
        open(p, "a").write("a1_vv\n")
    r, _ = run(vvp, tmp_path, p, 0.0, clocks=10)
    assert r.returncode != 0 or "FATAL" in r.stdout


def test_missing_parameter_file_stops_the_model(vvp, tmp_path):
    r, _ = run(vvp, tmp_path, str(tmp_path / "none.params"), 0.0, clocks=10)
    assert r.returncode != 0 or "FATAL" in r.stdout


def test_params_writer_and_reader(tmp_path):
    p = P.ideal()
    path = str(tmp_path / "x.params")
    P.write(path, p, "test")
    assert P.read(path) == pytest.approx(p)
    with pytest.raises(ValueError):
        P.write(path, {k: v for k, v in p.items() if k != "rt_ohm"}, "test")
    q = dict(p, rt_ohm=float("nan"))
    with pytest.raises(ValueError):
        P.write(path, q, "test")


def test_ideal_file_is_the_generator_output(tmp_path):
    path = str(tmp_path / "ideal.params")
    subprocess.run([sys.executable, os.path.join(ROOT, "model", "params.py"), "--ideal", path], check=True)
    assert open(path).read() == open(IDEAL).read()


def test_noise_params_known_answer():
    # 2 uV folded white, 3 uV OTA1 folded, kT/C 2.7 uV at 300 K: 250 * (4 + 9 + 7.29) uV^2 per clock
    n = B.noise_params({"temp_c": 26.85, "tia_folded_uv": 2.0, "ota1_thermal_folded_uv": 3.0,
                        "tia_flicker_uv": 1.0, "ota1_flicker_uv": 2.0, "dacbias_flicker_uv": 0.5})
    assert n["noise_white_v"] == pytest.approx(1e-6 * (250 * 20.29) ** 0.5, rel=1e-6)
    # flicker K = (in-band rms)^2 / ln 2000: every block's 1 + 4 + 0.25 uV^2, of which OTA1's 4 uV^2
    assert n["flicker_v2hz"] == pytest.approx(5.25e-12 / 7.600902, rel=1e-5)
    assert n["flicker1_v2hz"] == pytest.approx(4e-12 / 7.600902, rel=1e-5)
    assert n["inband_flicker_uv"] == pytest.approx(5.25 ** 0.5, rel=1e-6)
    assert n["inband_flicker_ota1_uv"] == pytest.approx(2.0, rel=1e-6)


def test_read_log(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("x = 1.5\ny = 2\nvos1_v = -2.5e-03\n")
    assert B.read_log(str(log), ["x", "vos1_v"]) == {"x": 1.5, "vos1_v": -2.5e-3}
    with pytest.raises(B.BenchError):
        B.read_log(str(log), ["z"])
    log.write_text("x = nan\n")
    with pytest.raises(B.BenchError):
        B.read_log(str(log), ["x"])
    log.write_text("x = 1\nError: no such vector v(q)\n")
    with pytest.raises(B.BenchError):
        B.read_log(str(log), ["x"])


def test_read_bits(tmp_path):
    f = tmp_path / "b.txt"
    f.write_text("0\n1\n1\n")
    assert m.read_bits(str(f), 3) == [0, 1, 1]
    with pytest.raises(m.MeasureError):
        m.read_bits(str(f), 4)
    f.write_text("0\n2\n1\n")
    with pytest.raises(m.MeasureError):
        m.read_bits(str(f), 3)
    with pytest.raises(m.MeasureError):
        m.read_bits(str(tmp_path / "none.txt"), 3)


def test_recovery_from_25ua(vvp, tmp_path):
    """Design review DR 1: 25 uA (beyond full scale) clips the loop; back at 10 uA it converts
    again within 50 clocks (the architecture's swing budget), with no RST."""
    bits = str(tmp_path / "bits.txt")
    r = subprocess.run(["vvp", "-n", vvp, "+params=" + IDEAL, "+bits=" + bits, "+clocks=1200", "+step",
                        "+i0=25e-6", "+i1=10e-6", "+k=600"], capture_output=True, text=True)
    assert r.returncode == 0 and "FATAL" not in r.stdout, r.stdout
    b = m.read_bits(bits, 1200)
    assert sum(b[100:600]) == 500                  # overloaded: all ones
    # from 50 clocks after the return, 10 uA reads 0.5 (sinc2 over 512 clocks)
    assert m.sinc2_code(b, 650, 512) == pytest.approx(0.5, abs=2e-3)
