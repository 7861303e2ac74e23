"""cal_bench: the calibration logic (rtl/rolux_cal.sv) around the channel model, self-checking."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_sim as ls  # noqa: E402

ROOT = ls.ROOT
IDEAL = os.path.join(ROOT, "model", "ideal.params")
SOURCES = ["model/rolux_model.sv", "rtl/rolux_cal.sv", "tb/cal_bench_tb.sv"]

LSB_A = 6.25e-9                 # trim step of the architecture
FULL = 16384                    # code of full density
LIMIT_RES_A = 15e-9             # DR 5
# A noiseless 256-clock window read up to 7.3 codes (1.8 LSB) from the density of its residual
# (sd 1.4; 60 offsets, every window position over 2048 clocks at the trim found), so a decision
# near the threshold can go either way: over 200 random offsets the noiseless search ended at
# most 1.0 LSB beyond the best reachable code.
TOL_BEST_LSB = 1.25             # noiseless, beyond the best reachable code
TOL_CODE = 8.0                  # codes, a noiseless window against the density of its residual
LIMIT_CAL = 2640                # clocks from a release or start to done (9 windows)
LIMIT_RUN = 12000               # clocks a case may run from the first release
WAIT_RESET = 80                 # clocks from the release to the first window (RST 16, then 64)
WAIT_START = 64                 # clocks from a start to the first window
RST_CLOCKS = 16
OVL_BITS = 64
MAX_RUN = OVL_BITS + 4          # equal bits in a row that an answered overload can leave
WINDOW = 256


class BenchError(Exception):
    pass


# ---- parameter copies ----

def read_params(path):
    """[(name, value text, rest of line) or (None, line)] of a parameter file, in order."""
    rows = []
    with open(path) as f:
        for line in f:
            body = line.split("#", 1)[0].split()
            if not body:
                rows.append((None, line))
                continue
            if len(body) != 2:
                raise BenchError("%s: not a name and a value: %r" % (path, line))
            float(body[1])
            rows.append((body[0], body[1], line))
    return rows


def write_params(src, dst, changes):
    """Copy `src` to `dst` with the values of `changes` {name: value}; every name must be there once."""
    rows = read_params(src)
    names = [r[0] for r in rows if r[0] is not None]
    for n in changes:
        if names.count(n) != 1:
            raise BenchError("%s: %s appears %d times" % (src, n, names.count(n)))
    with open(dst, "w") as f:
        for r in rows:
            if r[0] is None:
                f.write(r[1])
            elif r[0] in changes:
                f.write("%-14s %.9e    # planted by cal_bench\n" % (r[0], changes[r[0]]))
            else:
                f.write(r[2] if r[2].endswith("\n") else r[2] + "\n")


def ideal_trim(code):
    return (code - 64) * LSB_A


def dnl_changes(carry, dnl_lsb):
    """trim_a of every code below `carry` moved by -dnl_lsb LSB: the step into `carry` is 1 + dnl_lsb
    LSB and every other step is ideal; code 64 keeps no current."""
    if not 1 <= carry <= 64:
        raise BenchError("carry %d outside 1..64" % carry)
    return {"trim_a_%03d" % c: ideal_trim(c) - dnl_lsb * LSB_A for c in range(carry)}


VOS1_REFERRAL = 0.75            # OTA1's offset at VTIA: (Cs + Cr) / (2 Cs) of the ideal channel


def offset_changes(ios_a, ios1_a=0.0, rt_ohm=25e3):
    """tia_vos_v and vos1_v for a zero-current offset ios_a (CHOP low) as an input current, of
    which ios1_a is OTA1's: ios1_a = -0.75 vos1_v / Rt, ios_a - ios1_a = -tia_vos_v / Rt."""
    return {"tia_vos_v": -(ios_a - ios1_a) * rt_ohm, "vos1_v": -ios1_a * rt_ohm / VOS1_REFERRAL}


# ---- test bench output ----

