"""rolux datasheet curves: spectrum, SNDR against amplitude, DC transfer error, calibration, TIA.

    build/venv/bin/python tools/curves.py [--runs DIR ...] [--only NAME ...] [--out DIR]
"""

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
import textwrap
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import logic_sim as ls  # noqa: E402
import model_cal as MC  # noqa: E402
import model_spectrum as MS  # noqa: E402
import params as P  # noqa: E402
import spectrum as S  # noqa: E402
import words as W  # noqa: E402

DEFAULT_RUNS = os.path.join(ROOT, "build", "signoff", "rolux")
DEFAULT_OUT = os.path.join(ROOT, "doc", "plots")
JOBS = 2                                    # model runs at a time, in a temporary folder under build/
SWEEP_DBFS = (-100.0, -90.0, -80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0,
              MS.MAIN_DBFS, 0.0)
DC_SKIP = 1024                              # start-up clocks before the DC window
DC_WINDOW = 4096
DC_CURRENTS_A = tuple(k * 1e-6 for k in range(21))
DC_CORNERS = (("tt",), ("ss_hot", "ss_cold"), ("ff_cold",))   # typical, slow, fast
CAL_SAMPLE = "tt_sample_1"
CAL_CODE_FULL = 2 ** 14                     # rolux_cal's window code for all ones
CAL_THR = 1640                              # rolux_cal's THR
CAPTION_CHARS = 132                         # caption characters a line at 7 inches
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CurveError(Exception):
    """An input or run that cannot give an honest curve."""


# ---- run folders ----

def rel(path):
    """A path as the caption shows it: relative to the project when inside it."""
    p = os.path.abspath(path)
    return os.path.relpath(p, ROOT) if p.startswith(ROOT + os.sep) else p


def run_folder(roots, bench, corner):
    """DIR/spec/BENCH/CORNER from the first of roots that holds it."""
    tried = []
    for r in roots:
        d = os.path.join(r, "spec", bench, corner)
        if os.path.isdir(d):
            return d
        tried.append(rel(d))
    raise CurveError("no run folder for %s at %s (looked in %s)" % (bench, corner, ", ".join(tried)))


def need(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise CurveError("missing or empty file %s" % rel(path))
    return path


def netlist_source(folder):
    """How the run simulated the cells, from signoff's cells.spice in its folder."""
    text = open(need(folder, "cells.spice")).read()
    ext = re.findall(r"^\* (\S+), extracted by the project$", text, re.MULTILINE)
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        raise CurveError("%s holds no subcircuit" % rel(os.path.join(folder, "cells.spice")))
    if ext:
        return "transistors: %s extracted, the other cells schematic" % " and ".join(ext)
    return "transistors: schematic"


def run_figures(folder, names, log="command.log"):
    """Figures printed as 'name = number' by the run's command (its log in the folder)."""
    vals = {}
    with open(need(folder, log)) as f:
        for line in f:
            mt = FIGURE.match(line.strip())
            if mt and mt.group(1) in names:
                try:
                    vals[mt.group(1)] = float(mt.group(2))
                except ValueError:
                    raise CurveError("%s: %s is not a number" % (rel(f.name), mt.group(1))) from None
    missing = [n for n in names if n not in vals]
    if missing:
        raise CurveError("%s: no figure %s" % (rel(os.path.join(folder, log)), missing))
    return vals


# ---- measurements (tests/test_curves.py) ----

def spectrum_dbfs(bits, fs=S.FS_HZ):
    """Frequency (Hz) and level (dBFS) of each bin 0 .. N/2 of a record, periodic Hann window as
    model/spectrum.py. A coherent sine of amplitude FULL_SCALE_V reads 0 dBFS in its bin."""
    x = S.levels(bits)
    n = x.size
    w = S.window_of("hann", n)
    mag = np.abs(np.fft.rfft((x - x.mean()) * w))
    ref = S.FULL_SCALE_V * w.sum() / 2
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(mag / ref)
    return np.arange(mag.size) * fs / n, db


def ideal_density(current_a, rt_ohm):
    """The architecture's transfer 0.1 + 0.8 I Rt / 0.5 V."""
    if not rt_ohm > 0:
        raise CurveError("transresistance %r is not positive" % (rt_ohm,))
    return 0.1 + 0.8 * current_a * rt_ohm / 0.5


def transfer_error_pct(density, current_a, rt_ohm):
    """Density minus the ideal transfer, in % of full scale (0.8 of density)."""
    return 100.0 * (density - ideal_density(current_a, rt_ohm)) / m.FS_DENSITY


def largest_error(rows):
    """The row (corner, current, error %FS) of the largest |error|."""
    if not rows:
        raise CurveError("no DC points")
    return max(rows, key=lambda r: abs(r[2]))


def read_columns(path, names):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) of exactly frequency and the named
    columns, read by benches/measure.py; the frequency strictly rising."""
    try:
        w = m.read_wrdata(path, names, scale="frequency")
    except m.MeasureError as e:
        raise CurveError("%s: %s" % (rel(path), e)) from None
    with open(path) as f:
        head = f.readline().split()
    if head != ["frequency"] + list(names):
        raise CurveError("%s: columns %s, expected %s" % (rel(path), head, ["frequency"] + list(names)))
    c = {n: np.array(v) for n, v in w.items()}
    if np.any(np.diff(c["frequency"]) <= 0):
        raise CurveError("%s: frequency not rising" % rel(path))
    return c


def falling_crossing(f, y, level):
    """First frequency where y falls through level, interpolated linearly in log f."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if y[0] < level:
        raise CurveError("starts below %g at %g Hz" % (level, f[0]))
    for i in range(len(y) - 1):
        if y[i] >= level > y[i + 1]:
            a = (y[i] - level) / (y[i] - y[i + 1])
            return float(10 ** (math.log10(f[i]) + a * (math.log10(f[i + 1]) - math.log10(f[i]))))
    raise CurveError("never falls below %g up to %g Hz" % (level, f[-1]))


