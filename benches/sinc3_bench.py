"""sinc3_bench: the sinc3 decimator's words and valid flag against its documented timing (Icarus)."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_sim as ls  # noqa: E402

IDEAL = os.path.join(ls.ROOT, "model", "ideal.params")
SOURCES = ["model/rolux_model.sv", "rtl/rolux_cal.sv", "rtl/rolux_sinc3.sv", "rtl/rolux_logic.sv",
           "tb/sinc3_bench_tb.sv"]

R = 250                         # decimation
TAPS = 3 * R - 2
FULL = R ** 3
LAG = 4                         # the newest bit in word n_d is b_(n_d-4)
PAD = TAPS + LAG
FIELDS = ("edge", "rst_n", "bs", "rst_int", "busy", "trim", "word", "valid")


class BenchError(Exception):
    pass


def kernel():
    box = np.ones(R, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


_UNKNOWN = re.compile(r"^[xXzZ]+$")


def parse_trace(text, edges=None):
    """Trace lines as a dict of lists; an x or z word or valid reads None. Edges must run 1, 2, ..
    and number `edges` when given; the trace must begin in reset."""
    tr = {k: [] for k in FIELDS}
    for n, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if len(tok) != len(FIELDS):
            raise BenchError("trace line %d: %d fields: %r" % (n, len(tok), line))
        try:
            v = [int(t) for t in tok[:6]]
            v += [None if _UNKNOWN.match(t) else int(t) for t in tok[6:]]
        except ValueError:
            raise BenchError("trace line %d garbled: %r" % (n, line))
        if v[0] != n:
            raise BenchError("trace line %d is edge %d" % (n, v[0]))
        if any(x not in (0, 1) for x in v[1:5]) or not 0 <= v[5] <= 127 \
                or (v[6] is not None and v[6] < 0) or v[7] not in (0, 1, None):
            raise BenchError("trace line %d out of range: %r" % (n, line))
        for k, x in zip(FIELDS, v):
            tr[k].append(x)
    if not tr["edge"]:
        raise BenchError("empty trace")
    if tr["rst_n"][0]:
        raise BenchError("the trace does not begin in reset")
    if edges is not None and len(tr["edge"]) != edges:
        raise BenchError("%d trace lines, %d edges expected" % (len(tr["edge"]), edges))
    return tr


def read_trace(path, edges=None):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BenchError("trace: %s" % e)
    return parse_trace(text, edges)


def releases(tr):
    """[(first index, end index)] of each stretch with rst_n high."""
    out = []
    rst_n = tr["rst_n"]
    for i in range(1, len(rst_n)):
        if rst_n[i] and not rst_n[i - 1]:
            e = i
            while e < len(rst_n) and rst_n[e]:
                e += 1
            out.append((i, e))
    return out


def expected(tr):
    """Word and valid at every edge by the documented timing; the written words [(s, n_d, word)].

    With n counted from each release (n = 1 at its first edge) and b_n the bit traced at edge n (0 for
    n <= 0), the word of edge n_d = 250 m is sum h[k] b_(n_d-4-k) over the 748 taps of three 250-long
    boxcars, seen from edge n_d + 1; valid is 1 at edge n_d + 1 only, when bits n_d-751 .. n_d-4 are
    clean (rst_int 0, busy 0, trim as at the edge before, n >= 1)."""
    h = kernel()
    n_all = len(tr["edge"])
    word = [0] * n_all
    valid = [0] * n_all
    writes = []
    for s, e in releases(tr):
        # b_n and whether it is unclean at index PAD + n - 1; n <= 0 reads 0 and unclean
        bits = np.array([0] * PAD + tr["bs"][s:e], dtype=np.int64)
        unclean = [1] * PAD + [int(tr["rst_int"][i] or tr["busy"][i] or tr["trim"][i] != tr["trim"][i - 1])
                               for i in range(s, e)]
        count = np.cumsum([0] + unclean)
        held = 0
        for i in range(s, e):
            nd = i - s                    # edge i has n = i - s + 1 and sees the word of edge n - 1
            v = 0
            if nd >= R and nd % R == 0:
                newest = PAD + nd - LAG - 1
                held = int(np.dot(h, bits[newest - np.arange(TAPS)]))
                writes.append((s, nd, held))
                v = int(count[newest + 1] - count[newest + 1 - TAPS] == 0)
            word[i] = held
            valid[i] = v
    return word, valid, writes


def judge(tr):
    """[(check, ok, text)] of the timing rules, and the words as traced at each write
    [(s, n_d, word, valid)] (seen at index s + n_d)."""
    want_w, want_v, writes = expected(tr)
    idx = len(tr["edge"])
    unknown = sum(1 for k in ("word", "valid") for x in tr[k] if x is None)
    out_range = sum(1 for x in tr["word"] if x is not None and not 0 <= x <= FULL)
    write_at = {s + nd for s, nd, _ in writes}
    bad_w = [i for i in write_at if tr["word"][i] != want_w[i]]
    bad_h = [i for i in range(idx) if i not in write_at and tr["word"][i] != want_w[i]]
    bad_v = [i for i in range(idx) if tr["valid"][i] != want_v[i]]

    def first(bad, k, want):
        i = min(bad) if bad else 0
        return " (first at edge %d: %s, %s expected)" % (i + 1, tr[k][i], want[i]) if bad else ""
    checks = [
        ("known", unknown == 0, "%d x or z words or valids" % unknown),
        ("range", out_range == 0, "%d words outside 0 .. %d" % (out_range, FULL)),
        ("words", not bad_w, "%d of %d words differ from the convolution%s" % (
            len(bad_w), len(write_at), first(bad_w, "word", want_w))),
        ("hold", not bad_h, "%d edges between writes with another word%s" % (
            len(bad_h), first(bad_h, "word", want_w))),
        ("valid", not bad_v, "%d edges with valid against the rule%s" % (
            len(bad_v), first(bad_v, "valid", want_v))),
    ]
    return checks, [(s, nd, tr["word"][s + nd], tr["valid"][s + nd]) for s, nd, _ in writes]


def judge_case(c, tr):
    checks, words = judge(tr)
    rel = releases(tr)
    checks.append(("releases", len(rel) == c.get("releases", 1), "%d releases" % len(rel)))
    seen = [w for _, nd, w, v in words if v == 1]
    checks.append(("valid_words", len(seen) >= c["min_valid"],
                   "%d valid words (at least %d)" % (len(seen), c["min_valid"])))
    if "density" in c:
        # a first-order sigma-delta is within one bit of the density in any 250 bits
        tol = 0 if c["density"] in (0, 100) else FULL / R
        full = [w for _, nd, w, _ in words if nd - LAG - (TAPS - 1) >= 1]
        bad = [w for w in full if w is None or abs(w - c["density"] / 100 * FULL) > tol]
        checks.append(("density", bool(full) and not bad, "%d of %d full-kernel words off %d %%" % (
            len(bad), len(full), c["density"])))
    if "valid_at" in c:
        at = [nd for _, nd, _, v in words if v == 1]
        checks.append(("valid_at", at == c["valid_at"], "valid words at n_d %s" % at))
    if c["mode"] == "sine":
        d = [w / FULL for w in seen if w is not None]
        # density 0.5 +- 0.2; the words see 0.5 +- 0.185 (the kernel's gain at 500 Hz is 0.925)
        ok = bool(d) and len(d) == len(seen) and 0.25 <= min(d) <= 0.4 and 0.6 <= max(d) <= 0.75
        checks.append(("sine", ok, "valid words span %.3f .. %.3f of full scale" % (
            min(d, default=0), max(d, default=0))))
    if c["mode"] == "overload":
        p = sum(1 for i in range(1, len(tr["edge"]))
                if tr["rst_int"][i] and not tr["rst_int"][i - 1] and not tr["busy"][i])
        checks.append(("overload", p >= 4, "%d overload rst_int pulses" % p))
    return checks, len(words), len(seen)


def case(name, mode, clocks, min_valid, **kw):
    return dict(name=name, mode=mode, clocks=clocks, min_valid=min_valid, **kw)


CASES = [
    case("density_0", "alone", 3010, 9, density=0),
    case("density_10", "alone", 3010, 9, density=10),
    case("density_50_marks", "marks", 6010, 10, density=50,
         valid_at=[1000, 1250, 2250, 2500, 3750, 4000, 5250, 5500, 5750, 6000]),
    case("density_90", "alone", 3010, 9, density=90),
    case("density_100", "alone", 3010, 9, density=100),
    case("reset_mid_run", "reset", 4300, 9, density=30, releases=2),
    case("sine", "sine", 4000, 10),
    case("overload", "overload", 2000, 4),
]
MIN_EDGES_LOGIC = 2352          # the shortest calibration


def end_edges(text):
    """E of the test bench's one end line `end edges E`."""
    ends = [line.split() for line in text.splitlines() if line.startswith("end")]
    if len(ends) != 1 or len(ends[0]) != 3 or ends[0][:2] != ["end", "edges"] or not ends[0][2].isdigit():
        raise BenchError("no end line or a garbled one: %s" % [" ".join(e) for e in ends])
    return int(ends[0][2])


def run_case(c, d, vvp):
    trace = os.path.join(d, "%s.trace" % c["name"])
    if os.path.exists(trace):
        os.remove(trace)
    args = ["+params=" + IDEAL, "+trace=" + trace, "+mode=" + c["mode"], "+clocks=%d" % c["clocks"],
            "+density=%d" % c.get("density", 0)]
    text = ls.simulate(vvp, args, os.path.join(d, "%s.log" % c["name"]), d)
    edges = end_edges(text)
    need = 4 + c["clocks"] if c["mode"] in ("alone", "marks", "reset") else MIN_EDGES_LOGIC + c["clocks"]
    if edges < need:
        raise BenchError("%s: %d edges, at least %d expected" % (c["name"], edges, need))
    return judge_case(c, read_trace(trace, edges))


def main():
    def run(c, d, vvp):
        checks, n_words, n_valid = run_case(c, d, vvp)
        missed = ["\n    missed %s: %s" % (k, t) for k, ok, t in checks if not ok]
        return checks, "%-18s %s  words %2d  valid %2d  checks %d%s" % (
            c["name"], "miss" if missed else "pass", n_words, n_valid, len(checks), "".join(missed))
    return ls.self_checking_main("sinc3_bench", SOURCES, CASES, run, (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