def parse_model(text):
    """rt_ohm, ios_a, ios1_a, chop and trim_a[0..127] as the test bench printed them; the end line's kind."""
    rt = ios = ios1 = chop = None
    trim = {}
    end = None
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "model":
            try:
                if len(tok) == 3 and tok[1] == "rt_ohm" and rt is None:
                    rt = float(tok[2])
                elif len(tok) == 3 and tok[1] == "ios_a" and ios is None:
                    ios = float(tok[2])
                elif len(tok) == 3 and tok[1] == "ios1_a" and ios1 is None:
                    ios1 = float(tok[2])
                elif len(tok) == 3 and tok[1] == "chop" and chop is None and tok[2] in ("0", "1"):
                    chop = int(tok[2])
                elif len(tok) == 4 and tok[1] == "trim_a" and int(tok[2]) not in trim:
                    trim[int(tok[2])] = float(tok[3])
                else:
                    raise ValueError
            except ValueError:
                raise BenchError("garbled or repeated model line: %r" % line)
        elif tok[0] == "end":
            if len(tok) != 3 or tok[1] not in ("done", "limit") or end is not None:
                raise BenchError("garbled end line: %r" % line)
            end = tok[1]
    if rt is None or ios is None or ios1 is None or chop is None:
        raise BenchError("rt_ohm, ios_a, ios1_a or chop missing from the model lines")
    if sorted(trim) != list(range(128)):
        raise BenchError("trim_a incomplete: %d of 128 codes" % len(trim))
    if end is None:
        raise BenchError("no end line: the test bench did not finish")
    for v in [rt, ios, ios1] + list(trim.values()):
        if not math.isfinite(v):
            raise BenchError("a model figure is not finite")
    if rt <= 0:
        raise BenchError("rt_ohm %g" % rt)
    return {"rt": rt, "ios": ios, "ios1": ios1, "chop": chop, "trim_a": [trim[c] for c in range(128)],
            "end": end}


FIELDS = ("edge", "rst_n", "bs", "rst_int", "trim", "busy", "done", "code_pre", "code_post", "iin")


def parse_trace(text):
    """Trace lines as a dict of lists (FIELDS); edges must run 1, 2, 3, ..."""
    tr = {k: [] for k in FIELDS}
    for n, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if len(tok) != len(FIELDS):
            raise BenchError("trace line %d: %d fields: %r" % (n, len(tok), line))
        try:
            v = [int(t) for t in tok[:9]] + [float(tok[9])]
        except ValueError:
            raise BenchError("trace line %d garbled: %r" % (n, line))
        if v[0] != n:
            raise BenchError("trace line %d is edge %d" % (n, v[0]))
        if any(v[k] not in (0, 1) for k in (1, 2, 3, 5, 6)) or not 0 <= v[4] <= 127 \
                or not 0 <= v[7] <= FULL or not 0 <= v[8] <= FULL or not math.isfinite(v[9]):
            raise BenchError("trace line %d out of range: %r" % (n, line))
        for k, x in zip(FIELDS, v):
            tr[k].append(x)
    if not tr["edge"]:
        raise BenchError("empty trace")
    return tr


# ---- measurement ----

def weight(j):
    """Tap j of the 256-clock sinc2 (two 128-clock boxcars): 1 .. 128, 127 .. 0."""
    if not 0 <= j < WINDOW:
        raise BenchError("tap %d" % j)
    return j + 1 if j < 128 else 255 - j


def window_code(bits, e):
    """The code that the logic writes at edge index e (0-based trace index): the bits the trace shows
    at indices e-256 .. e-2 (the logic registers each bit one edge after the trace shows it)."""
    if e - 256 < 0:
        raise BenchError("window ending at edge %d starts before the trace" % (e + 1))
    return sum(weight(j) * bits[e - 256 + j] for j in range(WINDOW - 1))


def expected_code(res_a, rt):
    return FULL * (0.1 + 0.8 * res_a * rt / 0.5)


def residual(model, code, iin):
    """The model's DC input-referred residual at code `code`: with CHOP high OTA1's share is at fs/2."""
    ios = model["ios"] - (model["ios1"] if model["chop"] else 0.0)
    return ios + iin + model["trim_a"][code]


def best_residual(model, iin):
    return min(abs(residual(model, c, iin)) for c in range(128))


# ---- judging ----

def calibrations(tr):
    """[(kind, first index, done index or None)]: a calibration starts at the first edge after a
    release of rst_n (kind 'reset') or after done falls with rst_n high (kind 'start')."""
    cals = []
    n = len(tr["edge"])
    for i in range(1, n):
        if tr["rst_n"][i] and not tr["rst_n"][i - 1]:
            cals.append(["reset", i, None])
        elif tr["rst_n"][i] and tr["rst_n"][i - 1] and tr["done"][i - 1] and not tr["done"][i]:
            cals.append(["start", i, None])
    for k, c in enumerate(cals):
        stop = cals[k + 1][1] if k + 1 < len(cals) else n
        for i in range(c[1], stop):
            if not tr["rst_n"][i]:
                break
            if tr["done"][i]:
                c[2] = i
                break
    return [tuple(c) for c in cals]


