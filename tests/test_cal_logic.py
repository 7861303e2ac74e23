"""Tests of the logic benches' own reading and judging (benches/logic_reset.py, benches/cal_bench.py)."""
# Known answers tight enough to catch an edge or tap off by one, a swapped decision or a doubled
# weight; every garbled or missing input must fail. No simulation runs here.
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cal_bench as cb  # noqa: E402
import logic_reset as lr  # noqa: E402
import logic_sim as ls  # noqa: E402


# ---- logic_reset ----

def chk(trim="1000000", rst="1", busy="1", done="0", pre="0" * 15, post="0" * 15, clock=3,
        word="0" * 24, valid="0"):
    return "chk run %d trim %s rst_int %s busy %s done %s code_pre %s code_post %s word %s valid %s" % (
        clock, trim, rst, busy, done, pre, post, word, valid)


def test_reset_known_answer():
    text = "\n".join([chk(), chk(post="0" * 14 + "x"), chk(trim="10z0000"), chk(valid="x"), "end checks 4"])
    u = lr.parse(text, min_checks=4)
    assert u == {"trim": True, "rst_int": False, "busy": False, "done": False,
                 "code_pre": False, "code_post": True, "word": False, "valid": True}
    u = lr.parse("\n".join([chk(word="x" + "0" * 23), "end checks 1"]), min_checks=1)
    assert [k for k, v in u.items() if v] == ["word"]
    assert sum(lr.parse("\n".join([chk(), "end checks 1"]), min_checks=1).values()) == 0


@pytest.mark.parametrize("text", [
    chk() + "\n",                                              # no end line
    chk() + "\nend checks 2\n",                                # count differs
    chk() + "\nend checks 1\nend checks 1\n",                  # two end lines
    chk(trim="100000") + "\nend checks 1\n",                   # 6 bits for 7
    chk(word="0" * 23) + "\nend checks 1\n",                   # 23 bits for 24
    chk(rst="2") + "\nend checks 1\n",                         # not binary
    chk().replace("busy", "bsy") + "\nend checks 1\n",         # wrong name
    chk() + " extra\nend checks 1\n",                          # extra field
    chk().replace("run 3", "run three") + "\nend checks 1\n",  # no clock
    "",
])
def test_reset_garbled_fails(text):
    with pytest.raises(ValueError):
        lr.parse(text, min_checks=1)


def test_reset_too_few_checks_fails():
    with pytest.raises(ValueError):
        lr.parse(chk() + "\nend checks 1\n", min_checks=2)


def test_compile_missing_source_fails(tmp_path):
    with pytest.raises(ls.SimError):
        ls.compile_sv(["rtl/no_such_file.sv"], str(tmp_path / "x.vvp"))


# ---- cal_bench: measurement ----

def test_weights():
    w = [cb.weight(j) for j in range(256)]
    assert sum(w) == 16384
    assert (w[0], w[126], w[127], w[128], w[254], w[255]) == (1, 127, 128, 127, 1, 0)
    with pytest.raises(cb.BenchError):
        cb.weight(256)


def test_window_code_taps():
    e = 400
    bits = [0] * 500
    assert cb.window_code(bits, e) == 0
    for idx, want in ((e - 256, 1), (e - 256 + 127, 128), (e - 2, 1), (e - 1, 0), (e - 257, 0),
                      (e - 256 + 128, 127)):
        b = [0] * 500
        b[idx] = 1
        assert cb.window_code(b, e) == want, idx
    assert cb.window_code([1] * 500, e) == 16384
    with pytest.raises(cb.BenchError):
        cb.window_code(bits, 255)


def test_expected_code():
    assert cb.expected_code(0.0, 25e3) == pytest.approx(1638.4)
    # one trim LSB at 25 kohm: 6.25 nA x 25 k / 0.5 V x 0.8 x 16384 = 4.096 codes, sign kept
    assert cb.expected_code(6.25e-9, 25e3) - 1638.4 == pytest.approx(4.096)
    assert cb.expected_code(-6.25e-9, 25e3) - 1638.4 == pytest.approx(-4.096)


def model(ios=0.0, ios1=0.0, chop=0):
    return {"rt": 25e3, "ios": ios, "ios1": ios1, "chop": chop, "trim_a": [cb.ideal_trim(c) for c in range(128)],
            "end": "done"}


def test_residual_and_best():
    m = model(ios=+10e-9)
    assert cb.residual(m, 64, 0.0) == pytest.approx(10e-9)
    assert cb.residual(m, 62, 2e-9) == pytest.approx(-0.5e-9)
    assert cb.best_residual(m, 0.0) == pytest.approx(2.5e-9)      # code 62: -2.5, code 63: +3.75