def at_frequency(f, y, fq):
    """y interpolated linearly in log f at fq."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= fq <= f[-1]:
        raise CurveError("%g Hz outside %g .. %g Hz" % (fq, f[0], f[-1]))
    return float(np.interp(math.log10(fq), np.log10(f), np.asarray(y, dtype=float)))


def loop_margin(f, t_db, t_deg):
    """Crossover (Hz, |T| falling through 0 dB) and phase margin 180 + phase(T) there (deg); the
    loop gain's phase is 0 at low frequency (negative feedback taken out, as tia_ac writes it)."""
    fc = falling_crossing(f, t_db, 0.0)
    return fc, 180.0 + at_frequency(f, t_deg, fc)


def read_trace(path):
    """The calibration trace of tools/cal_trace_tb.sv: trim steps, window codes and the end."""
    if not os.path.isfile(path):
        raise CurveError("missing trace %s" % rel(path))
    trims, windows, done = [], [], None
    form = {"trim": 2, "window": 3, "done": 4}
    with open(path) as f:
        for no, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if parts[0] not in form or len(parts) != form[parts[0]] + 1 or done is not None:
                raise CurveError("%s line %d: unexpected %r" % (rel(path), no, line.strip()))
            try:
                v = [int(x) for x in parts[1:]]
            except ValueError:
                raise CurveError("%s line %d: not an integer in %r" % (rel(path), no, line.strip())) from None
            if parts[0] == "trim":
                if not 0 <= v[1] <= 127 or (trims and v[0] <= trims[-1][0]):
                    raise CurveError("%s line %d: trim code or clock out of order" % (rel(path), no))
                trims.append(tuple(v))
            elif parts[0] == "window":
                if not 0 <= v[1] <= 8 or not 0 <= v[2] <= CAL_CODE_FULL:
                    raise CurveError("%s line %d: step or code out of range" % (rel(path), no))
                windows.append(tuple(v))
            else:
                done = tuple(v)
    if done is None or not trims or trims[0][0] != 0 or not windows:
        raise CurveError("%s: no start, window or done line" % rel(path))
    if [w[1] for w in windows] != list(range(len(windows))):
        raise CurveError("%s: windows not in order 0, 1, ..." % rel(path))
    if done[1] != trims[-1][1]:
        raise CurveError("%s: done with trim %d, last step to %d" % (rel(path), done[1], trims[-1][1]))
    return {"trims": trims, "windows": windows, "clocks": done[0], "trim": done[1],
            "code_pre": done[2], "code_post": done[3]}


# ---- the model ----

def compile_model(tmp, sources, out):
    """Icarus build of project sources in tmp (benches/logic_sim.py, the benches' runner)."""
    vvp = os.path.join(tmp, out)
    try:
        ls.compile_sv(sources, vvp)
    except ls.SimError as e:
        raise CurveError(str(e)) from None
    return vvp