THR = 1640                      # keep a bit while code <= 1638.4 + half an LSB (4.1 codes at 25 kohm)
SUM_MID = 3277                  # k is nearer 10 % than k+1 when code(k) + code(k+1) >= 2 x 1638.4
TRIAL = 32 + WINDOW             # clocks from one window's end to the next


def replay_search(tr, e_pre, d):
    """The search as the architecture's plan states it, replayed on the codes of the traced bits.

    e_pre: trace index of the first window's last clock; d: index where done is first seen.
    Returns (mismatches, final trim, codes of the windows)."""
    bad = []
    codes = []
    trims = tr["trim"]

    def code_at(e):
        if e + 1 >= len(trims) or e > d:
            raise IndexError
        c = window_code(tr["bs"], e)
        codes.append(c)
        return c

    def expect(i, want, what):
        if trims[i] != want:
            bad.append("%s: trim %d, %d expected (edge %d)" % (what, trims[i], want, i + 1))

    try:
        e = e_pre
        trial = 64
        for bit in range(6, -1, -1):
            expect(e, trial, "trial of TRIM%d" % bit)
            c = code_at(e)
            keep = c <= THR
            k = trial if keep else trial & ~(1 << bit)
            if bit > 0:
                trial = k | (1 << (bit - 1))
                expect(e + 1, trial, "after TRIM%d" % bit)
                e += TRIAL
        final = k
        if not (keep and k == 127):
            trial = k + 1 if keep else k
            expect(e + 1, trial, "k/k+1 trial")
            e += TRIAL
            c2 = code_at(e)
            lower = codes[-2] + c2 >= SUM_MID
            final = k if lower else k + 1
            expect(e + 1, final, "after k/k+1")
        e += TRIAL
        expect(e, final, "post window")
        c_post = code_at(e)
        if d != e + 1:
            bad.append("done first seen at edge %d, %d expected" % (d + 1, e + 2))
        if tr["code_post"][d] != c_post:
            bad.append("code_post %d, %d from the bits" % (tr["code_post"][d], c_post))
        if tr["code_pre"][d] != codes[0]:
            bad.append("code_pre %d, %d from the bits" % (tr["code_pre"][d], codes[0]))
    except IndexError:
        bad.append("the trace ends or done rises before the search's windows end")
        final = None
    return bad, final, codes


def judge_cal(tr, model, kind, s, d, tol_best_lsb, tol_code):
    """Checks of one calibration from index s, done at index d: [(check, ok, figures)], figures."""
    out = []
    if d is None:
        return [("done", False, "done never rose")], {}
    clocks = d - s
    out.append(("done", clocks <= LIMIT_CAL, "done after %d clocks (limit %d)" % (clocks, LIMIT_CAL)))
    iins = set(tr["iin"][s:d + 1])
    if len(iins) != 1:
        out.append(("steady_input", False, "iin changed during the calibration"))
        return out, {}
    iin = iins.pop()
    trim = tr["trim"][d]
    r = residual(model, trim, iin)
    best = best_residual(model, iin)
    f = {"trim": trim, "res_na": r * 1e9, "best_na": best * 1e9}
    out.append(("residual_15na", abs(r) <= LIMIT_RES_A, "|r| %.2f nA" % (abs(r) * 1e9)))
    out.append(("residual_vs_best", abs(r) <= best + tol_best_lsb * LSB_A,
                "|r| %.2f nA, best %.2f nA + %.2f LSB" % (abs(r) * 1e9, best * 1e9, tol_best_lsb)))
    # codes against the density of their residual
    cpre, cpost = tr["code_pre"][d], tr["code_post"][d]
    epre = expected_code(residual(model, 64, iin), model["rt"])
    epost = expected_code(r, model["rt"])
    f.update(code_pre=cpre, exp_pre=epre, code_post=cpost, exp_post=epost)
    out.append(("code_pre", abs(cpre - epre) <= tol_code, "code_pre %d, %.1f expected" % (cpre, epre)))
    out.append(("code_post", abs(cpost - epost) <= tol_code, "code_post %d, %.1f expected" % (cpost, epost)))
    # every decision against the plan's rule on the codes of the traced bits, with its timing
    wait = WAIT_RESET if kind == "reset" else WAIT_START
    e_pre = s + wait + WINDOW - 1
    bad, final, _ = replay_search(tr, e_pre, d)
    out.append(("search", not bad, "; ".join(bad[:3]) or "as replayed"))
    out.append(("trim64_first_window", all(tr["trim"][i] == 64 for i in range(s, min(e_pre + 1, d))),
                "trim through the first window"))
    return out, f