def test_residual_with_chop():
    # +130 nA of which OTA1 +120 nA: CHOP low leaves it all, CHOP high the TIA's +10 nA alone
    assert cb.residual(model(ios=130e-9, ios1=120e-9, chop=0), 64, 0.0) == pytest.approx(130e-9)
    assert cb.residual(model(ios=130e-9, ios1=120e-9, chop=1), 64, 0.0) == pytest.approx(10e-9)
    # OTA1's share of the other sign: -110 nA of which OTA1 -120 nA leaves +10 nA
    assert cb.residual(model(ios=-110e-9, ios1=-120e-9, chop=1), 62, 0.0) == pytest.approx(-2.5e-9)
    assert cb.best_residual(model(ios=130e-9, ios1=120e-9, chop=1), 0.0) == pytest.approx(2.5e-9)


def test_offset_changes_with_ota1():
    # +220 nA of which OTA1 +120 nA: the TIA's 100 nA at VTIA is -2.5 mV, OTA1's 120 nA x 25 k / 0.75 = -4 mV
    c = cb.offset_changes(220e-9, 120e-9)
    assert c["tia_vos_v"] == pytest.approx(-2.5e-3) and c["vos1_v"] == pytest.approx(-4e-3)
    c = cb.offset_changes(-20e-9, 120e-9)
    assert c["tia_vos_v"] == pytest.approx(+3.5e-3) and c["vos1_v"] == pytest.approx(-4e-3)


# ---- cal_bench: parameter copies ----

def test_dnl_changes():
    a = [cb.ideal_trim(c) for c in range(128)]
    for carry, dnl in ((64, +1.0), (64, -1.5), (32, +1.0), (32, -1.5)):
        t = list(a)
        for k, v in cb.dnl_changes(carry, dnl).items():
            t[int(k[-3:])] = v
        steps = [(t[c] - t[c - 1]) / cb.LSB_A for c in range(1, 128)]
        assert steps[carry - 1] == pytest.approx(1 + dnl)
        assert all(s == pytest.approx(1.0) for i, s in enumerate(steps) if i != carry - 1)
        assert t[64] == 0.0
    with pytest.raises(cb.BenchError):
        cb.dnl_changes(65, 1.0)


def test_write_params(tmp_path):
    src = tmp_path / "a.params"
    src.write_text("# head\nrt_ohm 25000  # ohm\ntia_vos_v 0\nvos1_v 0\n\nnoise_white_v 0\n")
    dst = tmp_path / "b.params"
    cb.write_params(str(src), str(dst), cb.offset_changes(100e-9))
    rows = {r[0]: float(r[1]) for r in cb.read_params(str(dst)) if r[0]}
    assert rows == {"rt_ohm": 25000.0, "tia_vos_v": pytest.approx(-2.5e-3), "vos1_v": 0.0,
                    "noise_white_v": 0.0}
    with pytest.raises(cb.BenchError):
        cb.write_params(str(src), str(dst), {"no_such_name": 1.0})
    bad = tmp_path / "c.params"
    bad.write_text("rt_ohm 25000 7\n")
    with pytest.raises(cb.BenchError):
        cb.write_params(str(bad), str(dst), {})
    bad.write_text("rt_ohm 25k\n")
    with pytest.raises(ValueError):
        cb.read_params(str(bad))


# ---- cal_bench: test bench output ----

def model_text(skip=None, end="end done 10"):
    lines = ["model rt_ohm 2.5e4", "model ios_a -1.0e-9", "model ios1_a 3.0e-9", "model chop 1"]
    lines += ["model trim_a %d %.6e" % (c, cb.ideal_trim(c)) for c in range(128) if c != skip]
    return "\n".join(lines + ([end] if end else []))


def test_parse_model():
    m = cb.parse_model(model_text())
    assert m["rt"] == 25e3 and m["ios"] == -1e-9 and m["trim_a"][0] == pytest.approx(-400e-9)
    assert m["ios1"] == 3e-9 and m["chop"] == 1
    assert cb.parse_model(model_text().replace("model chop 1", "model chop 0"))["chop"] == 0
    assert cb.parse_model(model_text(end="end limit 12000"))["end"] == "limit"


@pytest.mark.parametrize("text", [
    model_text(skip=17),
    model_text(end=None),
    model_text(end="end maybe 3"),
    model_text() + "\nmodel ios_a 0",
    model_text().replace("model rt_ohm 2.5e4", "model rt_ohm 25k"),
    model_text().replace("model rt_ohm 2.5e4", "model rt_ohm 0"),
    model_text().replace("model rt_ohm 2.5e4", ""),
    model_text().replace("model ios1_a 3.0e-9", ""),
    model_text().replace("model chop 1", ""),
    model_text().replace("model chop 1", "model chop 2"),
    model_text().replace("model chop 1", "model chop x"),
    model_text() + "\nmodel chop 0",
    model_text().replace("model ios1_a 3.0e-9", "model ios1_a nan"),
])
def test_parse_model_garbled_fails(text):
    with pytest.raises(cb.BenchError):
        cb.parse_model(text)


