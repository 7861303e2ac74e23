"""Tests of the datasheet curves' measurements (tools/curves.py) and the calibration trace bench.

Known answers: coherent sines of known level in the spectrum; the transfer 0.1 + 0.8 I Rt / 0.5 V;
a two-pole loop whose crossover and phase margin are solved exactly; the ideal channel with a
planted TIA offset of +100 nA (VTIA 2.5 mV below VCM), which the trim search must null at code 48
and which reads +0.5 %FS at every current. Missing and garbled inputs fail.
"""
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import curves as C  # noqa: E402

IDEAL = os.path.join(ROOT, "model", "ideal.params")
CELLS = "* The cells of bench x\n* ota1, extracted by the project\n* ota1\n.subckt ota1 A B\n.ends\n" \
        "* tia\n.subckt tia A B\n.ends\n"


def tone(k, amp, n=4096, phase=0.4):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


# ---- spectrum levels ----

def test_spectrum_full_scale_and_minus_20():
    f, db = C.spectrum_dbfs(tone(67, 0.8))
    assert f[67] == pytest.approx(67 * 1e6 / 4096)
    assert db[67] == pytest.approx(0.0, abs=0.01)
    # periodic Hann: each neighbour bin holds half the amplitude
    assert db[66] == pytest.approx(-6.02, abs=0.01) and db[68] == pytest.approx(-6.02, abs=0.01)
    _, db = C.spectrum_dbfs(tone(101, 0.08))
    assert db[101] == pytest.approx(-20.0, abs=0.01)


def test_spectrum_of_bits_maps_0_1():
    # a 0/1 record is v = 2b - 1: all ones after the mean leaves nothing, a square wave its tone
    b = (np.arange(4096) // 32) % 2
    _, db = C.spectrum_dbfs(b)
    k = 4096 // 64
    assert db[k] == pytest.approx(20 * math.log10(4 / math.pi / 0.8), abs=0.05)


# ---- DC transfer ----

def test_transfer_known_answers():
    assert C.ideal_density(10e-6, 25e3) == pytest.approx(0.5)
    assert C.ideal_density(20e-6, 25e3) == pytest.approx(0.9)
    assert C.ideal_density(20e-6, 12.5e3) == pytest.approx(0.5)
    assert C.transfer_error_pct(0.508, 10e-6, 25e3) == pytest.approx(1.0)
    assert C.transfer_error_pct(0.492, 10e-6, 25e3) == pytest.approx(-1.0)
    assert C.transfer_error_pct(0.1, 0.0, 25e3) == pytest.approx(0.0)


@pytest.mark.parametrize("rt", [0.0, -25e3])
def test_transfer_bad_rt_fails(rt):
    with pytest.raises(C.CurveError):
        C.ideal_density(1e-6, rt)


def test_largest_error_both_orders():
    a, b = ("tt", 0.0, 0.3), ("ff_cold", 20e-6, -0.5)
    assert C.largest_error([a, b]) == b
    assert C.largest_error([b, a]) == b
    c = ("ss_hot", 5e-6, 0.6)
    assert C.largest_error([b, c]) == c
    assert C.largest_error([c, b]) == c
    with pytest.raises(C.CurveError):
        C.largest_error([])


# ---- loop gain ----

def two_pole(a0, f1, f2, n_dec=20):
    f = 10 ** np.arange(1, 8 + 1e-9, 1 / n_dec)
    t = a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    return f, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))


def exact(a0, f1, f2):
    lo, hi = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if a0 / math.hypot(1, mid / f1) / math.hypot(1, mid / f2) > 1:
            lo = mid
        else:
            hi = mid
    return lo, 180 - math.degrees(math.atan(lo / f1) + math.atan(lo / f2))


@pytest.mark.parametrize("f2", [1e6, 3e6])
def test_loop_margin_two_pole(f2):
    f, db, deg = two_pole(1e4, 100.0, f2)
    fc, pm = C.loop_margin(f, db, deg)
    fc0, pm0 = exact(1e4, 100.0, f2)
    assert fc == pytest.approx(fc0, rel=0.01)
    assert pm == pytest.approx(pm0, abs=0.5)