def judge_status(tr):
    bad = [i for i in range(len(tr["edge"])) if tr["busy"][i] == tr["done"][i]]
    return [("busy_done", not bad, "busy and done equal at %d edges" % len(bad))]


def judge_reset(tr):
    """rst_n low: trim 64, rst_int 1; after each release rst_int 1 for exactly RST_CLOCKS edges."""
    out = []
    n = len(tr["edge"])
    low = [i for i in range(n) if not tr["rst_n"][i]]
    ok = bool(low) and all(tr["trim"][i] == 64 and tr["rst_int"][i] for i in low)
    out.append(("reset_state", ok, "trim 64 and rst_int 1 at %d reset edges" % len(low)))
    widths = []
    for i in range(1, n):
        if tr["rst_n"][i] and not tr["rst_n"][i - 1]:
            k = i
            while k < n and tr["rst_int"][k] and tr["rst_n"][k]:
                k += 1
            widths.append(k - i)
    ok = bool(widths) and all(w == RST_CLOCKS for w in widths)
    out.append(("reset_rst_clocks", ok, "rst_int after release %s clocks" % widths))
    return out


def rst_pulses(tr):
    """[(first index, width)] of rst_int pulses that start with rst_n high and rst_int low before."""
    p = []
    n = len(tr["edge"])
    i = 1
    while i < n:
        if tr["rst_int"][i] and not tr["rst_int"][i - 1] and tr["rst_n"][i] and tr["rst_n"][i - 1]:
            k = i
            while k < n and tr["rst_int"][k]:
                k += 1
            p.append((i, k - i))
            i = k
        else:
            i += 1
    return p


def longest_runs(bits, lo, hi):
    """Longest run of equal bits within indices lo .. hi-1."""
    best = run = 0
    for i in range(lo, hi):
        run = run + 1 if i > lo and bits[i] == bits[i - 1] else 1
        best = max(best, run)
    return best


def judge_overload(tr, expect_pulses):
    """Every pulse 2 clocks after 64 equal bits; no unanswered run; pulses only where expected."""
    out = []
    pulses = rst_pulses(tr)
    bits = tr["bs"]
    widths_ok = all(w == 2 for _, w in pulses)
    out.append(("ovl_width", widths_ok, "pulse widths %s" % sorted(set(w for _, w in pulses))))
    # the 64 equal bits: trace indices i-65 .. i-2 for a pulse first seen at index i
    cause_ok = all(i >= 65 and len(set(bits[i - 65:i - 1])) == 1 for i, _ in pulses)
    out.append(("ovl_cause", cause_ok, "%d pulses, each after 64 equal bits" % len(pulses)))
    # no run longer than MAX_RUN after the first release (RST bits are 0 and end in a forced 1)
    first = next((i for i in range(len(bits)) if tr["rst_n"][i]), len(bits))
    run = longest_runs(bits, first, len(bits))
    out.append(("ovl_unanswered", run <= MAX_RUN, "longest run %d bits (limit %d)" % (run, MAX_RUN)))
    if not expect_pulses:
        out.append(("no_spurious_rst", not pulses, "%d rst_int pulses without rst_n" % len(pulses)))
    return out, pulses


def judge_overload_case(tr, pulses):
    """Overload case: >= 4 pulses in each overload stretch, none after it plus 200 clocks."""
    out = []
    n = len(tr["edge"])
    stretches = []
    i = 0
    while i < n:
        if abs(tr["iin"][i]) > 30e-6 or tr["iin"][i] < -5e-6:
            k = i
            while k < n and tr["iin"][k] == tr["iin"][i]:
                k += 1
            stretches.append((i, k, tr["iin"][i]))
            i = k
        else:
            i += 1
    if len(stretches) != 2 or not (stretches[0][2] > 0 > stretches[1][2]):
        return [("ovl_stimulus", False, "expected a positive then a negative overload")]
    for lo, hi, v in stretches:
        inside = [p for p in pulses if lo <= p[0] < hi + 3]
        after = [p for p in pulses if hi + 200 <= p[0] < (hi + 300)]
        out.append(("ovl_pulses_%s" % ("pos" if v > 0 else "neg"), len(inside) >= 4,
                    "%d pulses at %.0f uA" % (len(inside), v * 1e6)))
        out.append(("ovl_recovered_%s" % ("pos" if v > 0 else "neg"), not after,
                    "%d pulses 200 clocks after" % len(after)))
        tail = tr["bs"][hi + 200:hi + 300]
        dens = sum(tail) / max(len(tail), 1)
        out.append(("ovl_density_after_%s" % ("pos" if v > 0 else "neg"), len(tail) == 100 and 0.05 < dens < 0.15,
                    "density %.2f after" % dens))
    return out