def trace_line(edge, rst_n=1, bs=0, rst_int=0, trim=64, busy=1, done=0, pre=0, post=0, iin=0.0):
    return "%d %d %d %d %d %d %d %d %d %.6e" % (edge, rst_n, bs, rst_int, trim, busy, done, pre, post, iin)


def test_parse_trace():
    tr = cb.parse_trace("\n".join([trace_line(1, rst_n=0, rst_int=1), trace_line(2, bs=1, iin=1e-6)]))
    assert tr["rst_n"] == [0, 1] and tr["bs"] == [0, 1] and tr["iin"] == [0.0, 1e-6]


@pytest.mark.parametrize("lines", [
    [trace_line(1), trace_line(3)],                     # an edge missing
    [trace_line(1), trace_line(2)[:-3]],                # cut short
    [trace_line(1).replace(" 64 ", " x ")],             # unknown trim
    [trace_line(1, trim=128)],
    [trace_line(1, pre=16385)],
    [trace_line(1, bs=2)],
    [trace_line(1).replace("0.000000e+00", "nan")],
    [],
])
def test_parse_trace_garbled_fails(lines):
    with pytest.raises(cb.BenchError):
        cb.parse_trace("\n".join(lines))


# ---- cal_bench: judging, on traces built to known answers ----

def bits_for(code):
    """255 window bits whose sinc2 code is `code` (largest weights first)."""
    w = [cb.weight(j) for j in range(255)]
    b = [0] * 255
    left = code
    for j in sorted(range(255), key=lambda j: -w[j]):
        if w[j] <= left:
            b[j] = 1
            left -= w[j]
    assert left == 0
    return b


def build_trace(codes, trims, final, skip_pair=False, rst_len=16):
    """A calibration from a release at index 4 with window codes `codes` and the trials `trims`
    (one a window; the logic's trim after the last window is the last entry)."""
    s = 4
    e = s + cb.WAIT_RESET + cb.WINDOW - 1
    ends = [e + k * cb.TRIAL for k in range(len(codes))]
    d = ends[-1] + 1
    n = d + 5
    tr = {k: [0] * n for k in cb.FIELDS}
    tr["edge"] = list(range(1, n + 1))
    tr["iin"] = [0.0] * n
    for i in range(n):
        tr["rst_n"][i] = 1 if i >= s else 0
        tr["rst_int"][i] = 1 if i < s + rst_len else 0
        tr["busy"][i] = 1 if i < d else 0
        tr["done"][i] = 1 - tr["busy"][i]
        tr["trim"][i] = 64
    for k, (c, t) in enumerate(zip(codes, trims)):
        lo = ends[k - 1] + 1 if k else s
        for i in range(lo, ends[k] + 1):
            tr["trim"][i] = t
        b = bits_for(c)
        for j in range(255):
            tr["bs"][ends[k] - 256 + j] = b[j]
    for i in range(ends[-1] + 1, n):
        tr["trim"][i] = final
    for i in range(ends[0] + 1, n):
        tr["code_pre"][i] = codes[0]
    for i in range(d, n):
        tr["code_post"][i] = codes[-1]
    return tr, s, d


# codes of windows 0..8 and the trials they imply by hand (THR 1640, SUM_MID 3277):
# 1700 > THR: TRIM6 off, try 32; 1600 keep: try 48; 1650 off: 40; 1640 keep (equal): 44;
# 1641 off: 42; 1630 keep: 43; 1639 keep TRIM0: k = 43, try 44; pair 1639 + 1645 = 3284 >= 3277: 43
CODES = [1700, 1600, 1650, 1640, 1641, 1630, 1639, 1645, 1638]
TRIMS = [64, 32, 48, 40, 44, 42, 43, 44, 43]


def test_replay_known_answer():
    tr, s, d = build_trace(CODES, TRIMS, 43)
    bad, final, codes = cb.replay_search(tr, s + cb.WAIT_RESET + cb.WINDOW - 1, d)
    assert bad == [] and final == 43 and codes == CODES


def test_replay_pair_other_way():
    # pair 1639 + 1636 = 3275 < 3277: k + 1 = 44 is nearer
    codes = CODES[:7] + [1636, 1640]
    tr, s, d = build_trace(codes, TRIMS[:8] + [44], 44)
    bad, final, _ = cb.replay_search(tr, s + cb.WAIT_RESET + cb.WINDOW - 1, d)
    assert bad == [] and final == 44