def run_vvp(vvp, args, cwd):
    try:
        # runs go two at a time: one log a thread
        log = os.path.join(cwd, "%s.%d.log" % (os.path.basename(vvp), threading.get_ident()))
        return ls.simulate(vvp, args, log, cwd)
    except ls.SimError as e:
        raise CurveError("model run failed: %s" % e) from None


def parallel(fn, items):
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return list(ex.map(fn, items))


class Scratch:
    """A temporary folder under build/, removed afterwards."""

    def __enter__(self):
        os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
        self.path = tempfile.mkdtemp(prefix="curves_", dir=os.path.join(ROOT, "build"))
        return self.path

    def __exit__(self, *exc):
        shutil.rmtree(self.path, ignore_errors=True)


# ---- pictures ----

def figure(rows=1, height=4.2, sharex=True, right=0.97):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(rows, 1, figsize=(7.0, height), sharex=sharex)
    fig.subplots_adjust(left=0.11, right=right, top=1 - 0.35 / height, hspace=0.12)
    return fig, ax


def finish(fig, out, title, caption):
    """Title, caption lines at the bottom (room made below the axes), PNG (caption also in its
    Comment chunk)."""
    import matplotlib.pyplot as plt
    lines = [w for c in caption for w in textwrap.wrap(c, CAPTION_CHARS, subsequent_indent="  ")]
    height = fig.get_figheight()
    fig.subplots_adjust(bottom=(0.5 + 0.05 + len(lines) * 6.5 * 1.3 / 72) / height)
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.05 / height, "\n".join(lines), fontsize=6.5, color="0.25", ha="left", va="bottom")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out, dpi=100, metadata={"Software": None, "Comment": " ".join(caption)})
    plt.close(fig)
    return out


def made_by(folders, data):
    parents = {os.path.dirname(os.path.abspath(f)) for f in folders}
    if len(folders) > 1 and len(parents) == 1:
        where = "%s/{%s}" % (rel(parents.pop()), ", ".join(os.path.basename(f) for f in folders))
    else:
        where = ", ".join(rel(f) for f in folders)
    return ["Made by tools/curves.py from " + where, "Data: " + data]


def model_data(folder):
    return "the real-number model (model/rolux_model.sv) with the run's model.params, from block " \
           "simulations at that corner (%s)" % netlist_source(folder)


# ---- the curves ----