def code_spread(tr, d, windows):
    """Standard deviation, in codes, of `windows` back-to-back sinc2 codes of the traced bits after index d."""
    codes = []
    for k in range(windows):
        e = d + 2 + (k + 1) * WINDOW
        if e >= len(tr["bs"]):
            raise BenchError("trace too short for %d windows after done" % windows)
        codes.append(window_code(tr["bs"], e))
    m = sum(codes) / len(codes)
    return math.sqrt(sum((c - m) ** 2 for c in codes) / (len(codes) - 1)), codes


# ---- cases ----

def case(name, mode="cal", ios=0.0, iin=0.0, iin2=0.0, dnl=None, noise=0.0, seed=1,
         tol_best=TOL_BEST_LSB, tol_code=TOL_CODE, spread=None, hold=0, ios1=0.0, chop=0):
    return dict(name=name, mode=mode, ios=ios, iin=iin, iin2=iin2, dnl=dnl, noise=noise, seed=seed,
                tol_best=tol_best, tol_code=tol_code, spread=spread, hold=hold, ios1=ios1, chop=chop)


NOISE_V = 1.9e-3                # white noise at VTIA: 3.9 to 4.3 codes (1 LSB) rms on a window's
                                # code with the quantisation (64 windows at +57 nA, three seeds)
SPREAD = (2.5, 6.0)             # codes rms that the noise case must show over 16 windows
CASES = [
    case("offset_pos", ios=+123.4e-9),
    case("offset_neg", ios=-217.9e-9),
    case("offset_zero"),
    case("end_pos_390na", ios=+390.0e-9),
    case("end_neg_390na", ios=-390.0e-9),
    case("end_pos_398na", ios=+398.0e-9),
    case("end_neg_404na", ios=-404.0e-9),
    # DNL at a carry; offsets put the best code beside the carry
    case("dnl64_plus1", ios=+5.0e-9, dnl=(64, +1.0)),
    case("dnl64_plus1_b", ios=+8.0e-9, dnl=(64, +1.0)),
    case("dnl64_minus1p5", ios=-3.0e-9, dnl=(64, -1.5)),
    case("dnl64_minus1p5_b", ios=+1.5e-9, dnl=(64, -1.5)),
    case("dnl32_plus1", ios=+204.0e-9, dnl=(32, +1.0)),
    case("dnl32_plus1_b", ios=+207.0e-9, dnl=(32, +1.0)),
    case("dnl32_minus1p5", ios=+202.0e-9, dnl=(32, -1.5)),
    case("dnl32_minus1p5_b", ios=+197.0e-9, dnl=(32, -1.5)),
    # measurement noise of about 1 LSB rms on each code
    case("noise_a", ios=+57.3e-9, noise=NOISE_V, seed=11, tol_best=2.0, tol_code=20.0, spread=SPREAD,
         mode="hold", hold=16 * WINDOW + 8),
    case("noise_b", ios=-141.1e-9, noise=NOISE_V, seed=12, tol_best=2.0, tol_code=20.0),
    case("noise_c", ios=+300.7e-9, noise=NOISE_V, seed=13, tol_best=2.0, tol_code=20.0),
    case("noise_d", ios=-9.6e-9, noise=NOISE_V, seed=14, tol_best=2.0, tol_code=20.0),
    case("reset", mode="reset", ios=+77.7e-9),
    case("restart", mode="restart", ios=-33.3e-9, iin2=+45.6e-9),
    case("overload", mode="overload", ios=+20.0e-9),
    # CHOP high: OTA1's share (ios1, 3 sigma) leaves the DC, so the trim nulls the rest alone
    case("chop_a", ios=+58.3e-9, ios1=+120.0e-9, chop=1),
    case("chop_b", ios=+48.2e-9, ios1=-95.0e-9, chop=1),
]


