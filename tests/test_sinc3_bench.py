"""Tests of the decimator bench's reading and judging (benches/sinc3_bench.py).

Known answers from tests/cases/sinc3/ (its generator's docstring gives them by hand), tight enough
to catch a doubled word, a kernel one edge off or a swapped sign; valid one edge early or late;
every garbled, short or missing trace must fail. No simulation runs here.
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sinc3_bench as sb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "sinc3")
A, B = 3, 1008                  # trace index of n = 1 in releases A and B of known.trace


def known():
    return sb.read_trace(os.path.join(CASES, "known.trace"), edges=2010)


def known_lines():
    with open(os.path.join(CASES, "known.trace")) as f:
        return f.read().splitlines()


def missed(tr):
    return {k for k, ok, _ in sb.judge(tr)[0] if not ok}


# ---- kernel and known answer ----

def test_kernel():
    h = sb.kernel()
    assert len(h) == 748 and h.sum() == 15625000
    assert list(h[:3]) == [1, 3, 6] and list(h[-2:]) == [3, 1] and h[100] == 5151
    assert h[373] == h[374] == 46875 and h.max() == 46875
    assert list(h) == list(h[::-1])


def test_known_answer():
    tr = known()
    assert sb.releases(tr) == [(A, 1005), (B, 2010)]
    word, valid, writes = sb.expected(tr)
    assert [(s, nd, w) for s, nd, w in writes] == [
        (A, 250, 2511496), (A, 500, 12926008), (A, 750, 15624996), (A, 1000, 15625000),
        (B, 250, 0), (B, 500, 0), (B, 750, 0), (B, 1000, 5151)]
    # seen from the edge after the write, held until the next; 0 in reset
    assert word[A + 249] == 0 and word[A + 250] == 2511496 and word[A + 499] == 2511496
    assert word[1005] == 0 and word[B + 1000] == 5151
    assert [i for i, v in enumerate(valid) if v] == [A + 1000, B + 1000]
    assert missed(tr) == set()


@pytest.mark.parametrize("change", [
    lambda w: 2 * w,                # doubled
    lambda w: 15625000 - w,         # sign of the bits swapped
    lambda w: w + 1,
])
def test_wrong_words_fail(change):
    tr = known()
    for i in range(len(tr["word"])):
        if tr["word"][i]:
            tr["word"][i] = change(tr["word"][i])
    assert "words" in missed(tr)


@pytest.mark.parametrize("shift", [-1, +1])
def test_kernel_one_edge_off_fails(shift):
    # every bit traced one edge earlier or later: release A's first words or B's impulse move
    tr = known()
    for s, e in sb.releases(tr):
        b = tr["bs"][s:e]
        tr["bs"][s:e] = [0] + b[:-1] if shift > 0 else b[1:] + [0]
    assert "words" in missed(tr)


def test_write_one_edge_off_fails():
    tr = known()
    tr["word"][B + 999] = 5151            # written an edge early
    assert missed(tr) == {"hold"}
    tr = known()
    tr["word"][B + 1000] = 0              # an edge late
    assert missed(tr) == {"words"}


@pytest.mark.parametrize("d", [-1, +1])
def test_valid_early_or_late_fails(d):
    tr = known()
    tr["valid"][A + 1000] = 0
    tr["valid"][A + 1000 + d] = 1
    assert missed(tr) == {"valid"}


def test_unknown_word_counts():
    lines = known_lines()
    lines[500] = " ".join(lines[500].split()[:6] + ["x", "0"])
    lines[600] = " ".join(lines[600].split()[:7] + ["z"])
    tr = sb.parse_trace("\n".join(lines))
    assert tr["word"][500] is None and tr["valid"][600] is None
    assert missed(tr) == {"known", "hold", "valid"}


def test_range():
    tr = known()
    for i in range(A + 1000, 1005):
        tr["word"][i] = 15625001
    assert {"range", "words"} <= missed(tr)


# ---- valid rule at the window's ends: bits n = 249 .. 996 make word 1000 ----

@pytest.mark.parametrize("field,n,ok", [
    ("busy", 249, False), ("busy", 248, True), ("busy", 996, False), ("busy", 997, True),
    ("rst_int", 249, False), ("rst_int", 997, True),
    ("trim", 249, False), ("trim", 248, True), ("trim", 997, True),
])
def test_valid_rule_ends(field, n, ok):
    tr = known()
    if field == "trim":
        for i in range(A + n - 1, 1005):
            tr["trim"][i] = 65            # the change is unclean at n only
    else:
        tr[field][A + n - 1] = 1
    valid = sb.expected(tr)[1]
    assert valid[A + 1000] == int(ok)
    assert ("valid" in missed(tr)) == (not ok)


def test_first_words_never_valid():
    # word 750 takes bits -1 and 0, which precede the release
    tr = known()
    tr["valid"][A + 750] = 1
    assert missed(tr) == {"valid"}


def test_marks_case_valid_words():
    """The bench's marks case, its valid words by hand (bits n_d-751 .. n_d-4)."""
    n = 4 + 6010
    tr = {k: [0] * n for k in sb.FIELDS}
    tr["edge"] = list(range(1, n + 1))
    for i in range(n):
        k = i - 3                       # n of the release at index 4
        tr["rst_n"][i] = int(k >= 1)
        tr["trim"][i] = 65 if k >= 1249 else 64
        tr["rst_int"][i] = int(2746 <= k <= 2760)
        tr["busy"][i] = int(3997 <= k <= 4498)
    valid = sb.expected(tr)[1]
    want = next(c for c in sb.CASES if c["name"] == "density_50_marks")["valid_at"]
    assert [i - 4 for i, v in enumerate(valid) if v] == want


# ---- reading ----

def test_garbled_truncated_missing_fail():
    for name in ("garbled.trace", "truncated.trace", "no_such.trace"):
        with pytest.raises(sb.BenchError):
            sb.read_trace(os.path.join(CASES, name))


def test_short_trace_fails():
    with pytest.raises(sb.BenchError):
        sb.read_trace(os.path.join(CASES, "known.trace"), edges=2011)


@pytest.mark.parametrize("edit", [
    lambda t: t[:1] + t[2:],                            # an edge missing
    lambda t: t[:5] + [t[5] + " 0"],                    # extra field
    lambda t: [t[0].replace("64", "128", 1)] + t[1:],   # trim out of range
    lambda t: [t[0].replace(" 1 1 1 ", " 2 1 1 ", 1)] + t[1:],
    lambda t: t[:4] + [t[4].replace("64 0 0", "64 -5 0")],
    lambda t: t[:4] + [t[4].replace("64 0 0", "64 0 2")],
    lambda t: t[:4] + [t[4].replace("64 0 0", "64 1e3 0")],
    lambda t: t[3:],                                    # does not start at edge 1
    lambda t: [x.replace(" 0 1 1 1 ", " 1 1 1 1 ", 1) for x in t[:3]] + t[3:],   # not in reset first
    lambda t: [],
])
def test_parse_garbled_fails(edit):
    t = known_lines()[:20]
    with pytest.raises(sb.BenchError):
        sb.parse_trace("\n".join(edit(t)))


@pytest.mark.parametrize("log", [
    "", "end nodone 3000", "end edges", "end edges 12\nend edges 12", "end edges twelve",
])
def test_end_line_garbled_fails(log):
    with pytest.raises(sb.BenchError):
        sb.end_edges(log)


def test_end_line():
    assert sb.end_edges("x\nend edges 6014\n") == 6014
