"""The real-number model (model/rolux_model.sv), its parameter files and the model benches' readers.

Known answers from the signal-chain transfer d = 0.1 + 0.8 (I + I_trim) Rt / 0.5 V, on the ideal
channel (model/ideal.params) through model/rolux_model_tb.sv: a factor of 2 or a swapped sign in Rt,
the trim table, the offset or the references moves a density by far more than the tolerances here.
"""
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


def run(vvp, tmp_path, params, i_a, clocks=2000, trim=64):
    bits = str(tmp_path / "bits.txt")
    r = subprocess.run(["vvp", "-n", vvp, "+params=" + params, "+bits=" + bits, "+clocks=%d" % clocks,
                        "+step", "+i1=%g" % i_a, "+k=0", "+trim=%d" % trim],
                       capture_output=True, text=True)
    return r, bits


def density(vvp, tmp_path, params, i_a, trim=64):
    r, bits = run(vvp, tmp_path, params, i_a, trim=trim)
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


@pytest.mark.parametrize("case", ["missing_name", "unknown_name", "garbled_value", "twice", "no_value"])
def test_bad_parameter_files_stop_the_model(vvp, tmp_path, case):
    if case == "missing_name":
        p = edited(tmp_path, {}, drop=("trim_a_017",))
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
                        "tia_flicker_uv": 1.0, "ota1_flicker_uv": 2.0, "dacbias_flicker_uv": 0.0})
    assert n["noise_white_v"] == pytest.approx(1e-6 * (250 * 20.29) ** 0.5, rel=1e-6)
    assert n["flicker_v2hz"] == pytest.approx(5e-12 / 7.600902, rel=1e-5)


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