def spectrum(roots, out_dir):
    """Output spectrum at -6 dBFS from model_spectrum/tt/bits_main.txt, periodic Hann window and SNDR
    as model/spectrum.py."""
    d = run_folder(roots, "model_spectrum", "tt")
    x = S.record(need(d, "bits_main.txt"), MS.SKIP, MS.N)
    r = S.sndr(x, signal_bin=MS.CYCLES)
    f, db = spectrum_dbfs(x)
    fig, ax = figure(height=4.2)
    ax.semilogx(f[1:], db[1:], lw=0.4, color="C0",
                label="SNDR %.1f dB in 2 kHz (model/spectrum.py)\nsignal %.2f dBFS at %.1f Hz"
                % (r.sndr_db, r.signal_dbfs, MS.CYCLES * S.FS_HZ / MS.N))
    ax.axvline(S.BAND_HZ, color="C3", ls="--", lw=1, label="band edge 2 kHz")
    ax.set_xlim(5, S.FS_HZ / 2)
    ax.set_ylim(-170, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (a full-scale sine in its bin = 0)")
    ax.grid(True, which="both", lw=0.3, color="0.85")
    ax.legend(loc="upper center", fontsize=8)
    cap = made_by([d], model_data(d) + "; record bits_main.txt, 2^17 clocks after 1024 of start-up, "
                  "periodic Hann window, bin %.2f Hz" % (S.FS_HZ / MS.N))
    finish(fig, os.path.join(out_dir, "spectrum.png"), "rolux output spectrum, 5 uA sine about 10 uA, tt", cap)
    return "SNDR %.2f dB, signal %.2f dBFS" % (r.sndr_db, r.signal_dbfs)


def sndr_vs_amplitude(roots, out_dir):
    """SNDR against input amplitude on the model with model_spectrum/tt/model.params: 12 amplitudes,
    -100 to 0 dBFS, each the record of benches/model_spectrum.py, dynamic range from
    model/spectrum.dynamic_range. The -6 dBFS record must equal the run's bits_main.txt."""
    d = run_folder(roots, "model_spectrum", "tt")
    params = need(d, "model.params")
    P.read(params)
    main_bits = S.record(need(d, "bits_main.txt"), MS.SKIP, MS.N)
    with Scratch() as tmp:
        vvp = compile_model(tmp, ["model/rolux_model.sv", "rtl/rolux_sinc3.sv", "model/rolux_model_tb.sv"], "model.vvp")

        def one(k_dbfs):
            k, dbfs = k_dbfs
            bits = os.path.join(tmp, "bits_%02d.txt" % k)
            amp = MS.FS_AMP_A * 10 ** (dbfs / 20)
            run_vvp(vvp, ["+params=" + params, "+seed=1", "+bits=" + bits, "+clocks=%d" % (MS.SKIP + MS.N),
                          "+sine", "+dc=%.9g" % MS.DC_A, "+amp=%.9g" % amp, "+cycles=%d" % MS.CYCLES,
                          "+n=%d" % MS.N], tmp)
            return S.record(bits, MS.SKIP, MS.N)

        recs = parallel(one, list(enumerate(SWEEP_DBFS)))
    k_main = SWEEP_DBFS.index(MS.MAIN_DBFS)
    if not np.array_equal(recs[k_main], main_bits):
        raise CurveError("the model with %s no longer gives the run's bits_main.txt" % rel(params))
    sn = [S.sndr(x, signal_bin=MS.CYCLES).sndr_db for x in recs]
    dr = S.dynamic_range(SWEEP_DBFS, sn)
    fig, ax = figure(height=4.4)
    ax.plot(SWEEP_DBFS, sn, "o-", color="C0", ms=4, lw=1, label="SNDR in 2 kHz, model at tt")
    xl = np.array([dr.zero_dbfs, -20.0])
    ax.plot(xl, xl + dr.dr_db, "--", color="C1", lw=1,
            label="slope-1 fit to the points at or below -20 dBFS")
    ax.plot([dr.zero_dbfs], [0], "s", color="C3", ms=5)
    ax.plot([MS.MAIN_DBFS], [sn[k_main]], "D", color="C2", ms=6, ls="none",
            label="%.1f dB at %.2f dBFS (the sndr row's signal)" % (sn[k_main], MS.MAIN_DBFS))
    ax.annotate("dynamic range %.1f dB\n(0 dB at %.1f dBFS)" % (dr.dr_db, dr.zero_dbfs),
                (dr.zero_dbfs, 0), xytext=(dr.zero_dbfs + 3, -18), fontsize=8, color="C3")
    ax.annotate("peak %.1f dB at %.1f dBFS" % (dr.peak_sndr_db, dr.peak_dbfs), (dr.peak_dbfs, dr.peak_sndr_db),
                xytext=(-40, dr.peak_sndr_db + 4), fontsize=8, arrowprops=dict(arrowstyle="-", lw=0.5))
    ax.axhline(0, color="0.5", lw=0.6)
    ax.set_xlim(-105, 3)
    ax.set_ylim(-20, 100)
    ax.set_xlabel("input amplitude (dBFS; 0 dBFS = 10 uA about 10 uA)")
    ax.set_ylabel("SNDR (dB)")
    ax.grid(True, lw=0.3, color="0.85")
    ax.legend(loc="lower right", fontsize=8)
    cap = made_by([d], model_data(d) + "; each amplitude a 2^17-clock record (67 cycles, 511 Hz) after "
                  "1024 clocks, seed 1, run by this script")
    finish(fig, os.path.join(out_dir, "sndr_vs_amplitude.png"), "rolux SNDR against input amplitude, tt", cap)
    return "DR %.2f dB (0 dB at %.2f dBFS, fit residual %.2f dB), peak SNDR %.2f dB at %.2f dBFS; " \
           "SNDR by amplitude %s" % (dr.dr_db, dr.zero_dbfs, dr.max_residual_db, dr.peak_sndr_db,
                                     dr.peak_dbfs, ", ".join("%g:%.1f" % (a, s) for a, s in zip(SWEEP_DBFS, sn)))


def dc_corners(roots):
    """(corner, folder) for tt and the first slow and fast corner that has a run folder."""
    found, notes = [], []
    for group in DC_CORNERS:
        for c in group:
            try:
                found.append((c, run_folder(roots, "model_spectrum", c)))
                break
            except CurveError as e:
                print("  dc_transfer: %s" % e)
                last = e
        else:
            if group[0] == "tt":
                raise last
            notes.append("no model_spectrum run folder at %s" % " or ".join(group))
    return found, notes


def dc_transfer(roots, out_dir):
    """DC transfer error of the model with model_spectrum/CORNER/model.params at tt, a slow and a fast
    corner (and none drawn where no folder exists), trim 64: 21 currents 0 to 20 uA, sinc2 density
    over clocks 1024 .. 5119 against 0.1 + 0.8 I Rt / 0.5 V."""
    corners, notes = dc_corners(roots)
    clocks = DC_SKIP + DC_WINDOW
    rows, curves = [], []
    with Scratch() as tmp:
        vvp = compile_model(tmp, ["model/rolux_model.sv", "rtl/rolux_sinc3.sv", "model/rolux_model_tb.sv"], "model.vvp")
        for corner, d in corners:
            params = need(d, "model.params")
            rt = P.read(params)["rt_ohm"]

            def one(k):
                bits = os.path.join(tmp, "dc_%s_%02d.txt" % (corner, k))
                run_vvp(vvp, ["+params=" + params, "+seed=1", "+bits=" + bits, "+clocks=%d" % clocks,
                              "+step", "+i1=%.9g" % DC_CURRENTS_A[k], "+k=0"], tmp)
                return m.sinc2_code(m.read_bits(bits, clocks), DC_SKIP, DC_WINDOW)

            dens = parallel(one, range(len(DC_CURRENTS_A)))
            err = [transfer_error_pct(x, i, rt) for x, i in zip(dens, DC_CURRENTS_A)]
            rows += [(corner, i, e) for i, e in zip(DC_CURRENTS_A, err)]
            curves.append((corner, rt, dens, err))
    fig, (a1, a2) = figure(rows=2, height=5.6)
    ia = np.array(DC_CURRENTS_A) * 1e6
    for k, (corner, rt, dens, err) in enumerate(curves):
        a1.plot(ia, dens, "o-", ms=3, lw=0.8, color="C%d" % k, label="%s (Rt %.0f ohm)" % (corner, rt))
        a2.plot(ia, err, "o-", ms=3, lw=0.8, color="C%d" % k, label=corner)
    a1.plot([0, 20], [0.1, 0.9], "--", color="0.4", lw=0.8, label="0.1 + 0.8 I / 20 uA (Rt 25 kohm)")
    a1.set_ylabel("ones density")
    a1.legend(loc="upper left", fontsize=8)
    a2.axhline(0, color="0.5", lw=0.6)
    a2.set_ylabel("error (% of full scale)")
    a2.set_xlabel("input current (uA), trim code 64 (before calibration)")
    for a in (a1, a2):
        a.grid(True, lw=0.3, color="0.85")
    a2.legend(loc="best", fontsize=8)
    corner, i, e = largest_error(rows)
    cap = made_by([d for _, d in corners], model_data(corners[0][1]) + "; sinc2 density over clocks "
                  "1024 .. 5119, seed 1, run by this script; error against 0.1 + 0.8 I Rt / 0.5 V "
                  "with the corner's Rt, full scale 0.8 of density")
    if notes:
        cap.append("Not drawn: " + "; ".join(notes))
    finish(fig, os.path.join(out_dir, "dc_transfer.png"), "rolux DC transfer of the model", cap)
    return "largest error %.3f %%FS (%s, %.0f uA); corners %s" % (
        e, corner, i * 1e6, ", ".join("%s: %.3f .. %.3f" % (c, min(er), max(er)) for c, _, _, er in curves))


def calibration(roots, out_dir):
    """The trim search of rolux_cal on the model with model_cal/tt_sample_1/model.params, traced by
    tools/cal_trace_tb.sv; the code it leaves must equal the run's trim_code."""
    d = run_folder(roots, "model_cal", CAL_SAMPLE)
    params = need(d, "model.params")
    rt = P.read(params)["rt_ohm"]
    want = run_figures(d, ["trim_code", "search_clocks"])
    with Scratch() as tmp:
        vvp = compile_model(tmp, ["model/rolux_model.sv", "rtl/rolux_cal.sv", "tools/cal_trace_tb.sv"],
                            "cal.vvp")
        trace = os.path.join(tmp, "trace.txt")
        run_vvp(vvp, ["+params=" + params, "+seed=1", "+trace=" + trace, "+limit=%d" % MC.LIMIT], tmp)
        t = read_trace(trace)
    if t["trim"] != want["trim_code"] or t["clocks"] != want["search_clocks"]:
        raise CurveError("trace ends at code %d after %d clocks, the run's model_cal %d after %d"
                         % (t["trim"], t["clocks"], want["trim_code"], want["search_clocks"]))
    fig, (a1, a2) = figure(rows=2, height=5.6, right=0.88)
    cl = [c for c, _ in t["trims"]] + [t["clocks"]]
    codes = [k for _, k in t["trims"]]
    a1.step(cl, codes + codes[-1:], where="post", color="C0", lw=1.2)
    for c, k in t["trims"]:
        a1.annotate(str(k), (c, k), xytext=(3, 3), textcoords="offset points", fontsize=7)
    a1.set_ylabel("trim code")
    a1.set_ylim(0, 130)
    a1.set_yticks([0, 32, 64, 96, 128])
    wc = [c for c, _, _ in t["windows"]]
    wk = [k for _, _, k in t["windows"]]
    a2.errorbar([c - 127.5 for c in wc], wk, xerr=127.5, fmt="o", ms=4, color="C0", lw=0.8,
                label="window code (256 clocks, sinc2)")
    for c, s, k in t["windows"]:
        a2.annotate(str(s), (c - 127.5, k), xytext=(0, 5), textcoords="offset points", fontsize=7, ha="center")
    a2.axhline(CAL_THR, color="C3", ls="--", lw=0.8, label="threshold %d (10 %% + half an LSB)" % CAL_THR)
    a2.set_ylabel("window code (of %d)" % CAL_CODE_FULL)
    a2.set_xlabel("clock after reset (1 MHz)")
    sec = a2.secondary_yaxis("right", functions=(
        lambda c: 1e9 * (c / CAL_CODE_FULL - 0.1) * m.VOLTS_PER_DENSITY / rt,
        lambda i: CAL_CODE_FULL * (0.1 + 1e-9 * i * rt / m.VOLTS_PER_DENSITY)))
    sec.set_ylabel("offset (nA)", fontsize=8)
    for a in (a1, a2):
        a.grid(True, lw=0.3, color="0.85")
    a2.legend(loc="upper right", fontsize=8)
    i_pre = 1e9 * m.input_current(t["code_pre"] / CAL_CODE_FULL, rt)
    i_post = 1e9 * m.input_current(t["code_post"] / CAL_CODE_FULL, rt)
    a1.text(0.99, 0.95, "code %d after %d clocks; offset %.1f nA at 64, %.1f nA at %d (window codes)"
            % (t["trim"], t["clocks"], i_pre, i_post, t["trim"]), transform=a1.transAxes,
            ha="right", va="top", fontsize=8)
    cap = made_by([d], model_data(d) + " (DC figures only, no noise); rtl/rolux_cal.sv from reset "
                  "through tools/cal_trace_tb.sv, photodiode current 0, run by this script; "
                  "window labels: search step")
    finish(fig, os.path.join(out_dir, "calibration.png"),
           "rolux calibration: trim search on the model, tt, mismatch sample 1", cap)
    return "trim %d after %d clocks; window codes %s; offset from the windows %.1f nA at 64, %.1f nA after" % (
        t["trim"], t["clocks"], ", ".join(str(k) for k in wk), i_pre, i_post)


# tia_ac's columns a phase: loop gain dB and degrees, transresistance dB ohm and degrees, and the
# copy whose printed crossover and margin (fc_X_mhz, pm_X) the curve must match
TIA_PHASES = {"p1": ("tdba", "tpha", "zdba", "zpha", "a"), "p2": ("tdbb", "tphb", "zdbb", "zphb", "b")}
TIA_LOOP = [TIA_PHASES[p][i] for p in ("p1", "p2") for i in (0, 1)]
TIA_ZT = [TIA_PHASES[p][i] for p in ("p1", "p2") for i in (2, 3)]
TIA_PRINTED = ["fc_a_mhz", "fc_b_mhz", "pm_a", "pm_b"]
TIA_FC_REL = 0.01                   # the curve's crossover against the printed one
TIA_PM_DEG = 0.5                    # and its phase margin


def check_printed(printed, copy, fc_hz, pm_deg):
    """The crossover and margin read off the written curve against those tia_ac printed."""
    fc_p, pm_p = printed["fc_%s_mhz" % copy] * 1e6, printed["pm_" + copy]
    if abs(fc_hz - fc_p) > TIA_FC_REL * fc_p or abs(pm_deg - pm_p) > TIA_PM_DEG:
        raise CurveError("copy %s: the curve reads %.4g MHz and %.2f deg, the run printed %.4g MHz and %.2f deg"
                         % (copy.upper(), fc_hz / 1e6, pm_deg, fc_p / 1e6, pm_p))


def tia(roots, out_dir):
    """The TIA's transresistance and loop gain at tt from the tia_ac run (benches/tia_ac.sp writes
    tia_loop.wr and tia_zt.wr, first integrator held in P1 (copies A, C) and in P2 (B, D)); the
    crossovers and phase margins read here must match those the run printed."""
    d = run_folder(roots, "tia_ac", "tt")
    lp = read_columns(need(d, "tia_loop.wr"), TIA_LOOP)
    zt = read_columns(need(d, "tia_zt.wr"), TIA_ZT)
    printed = run_figures(d, TIA_PRINTED, log="run.log")
    src = netlist_source(d)
    fig, (a0, a1, a2) = figure(rows=3, height=7.0)
    res = {}
    for k, ph in enumerate(("p1", "p2")):
        c = "C%d" % k
        name = "int1 held in P%d" % (k + 1)
        t_db, t_deg, z_db, _, loop = TIA_PHASES[ph]
        f = zt["frequency"]
        z = zt[z_db]
        bw = falling_crossing(f, z, z[0] - 10 * math.log10(2))
        a0.semilogx(f, 10 ** (z / 20) / 1e3, color=c, lw=1, label="%s: %.1f kohm, -3 dB at %.0f kHz"
                    % (name, 10 ** (z[0] / 20) / 1e3, bw / 1e3))
        f = lp["frequency"]
        fc, pm = loop_margin(f, lp[t_db], lp[t_deg])
        check_printed(printed, loop, fc, pm)
        res[ph] = (fc, pm, bw)
        a1.semilogx(f, lp[t_db], color=c, lw=1, label="%s: crossover %.2f MHz" % (name, fc / 1e6))
        a2.semilogx(f, lp[t_deg], color=c, lw=1, label="%s: phase margin %.1f deg" % (name, pm))
        for a in (a1, a2):
            a.axvline(fc, color=c, ls=":", lw=0.8)
        a2.plot([fc, fc], [-180, pm - 180], "-", color=c, lw=2.5, alpha=0.6)
        a2.plot([fc], [pm - 180], "o", color=c, ms=4)
    a2.annotate("phase margin", (res["p1"][0], -150), xytext=(8, 0), textcoords="offset points",
                fontsize=8, va="center")
    a0.set_ylabel("|VTIA / IIN| (kohm)")
    a1.axhline(0, color="0.5", lw=0.6)
    a1.set_ylabel("loop gain (dB)")
    a2.axhline(-180, color="0.5", lw=0.6)
    a2.set_ylabel("loop phase (deg)")
    a2.set_ylim(-270, 10)
    a2.set_yticks([-270, -225, -180, -135, -90, -45, 0])
    a2.set_xlabel("frequency (Hz)")
    for a in (a0, a1, a2):
        a.grid(True, which="both", lw=0.3, color="0.85")
        a.legend(loc="lower left", fontsize=8)
    a2.set_xlim(10, 1e8)
    cap = made_by([d], src + "; ngspice AC, first integrator loading VTIA with its clocks held, "
                  "loop gain from a Middlebrook probe at the op-amp output")
    finish(fig, os.path.join(out_dir, "tia.png"), "rolux TIA: transresistance and loop gain, tt", cap)
    return "; ".join("%s crossover %.3f MHz, phase margin %.2f deg, -3 dB %.1f kHz"
                     % (ph.upper(), fc / 1e6, pm, bw / 1e3) for ph, (fc, pm, bw) in res.items())


def sinc3(roots, out_dir):
    """The decimator's words at -6 dBFS from model_spectrum/tt/words_sinc3.txt, and its kernel's droop."""
    d = run_folder(roots, "model_spectrum", "tt")
    v = W.levels(W.pick(W.read_words(need(d, "words_sinc3.txt")), MS.FIRST_WORD, MS.WORDS))
    r = S.sndr(v, fs=MS.WORD_FS, band_hz=S.BAND_HZ, signal_bin=MS.CYCLES)
    f, db = spectrum_dbfs(v, fs=MS.WORD_FS)
    fig, (a0, a1) = figure(rows=2, height=6.6, sharex=False)
    fig.subplots_adjust(hspace=0.3)
    a0.plot(f[1:], db[1:], lw=0.6, color="C0", label="SNDR %.1f dB in 0 to 2 kHz (model/spectrum.py)\n"
            "signal %.2f dBFS at %.1f Hz" % (r.sndr_db, r.signal_dbfs, MS.CYCLES * MS.WORD_FS / MS.WORDS))
    a0.set_xlim(0, MS.WORD_FS / 2)
    a0.set_ylim(-170, 5)
    a0.set_ylabel("dBFS (full-scale sine = 0)")
    a0.set_xlabel("frequency (Hz)")
    a0.legend(loc="upper right", fontsize=8)
    fd = np.linspace(1.0, 6000.0, 1200)
    a1.plot(fd, [W.droop_db(x) for x in fd], color="C1", lw=1, label="third-order box kernel, 748 taps")
    marks = {fq: W.droop_db(fq) for fq in (500.0, 1000.0, 2000.0)}
    a1.plot(list(marks), list(marks.values()), "o", color="C3", ms=4,
            label="; ".join("%.2f dB at %g Hz" % (g, fq) for fq, g in marks.items()))
    a1.set_xlim(0, 6000)
    a1.set_ylim(-80, 3)
    a1.set_ylabel("gain against DC (dB)")
    a1.set_xlabel("frequency (Hz)")
    a1.legend(loc="lower left", fontsize=8)
    for a in (a0, a1):
        a.grid(True, lw=0.3, color="0.85")
    cap = made_by([d], model_data(d) + "; words of rtl/rolux_sinc3.sv behind the model, record words_sinc3.txt, "
                  "%d words from clock %d, periodic Hann window, bin %.3f Hz; droop from the kernel's taps (model/words.py)"
                  % (MS.WORDS, MS.FIRST_WORD, MS.WORD_FS / MS.WORDS))
    finish(fig, os.path.join(out_dir, "sinc3.png"), "rolux sinc3 words at 4 kS/s, 5 uA sine about 10 uA, tt", cap)
    return "SNDR %.2f dB, signal %.2f dBFS; droop %s" % (
        r.sndr_db, r.signal_dbfs, ", ".join("%.3f dB at %g Hz" % (g, fq) for fq, g in marks.items()))


CURVES = {"spectrum": spectrum, "sndr_vs_amplitude": sndr_vs_amplitude, "dc_transfer": dc_transfer,
          "calibration": calibration, "tia": tia, "sinc3": sinc3}


def main(argv=None):
    """Each curve reads run folders DIR/spec/BENCH/CORNER, each bench's from the first DIR that holds
    it, and writes NAME.png with a caption naming this script, the folder and whether the data is the
    model's or the transistors'. A missing folder or file, a failed simulation or an unparsable line
    fails that curve; the others go on, and the exit is 1 if any failed."""
    ap = argparse.ArgumentParser(description="rolux datasheet curves")
    ap.add_argument("--runs", action="append", metavar="DIR",
                    help="a sign-off run's folder (repeatable, the first that holds a bench's folder is "
                    "taken; `signoff sim CONFIG BENCH` leaves build/signoff/CONFIG-NAME.sim.BENCH; "
                    "default build/signoff/rolux)")
    ap.add_argument("--only", nargs="+", choices=sorted(CURVES), metavar="NAME",
                    help="some curves: %s" % ", ".join(CURVES))
    ap.add_argument("--out", default=DEFAULT_OUT, help="folder for the PNGs (default doc/plots)")
    args = ap.parse_args(argv)
    roots = [os.path.abspath(r) for r in (args.runs or [DEFAULT_RUNS])]
    failed = []
    for name in (args.only or list(CURVES)):
        t0 = time.time()
        try:
            what = CURVES[name](roots, args.out)
        except (CurveError, S.SpectrumError, W.WordsError, m.MeasureError, ValueError, OSError) as e:
            print("%s: FAILED: %s" % (name, e))
            failed.append(name)
            continue
        out = os.path.join(args.out, name + ".png")
        print("%s: wrote %s (%d bytes, %.1f s): %s" % (name, rel(out), os.path.getsize(out), time.time() - t0, what))
    if failed:
        print("curves failed: %s" % ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
