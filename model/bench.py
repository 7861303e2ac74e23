"""rolux model benches: block simulations for the model's parameters, and the model's runs."""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import params as P  # noqa: E402
import measure as m  # noqa: E402
import logic_sim as ls  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    """A simulation or input that cannot give an honest figure."""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError("%s is not set (run through signoff)" % name)
    return v


def run_dir():
    d = env("SIGNOFF_DIR")
    os.makedirs(d, exist_ok=True)
    return d


def deck_text(path):
    """A bench deck with its $ROOT includes inlined (as signoff runs decks), title line first."""
    out = []
    with open(os.path.join(ROOT, path)) as f:
        lines = f.read().splitlines()
    for line in lines:
        m = INCLUDE.match(line)
        if m:
            out.append("* ---- %s ----" % m.group(1))
            out.extend(deck_text(m.group(1)).splitlines()[1:])
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def ngspice(name, deck, figures, workdir=None, replace=None):
    """Run one deck (a path under ROOT) and return its printed figures named in `figures`.

    The deck's title line stays first; the header and the netlist follow it. `replace` maps a line
    of the deck to its substitute (a bench's stimulus), each of which must occur exactly once."""
    d = workdir or run_dir()
    text = deck_text(deck)
    for old, new in (replace or {}).items():
        if text.count(old) != 1:
            raise BenchError("%s: '%s' occurs %d times" % (deck, old, text.count(old)))
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    sp = os.path.join(d, name + ".sp")
    with open(sp, "w") as f:
        f.write(title + "\n.include %s\n.include %s\n" % (env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")))
        f.write(rest)
    log = os.path.join(d, name + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", sp], cwd=d, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise BenchError("%s: ngspice exited %d (see %s)" % (name, r.returncode, log))
    return read_log(log, figures)


def read_log(log, figures):
    """The last value printed under each name; a missing, repeated-error or non-finite one fails."""
    vals = {}
    with open(log, errors="replace") as f:
        for line in f:
            low = line.lower()
            if low.startswith("error") or "simulation interrupted" in low or "no such vector" in low \
                    or "doanalyses: " in low or "timestep too small" in low:
                raise BenchError("%s: %s" % (log, line.strip()))
            m = FIGURE.match(line.strip())
            if m and m.group(1) in figures:
                try:
                    vals[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise BenchError("%s: %s is not a number: %s" % (log, m.group(1), m.group(2)))
    missing = [n for n in figures if n not in vals]
    if missing:
        raise BenchError("%s: no figure %s" % (log, missing))
    bad = [n for n in figures if not math.isfinite(vals[n])]
    if bad:
        raise BenchError("%s: not finite: %s" % (log, bad))
    return vals


# ---- block benches ----

def dc_figures():
    """Factory code, Rt, the TIA's DC gain, offset and clip, OTA1's input offset, both OTAs' DC
    gain in their integrators held in P2 (model/decks/dc_params.sp)."""
    return ngspice("dc_params", "model/decks/dc_params.sp",
                   ["rtrim_code", "rt_ohm", "tia_vos_v", "tia_gain_10", "tia_gain_20", "vtia_min_v",
                    "vtia_max_v", "vos1_v", "a1_vv", "a2_vv"])


def dac_currents():
    """Current into IIN at every trim code, A (model/decks/dac_codes.sp)."""
    d = run_dir()
    ngspice("dac_codes", "model/decks/dac_codes.sp", [])
    w = m.read_wrdata(os.path.join(d, "dac_codes.wr"), ["ia"], scale="v-sweep")
    if len(w["v-sweep"]) != 128 or any(abs(c - k) > 1e-6 for k, c in enumerate(w["v-sweep"])):
        raise BenchError("dac_codes.wr: not the 128 codes in order")
    return w["ia"]


def swing():
    """OTA1's and OTA2's differential output swing in their integrators (model/decks/ota_swing.sp)."""
    return ngspice("ota_swing", "model/decks/ota_swing.sp", ["x1_max_v", "x2_max_v"])


def clocked_residual():
    """Sampled VTIA minus settled VTIA at 0 and 20 uA (model/decks/tia_clocked.sp)."""
    f = ngspice("tia_clocked", "model/decks/tia_clocked.sp", ["tia_clk0_v", "tia_clk20_v", "rtrim_code"])
    return f


def reference_loading():
    """VREFN current per volt of VTIA (bench int1_refload, design review DR 7)."""
    return ngspice("int1_refload", "benches/int1_refload.sp", ["k_vrefn_ua_per_v"])["k_vrefn_ua_per_v"] * 1e-6


def noise_figures():
    """In-band noise at VTIA from the .noise benches (estimates): TIA and string white noise as
    sampled (folded), their flicker, the trim DAC's and bias's, and OTA1's thermal (folded) and
    flicker referred to VTIA; uV rms in 1 Hz to 2 kHz."""
    t = ngspice("tia_noise", "benches/tia_noise.sp",
                ["tia_folded_uv", "tia_flicker_uv", "dacbias_flicker_uv", "temp_c"])
    d = run_dir()
    ngspice("ota1_noise", "benches/ota1_noise.sp", [])
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ota1_noise_post.py")],
                       cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=d))
    if r.returncode != 0:
        raise BenchError("ota1_noise_post: %s" % r.stdout[-500:] + r.stderr[-500:])
    o = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            o[m.group(1)] = float(m.group(2))
    for n in ("ota1_thermal_folded_uv", "ota1_flicker_uv"):
        if n not in o or not math.isfinite(o[n]):
            raise BenchError("ota1_noise_post: no %s" % n)
    t.update(o)
    return t


KT_C_UV_300K = 2.7     # kT/C of Cs and Cr in band at 300 K (architecture budget, hand figure)
BAND_HZ = 2000.0
FS_HZ = 1.0e6
OSR = FS_HZ / (2 * BAND_HZ)


def noise_params(nf):
    """Per-clock white noise and flicker densities at VTIA from in-band figures (uV rms).

    White noise sampled once a clock lands 1/OSR of its variance in band, so the per-clock rms is
    sqrt(OSR) times the folded in-band figure. Flicker K / f over 1 Hz to 2 kHz holds K ln(2000):
    flicker_v2hz is every block's K, flicker1_v2hz OTA1's part of it, which CHOP chops."""
    temp_k = 273.15 + nf["temp_c"]
    ktc = KT_C_UV_300K * math.sqrt(temp_k / 300.0)
    white_uv2 = nf["tia_folded_uv"] ** 2 + nf["ota1_thermal_folded_uv"] ** 2 + ktc ** 2
    flick_uv2 = nf["tia_flicker_uv"] ** 2 + nf["ota1_flicker_uv"] ** 2 + nf["dacbias_flicker_uv"] ** 2
    return {
        "noise_white_v": 1e-6 * math.sqrt(white_uv2 * OSR),
        "flicker_v2hz": 1e-12 * flick_uv2 / math.log(BAND_HZ / 1.0),
        "flicker1_v2hz": 1e-12 * nf["ota1_flicker_uv"] ** 2 / math.log(BAND_HZ / 1.0),
        "inband_white_uv": math.sqrt(white_uv2),
        "inband_flicker_uv": math.sqrt(flick_uv2),
        "inband_flicker_ota1_uv": nf["ota1_flicker_uv"],
        "ktc_uv": ktc,
    }


def capacitors():
    """Cs, Cr, Ci of both integrators, F: the schematics' MIM unit counts (int1 4 : 2 : 12 units of
    1 pF, int2 3 : 1 : 15 units of 0.2 pF), which LVS holds the drawn int1_sc to. The corner's cap
    factor cancels in every ratio the model uses; the extracted parasitics are not in the ratios
    (int1_step prints the drawn integrator's step error, -0.5 to -0.6 %, which moves the loop's
    gain and not its DC transfer)."""
    return {"cs1_f": 4e-12, "cr1_f": 2e-12, "ci1_f": 12e-12,
            "cs2_f": 0.6e-12, "cr2_f": 0.2e-12, "ci2_f": 3e-12}


def block_params(full=True):
    """The model's parameters at this run's corner and sample.

    full: every block bench; otherwise the DC ones only (offsets, Rt, trim steps, gains), with the
    clocked residual, reference loading and noise left at zero and the integrators' clip at the
    ideal file's 1.2 V, for the calibration bench (at zero current x1 and x2 stay within +-0.6 V
    and +-0.3 V, so no clip acts there)."""
    p = P.ideal()
    dc = dc_figures()
    p["rt_ohm"] = dc["rt_ohm"]
    p["tia_gain"] = 0.5 * (dc["tia_gain_10"] + dc["tia_gain_20"])
    p["tia_vos_v"] = dc["tia_vos_v"]
    p["vtia_min_v"] = dc["vtia_min_v"]
    p["vtia_max_v"] = dc["vtia_max_v"]
    p["vos1_v"] = dc["vos1_v"]
    for k, i in enumerate(dac_currents()):
        p["trim_a_%03d" % k] = i
    p.update(capacitors())
    p["a1_vv"] = dc["a1_vv"]
    p["a2_vv"] = dc["a2_vv"]
    info = {"rtrim_code": dc["rtrim_code"], "tia_gain_10": dc["tia_gain_10"],
            "tia_gain_20": dc["tia_gain_20"]}
    if full:
        sw = swing()
        p["x1_max_v"] = sw["x1_max_v"]
        p["x2_max_v"] = sw["x2_max_v"]
        c = clocked_residual()
        if c["rtrim_code"] != dc["rtrim_code"]:
            raise BenchError("factory codes differ between decks")
        p["tia_clk0_v"] = c["tia_clk0_v"]
        p["tia_clk20_v"] = c["tia_clk20_v"]
        p["kref_a_v"] = reference_loading()
        nf = noise_figures()
        n = noise_params(nf)
        p["noise_white_v"] = n["noise_white_v"]
        p["flicker_v2hz"] = n["flicker_v2hz"]
        p["flicker1_v2hz"] = n["flicker1_v2hz"]
        info.update(n)
    return p, info


def write_params(p, name="model.params", note=""):
    path = os.path.join(run_dir(), name)
    P.write(path, p, "rolux model parameters, written by model/bench.py at corner %s, seed %s\n%s"
            % (os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED", "") or "none", note))
    return path


# ---- the model ----

def compile_model(sources, out="model.vvp", workdir=None):
    """Icarus build of the model and its bench (project paths) in the run folder
    (benches/logic_sim.py, the logic benches' runner)."""
    vvp = os.path.join(workdir or run_dir(), out)
    ls.compile_sv(["model/rolux_model.sv"] + list(sources), vvp)
    return vvp


def run_model(vvp, args, log, workdir=None):
    d = workdir or run_dir()
    return ls.simulate(vvp, args, os.path.join(d, log), d)


def main(body):
    """Run a bench body; print its figures; exit 1 on any BenchError."""
    try:
        figs = body()
    except (BenchError, m.MeasureError, ls.SimError, OSError, ValueError) as e:
        print("bench failed: %s" % e)
        return 1
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    return 0