def test_replay_trim0_dropped():
    # 1641 at the TRIM0 trial (43): k = 42, the pair trial measures 42; 1641 + 1637 = 3278: 42
    codes = CODES[:6] + [1641, 1637, 1637]
    tr, s, d = build_trace(codes, TRIMS[:7] + [42, 42], 42)
    bad, final, _ = cb.replay_search(tr, s + cb.WAIT_RESET + cb.WINDOW - 1, d)
    assert bad == [] and final == 42


def test_replay_k127_skips_pair():
    codes = [1600] * 7 + [1630]
    trims = [64, 96, 112, 120, 124, 126, 127, 127]
    tr, s, d = build_trace(codes, trims, 127)
    bad, final, _ = cb.replay_search(tr, s + cb.WAIT_RESET + cb.WINDOW - 1, d)
    assert bad == [] and final == 127


@pytest.mark.parametrize("k,t", [(1, 96), (7, 43), (8, 44), (4, 45)])
def test_replay_wrong_decision_fails(k, t):
    trims = list(TRIMS)
    trims[k] = t
    tr, s, d = build_trace(CODES, trims, trims[-1])
    bad, _, _ = cb.replay_search(tr, s + cb.WAIT_RESET + cb.WINDOW - 1, d)
    assert bad


def test_replay_timing_and_codes_checked():
    tr, s, d = build_trace(CODES, TRIMS, 43)
    e_pre = s + cb.WAIT_RESET + cb.WINDOW - 1
    assert cb.replay_search(tr, e_pre + 1, d)[0]            # window a clock late
    tr["code_post"][d] += 1
    assert cb.replay_search(tr, e_pre, d)[0]


def test_judge_cal_and_reset():
    tr, s, d = build_trace(CODES, TRIMS, 43)
    assert cb.calibrations(tr) == [("reset", s, d)]
    m = model(ios=+131.0e-9)                                # 43: -131.25 nA trim, residual -0.25 nA
    checks, f = cb.judge_cal(tr, m, "reset", s, d, 1.25, 8.0)
    got = {k: ok for k, ok, _ in checks}
    assert f["trim"] == 43 and f["res_na"] == pytest.approx(-0.25)
    assert got["residual_15na"] and got["residual_vs_best"] and got["search"] and got["done"]
    assert not got["code_pre"]                              # 1700 against 1638.4 + 131 nA's 85.8 codes
    assert got["code_post"]
    m2 = model(ios=+150.0e-9)                               # residual +18.75 nA at 43
    got2 = {k: ok for k, ok, _ in cb.judge_cal(tr, m2, "reset", s, d, 1.25, 8.0)[0]}
    assert not got2["residual_15na"] and not got2["residual_vs_best"]
    assert all(ok for _, ok, _ in cb.judge_reset(tr))
    tr15, _, _ = build_trace(CODES, TRIMS, 43, rst_len=15)
    assert not all(ok for _, ok, _ in cb.judge_reset(tr15))


def ovl_trace(run, width):
    """Bits: 10 % pattern, then `run` ones; a pulse of `width` two edges after the run's last bit."""
    n = 400
    tr = {k: [0] * n for k in cb.FIELDS}
    tr["edge"] = list(range(1, n + 1))
    tr["iin"] = [0.0] * n
    tr["rst_n"] = [1] * n
    for i in range(0, 100, 10):
        tr["bs"][i] = 1
    last = 100 + run - 1
    for i in range(100, last + 1):
        tr["bs"][i] = 1
    first = last + 2
    for i in range(first, first + width):
        tr["rst_int"][i] = 1
    for i in range(first + width + 1, n, 10):
        tr["bs"][i] = 1
    return tr


def test_overload_known_answer():
    ok, pulses = cb.judge_overload(ovl_trace(64, 2), True)
    assert all(o for _, o, _ in ok) and pulses == [(165, 2)]
    assert not all(o for _, o, _ in cb.judge_overload(ovl_trace(63, 2), True)[0])   # cause
    assert not all(o for _, o, _ in cb.judge_overload(ovl_trace(64, 1), True)[0])   # width
    assert not all(o for _, o, _ in cb.judge_overload(ovl_trace(64, 3), True)[0])
    assert not all(o for _, o, _ in cb.judge_overload(ovl_trace(64, 2), False)[0])  # spurious
    tr = ovl_trace(80, 0)                                   # a run left unanswered
    assert not all(o for _, o, _ in cb.judge_overload(tr, True)[0])
    assert cb.longest_runs([0, 1, 1, 1, 0, 0], 0, 6) == 3


def test_case_line_has_no_figure_syntax():
    tr, s, d = build_trace(CODES, TRIMS, 43)
    checks, f = cb.judge_cal(tr, model(ios=+131.0e-9), "reset", s, d, 1.25, 8.0)
    line = cb.case_line("x", checks, f)
    assert "=" not in line and line.startswith("x") and "miss" in line and "missed code_pre" in line
