"""model_spectrum: SNDR in 2 kHz and dynamic range on the model, at this run's corner.

The model's parameters come from the block benches at this corner (model/bench.py, every block
bench: DC, trim codes, OTA gains, the TIA's clocked residual, reference loading, noise). The input
is a 5 uA sine about 10 uA (-6.02 dBFS) on 67 cycles of a 2^17-clock record (511.2 Hz, coherent),
after 1024 clocks of start-up (RST for clocks 0-15), trim at 64; SNDR is read by model/spectrum.py
(periodic Hann window, bins 3 to 262 = 23 Hz to 1999 Hz, DC and the signal's 5 bins left out).
The dynamic range comes from the same record with the amplitude at -20, -40 and -60 dBFS: a line of
slope 1 through those points crosses 0 dB at -DR dBFS. Noise is an estimate from .noise (white
noise sampled once a clock, flicker as a seeded 1/f sequence), seed 1 for every record.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import bench as B  # noqa: E402
import spectrum as S  # noqa: E402

SKIP = 1024
N = S.RECORD
CYCLES = S.SIGNAL_CYCLES
DC_A = 10e-6
FS_AMP_A = 10e-6          # 0 dBFS: 10 uA amplitude (density 0.5 +- 0.4)
MAIN_DBFS = 20 * math.log10(5e-6 / FS_AMP_A)
SWEEP_DBFS = (-20.0, -40.0, -60.0)


def record(vvp, path, dbfs, tag):
    amp = FS_AMP_A * 10 ** (dbfs / 20)
    bits = "bits_%s.txt" % tag
    B.run_model(vvp, ["+params=" + path, "+seed=1", "+bits=" + bits, "+clocks=%d" % (SKIP + N),
                      "+sine", "+dc=%.9g" % DC_A, "+amp=%.9g" % amp, "+cycles=%d" % CYCLES, "+n=%d" % N],
                "model_%s.log" % tag)
    x = S.record(os.path.join(B.run_dir(), bits), SKIP, N)
    return S.sndr(x, signal_bin=CYCLES)


def body():
    p, info = B.block_params(full=True)
    path = B.write_params(p, note="bench model_spectrum")
    vvp = B.compile_model(["model/rolux_model_tb.sv"])
    main = record(vvp, path, MAIN_DBFS, "main")
    pts = [(MAIN_DBFS, main.sndr_db)]
    for a in SWEEP_DBFS:
        pts.append((a, record(vvp, path, a, "%d" % -a).sndr_db))
    dr = S.dynamic_range([a for a, _ in pts], [s for _, s in pts])
    out = {
        "sndr_db": main.sndr_db,
        "dr_db": dr.dr_db,
        "signal_dbfs": main.signal_dbfs,
        "rt_ohm": p["rt_ohm"],
        "inband_white_uv": info["inband_white_uv"],
        "inband_flicker_uv": info["inband_flicker_uv"],
        "ktc_uv": info["ktc_uv"],
        "ota1_gain_db": 20 * math.log10(p["a1_vv"]),
        "ota2_gain_db": 20 * math.log10(p["a2_vv"]),
        "kref_ua_per_v": 1e6 * p["kref_a_v"],
    }
    for a, s in pts[1:]:
        out["sndr_%ddbfs_db" % -a] = s
    return out


if __name__ == "__main__":
    sys.exit(B.main(body))