def test_loop_margin_no_crossing_fails():
    f, db, deg = two_pole(1e4, 100.0, 1e6)
    with pytest.raises(C.CurveError):
        C.loop_margin(f, db - 200, deg)
    with pytest.raises(C.CurveError):
        C.loop_margin(f[:40], db[:40], deg[:40])


def test_minus_3db_one_pole():
    f = 10 ** np.arange(1, 8 + 1e-9, 0.05)
    db = 20 * np.log10(25e3 / np.abs(1 + 1j * f / 300e3))
    assert C.falling_crossing(f, db, db[0] - 10 * math.log10(2)) == pytest.approx(300e3, rel=0.01)


# ---- wrdata columns ----

NAMES = ["t_db_p1", "t_deg_p1"]


def write(tmp_path, text, name="x.wr"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_read_columns(tmp_path):
    p = write(tmp_path, " frequency t_db_p1 t_deg_p1\n 10 80 -3\n 20 79 -6\n")
    c = C.read_columns(p, NAMES)
    assert list(c["frequency"]) == [10, 20] and list(c["t_deg_p1"]) == [-3, -6]


@pytest.mark.parametrize("text", [
    "",
    " frequency t_deg_p1 t_db_p1\n 10 80 -3\n 20 79 -6\n",          # columns swapped
    " frequency t_db_p1 t_deg_p1\n 10 80 -3\n 20 79\n",             # short line
    " frequency t_db_p1 t_deg_p1\n 10 80 -3\n 20 79 x\n",           # not a number
    " frequency t_db_p1 t_deg_p1\n 10 80 -3\n 20 nan -6\n",         # not finite
    " frequency t_db_p1 t_deg_p1\n 20 80 -3\n 10 79 -6\n",          # frequency falling
])
def test_read_columns_garbled_fails(tmp_path, text):
    with pytest.raises(C.CurveError):
        C.read_columns(write(tmp_path, text), NAMES)


def test_read_columns_missing_fails(tmp_path):
    with pytest.raises(C.CurveError):
        C.read_columns(str(tmp_path / "none.wr"), NAMES)


# ---- calibration trace ----

GOOD = "trim 0 64\nwindow 335 0 1694\ntrim 336 32\nwindow 623 1 1562\ntrim 624 48\ndone 640 48 1694 1562\n"


def test_read_trace(tmp_path):
    t = C.read_trace(write(tmp_path, GOOD))
    assert t["trims"] == [(0, 64), (336, 32), (624, 48)]
    assert t["windows"] == [(335, 0, 1694), (623, 1, 1562)]
    assert (t["clocks"], t["trim"], t["code_pre"], t["code_post"]) == (640, 48, 1694, 1562)


@pytest.mark.parametrize("text", [
    GOOD.replace("done 640 48 1694 1562\n", ""),                    # no end
    GOOD.replace("trim 0 64\n", ""),                                # no start
    GOOD.replace("window 335 0", "window 335 1"),                   # steps out of order
    GOOD.replace("trim 336 32", "trim 336 128"),                    # code out of range
    GOOD.replace("trim 624 48", "trim 300 48"),                     # clocks out of order
    GOOD.replace("done 640 48", "done 640 47"),                     # end code not the last step
    GOOD + "trim 700 50\n",                                         # after the end
    GOOD.replace("window 623 1 1562", "window 623 1 15x2"),         # not an integer
    GOOD.replace("window 623 1 1562", "windows 623 1 1562"),        # unknown line
])
def test_read_trace_garbled_fails(tmp_path, text):
    with pytest.raises(C.CurveError):
        C.read_trace(write(tmp_path, text))


def offset_params(tmp_path):
    """The ideal channel with VTIA 2.5 mV below VCM: +100 nA at the input, 16 trim LSB."""
    out = []
    for line in open(IDEAL):
        if line.split() and line.split()[0] == "tia_vos_v":
            line = "tia_vos_v -0.0025\n"
        out.append(line)
    p = tmp_path / "model.params"
    p.write_text("".join(out))
    return str(p)


def fake_run(tmp_path, bench, corner, figures=""):
    d = tmp_path / "runs" / "spec" / bench / corner
    d.mkdir(parents=True)
    shutil.copy(offset_params(tmp_path), d / "model.params")
    (d / "cells.spice").write_text(CELLS)
    (d / "command.log").write_text(figures)
    return str(tmp_path / "runs")


def test_calibration_trace_nulls_planted_offset(tmp_path):
    with C.Scratch() as tmp:
        vvp = C.compile_model(tmp, ["model/rolux_model.sv", "rtl/rolux_cal.sv", "tools/cal_trace_tb.sv"], "c.vvp")
        trace = os.path.join(tmp, "trace.txt")
        C.run_vvp(vvp, ["+params=" + offset_params(tmp_path), "+seed=1", "+trace=" + trace, "+limit=12000"], tmp)
        t = C.read_trace(trace)
    assert t["trim"] == 48
    # window 0 at code 64: 10 % plus 100 nA (0.004 of density) of 16384
    assert t["code_pre"] == pytest.approx(16384 * 0.104, abs=3)
    assert t["code_post"] == pytest.approx(1638.4, abs=3)
    assert [s for _, s, _ in t["windows"]] == list(range(9))
    assert t["trims"][1] == (336, 32)          # TRIM6 cleared after window 0, TRIM5 tried


def test_calibration_curve_checks_the_run(tmp_path):
    roots = [fake_run(tmp_path, "model_cal", "tt_sample_1", "trim_code = 48\nsearch_clocks = 2640\n")]
    out = tmp_path / "png"
    C.calibration(roots, str(out))
    assert (out / "calibration.png").stat().st_size > 10000
    log = tmp_path / "runs" / "spec" / "model_cal" / "tt_sample_1" / "command.log"
    log.write_text("trim_code = 50\nsearch_clocks = 2640\n")
    with pytest.raises(C.CurveError, match="the run's model_cal 50"):
        C.calibration(roots, str(out))


def test_dc_transfer_planted_offset(tmp_path, capsys):
    roots = [fake_run(tmp_path, "model_spectrum", "tt")]
    what = C.dc_transfer(roots, str(tmp_path / "png"))
    # +100 nA through 25 kohm is 0.004 of density, 0.5 %FS at every current
    lo, hi = [float(x) for x in what.split("tt: ")[1].split(" .. ")]
    assert lo == pytest.approx(0.5, abs=0.02) and hi == pytest.approx(0.5, abs=0.02)
    assert "no run folder for model_spectrum at ss_hot" in capsys.readouterr().out


# ---- missing inputs ----

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(C.CurveError, match="no run folder for model_spectrum at tt"):
        C.run_folder([str(tmp_path)], "model_spectrum", "tt")


def test_command_line_missing_folder_exits_1(tmp_path, capsys):
    rc = C.main(["--runs", str(tmp_path), "--only", "spectrum", "tia", "--out", str(tmp_path / "png")])
    out = capsys.readouterr().out
    assert rc == 1
    assert "spectrum: FAILED: no run folder" in out and "tia: FAILED: no run folder" in out
    assert not (tmp_path / "png").exists()


def test_missing_file_and_figure_fail(tmp_path):
    roots = fake_run(tmp_path, "model_cal", "tt_sample_1", "trim_code = 48\n")
    d = os.path.join(roots, "spec", "model_cal", "tt_sample_1")
    with pytest.raises(C.CurveError, match="no figure"):
        C.run_figures(d, ["trim_code", "search_clocks"])
    with pytest.raises(C.CurveError, match="missing or empty"):
        C.need(d, "bits_main.txt")
    os.remove(os.path.join(d, "cells.spice"))
    with pytest.raises(C.CurveError, match="cells.spice"):
        C.netlist_source(d)


def test_netlist_source(tmp_path):
    d = tmp_path / "r"
    d.mkdir()
    (d / "cells.spice").write_text(CELLS)
    assert C.netlist_source(str(d)) == "transistors: ota1 extracted, the other cells schematic"
    (d / "cells.spice").write_text("* tia\n.subckt tia A B\n.ends\n")
    assert C.netlist_source(str(d)) == "transistors: schematic"


# ---- the TIA curve from the tia_ac run ----

def tia_run(tmp_path, pm_a=None):
    """A tia_ac run folder at tt: two-pole loops (P1 crossing higher than P2) and one-pole
    transresistances of 25 kohm (-3 dB at 300 and 400 kHz), with the figures the deck prints."""
    d = tmp_path / "runs" / "spec" / "tia_ac" / "tt"
    d.mkdir(parents=True)
    (d / "cells.spice").write_text(CELLS)
    f, da, pa = two_pole(1e4, 100.0, 3e6)
    _, db, pb = two_pole(1e4, 100.0, 1e6)
    za = 25e3 / (1 + 1j * f / 300e3)
    zb = 25e3 / (1 + 1j * f / 400e3)
    loop = ["frequency tdba tpha tdbb tphb"] + ["%.9g %.9g %.9g %.9g %.9g" % r for r in zip(f, da, pa, db, pb)]
    zt = ["frequency zdba zpha zdbb zphb"] + ["%.9g %.9g %.9g %.9g %.9g" % (x, 20 * math.log10(abs(a)),
          math.degrees(np.angle(a)), 20 * math.log10(abs(b)), math.degrees(np.angle(b))) for x, a, b in zip(f, za, zb)]
    (d / "tia_loop.wr").write_text("\n".join(loop) + "\n")
    (d / "tia_zt.wr").write_text("\n".join(zt) + "\n")
    fa, pma = exact(1e4, 100.0, 3e6)
    fb, pmb = exact(1e4, 100.0, 1e6)
    (d / "run.log").write_text("fca = %g\npm_a = %.6g\npm_b = %.6g\nfc_a_mhz = %.6g\nfc_b_mhz = %.6g\n"
                               % (fa, pma if pm_a is None else pm_a, pmb, fa / 1e6, fb / 1e6))
    return [str(tmp_path / "runs")], (fa, pma, fb, pmb)


def test_tia_curve_from_tia_ac(tmp_path):
    roots, (fa, pma, fb, pmb) = tia_run(tmp_path)
    what = C.tia(roots, str(tmp_path / "png"))
    assert (tmp_path / "png" / "tia.png").stat().st_size > 10000
    nums = [[float(w) for w in part.replace(",", "").split() if w[0].isdigit()] for part in what.split("; ")]
    assert nums[0] == pytest.approx([fa / 1e6, pma, 300.0], rel=0.01)
    assert nums[1] == pytest.approx([fb / 1e6, pmb, 400.0], rel=0.01)


def test_tia_curve_apart_from_the_printed_row_fails(tmp_path):
    roots, (_, pma, _, _) = tia_run(tmp_path, pm_a=None)
    log = tmp_path / "runs" / "spec" / "tia_ac" / "tt" / "run.log"
    log.write_text(log.read_text().replace("pm_a = %.6g" % pma, "pm_a = %.6g" % (pma + 2)))
    with pytest.raises(C.CurveError, match="copy A"):
        C.tia(roots, str(tmp_path / "png"))


def test_tia_curve_missing_file_or_figure_fails(tmp_path):
    roots, _ = tia_run(tmp_path)
    d = tmp_path / "runs" / "spec" / "tia_ac" / "tt"
    (d / "run.log").write_text("pm_a = 60\n")
    with pytest.raises(C.CurveError, match="no figure"):
        C.tia(roots, str(tmp_path / "png"))
    os.remove(d / "tia_zt.wr")
    with pytest.raises(C.CurveError, match="tia_zt.wr"):
        C.tia(roots, str(tmp_path / "png"))