def run_case(c, d, vvp):
    changes = {}
    changes.update(offset_changes(c["ios"], c["ios1"]))
    if c["dnl"]:
        changes.update(dnl_changes(*c["dnl"]))
    changes["noise_white_v"] = c["noise"]
    params = os.path.join(d, "%s.params" % c["name"])
    write_params(IDEAL, params, changes)
    trace = os.path.join(d, "%s.trace" % c["name"])
    if os.path.exists(trace):
        os.remove(trace)
    args = ["+params=" + params, "+seed=%d" % c["seed"], "+trace=" + trace, "+mode=" + c["mode"],
            "+iin=%.9e" % c["iin"], "+iin2=%.9e" % c["iin2"], "+hold=%d" % c["hold"],
            "+limit=%d" % LIMIT_RUN, "+chop=%d" % c["chop"]]
    text = ls.simulate(vvp, args, os.path.join(d, "%s.log" % c["name"]), d)
    model = parse_model(text)
    with open(trace) as f:
        tr = parse_trace(f.read())
    return judge_case(c, model, tr)


def judge_case(c, model, tr):
    """[(check, ok, text)] and the figures of one case."""
    checks = []
    figs = {}
    # the planted offset as the model reads it, and code 64 carrying no current
    checks.append(("planted_offset", abs(model["ios"] - c["ios"]) < 1e-12,
                   "ios_a %.2f nA, planted %.2f" % (model["ios"] * 1e9, c["ios"] * 1e9)))
    checks.append(("planted_ota1_offset", abs(model["ios1"] - c["ios1"]) < 1e-12,
                   "ios1_a %.2f nA, planted %.2f" % (model["ios1"] * 1e9, c["ios1"] * 1e9)))
    checks.append(("chop_mode", model["chop"] == c["chop"], "CHOP %d, case %d" % (model["chop"], c["chop"])))
    checks.append(("trim64_zero", model["trim_a"][64] == 0.0, "trim_a[64] %.3g A" % model["trim_a"][64]))
    if model["end"] != "done":
        checks.append(("finished", False, "case reached its clock limit"))
    cals = calibrations(tr)
    want = {"cal": ["reset"], "hold": ["reset"], "overload": ["reset"], "reset": ["reset", "reset"],
            "restart": ["reset", "start"]}[c["mode"]]
    checks.append(("calibrations", [k for k, _, _ in cals] == want,
                   "calibrations %s" % [k for k, _, _ in cals]))
    for n, (kind, s, d) in enumerate(cals):
        if c["mode"] == "reset" and n == 0:
            continue            # cut short by the second reset
        res, f = judge_cal(tr, model, kind, s, d, c["tol_best"], c["tol_code"])
        tag = "" if n == len(cals) - 1 else "first_"
        checks += [(tag + k, ok, t) for k, ok, t in res]
        if n == len(cals) - 1:
            figs = f
    checks += judge_status(tr)
    checks += judge_reset(tr)
    ovl, pulses = judge_overload(tr, c["mode"] == "overload")
    checks += ovl
    if c["mode"] == "overload":
        checks += judge_overload_case(tr, pulses)
        figs["pulses"] = len(pulses)
    if c["spread"] and cals and cals[-1][2] is not None:
        sd, _ = code_spread(tr, cals[-1][2], 16)
        lo, hi = c["spread"]
        checks.append(("noise_spread", lo <= sd <= hi, "code spread %.1f rms" % sd))
        figs["spread"] = sd
    return checks, figs


def case_line(name, checks, figs):
    missed = [k for k, ok, _ in checks if not ok]
    parts = ["%-18s %s" % (name, "miss" if missed else "pass")]
    if "trim" in figs:
        parts.append("trim %3d  residual %+7.2f nA (best %.2f)  code_pre %5d (%.1f)  code_post %5d (%.1f)" % (
            figs["trim"], figs["res_na"], figs["best_na"], figs["code_pre"], figs["exp_pre"],
            figs["code_post"], figs["exp_post"]))
    if "spread" in figs:
        parts.append("code spread %.1f rms" % figs["spread"])
    if "pulses" in figs:
        parts.append("rst pulses %d" % figs["pulses"])
    parts.append("checks %d" % len(checks))
    line = "  ".join(parts)
    for k, ok, t in checks:
        if not ok:
            line += "\n    missed %s: %s" % (k, t)
    return line


def main():
    def run(c, d, vvp):
        checks, figs = run_case(c, d, vvp)
        return checks, case_line(c["name"], checks, figs)
    return ls.self_checking_main("cal_bench", SOURCES, CASES, run, (BenchError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
