"""model_spectrum: SNDR in 2 kHz and dynamic range on the model, at this run's corner."""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import bench as B  # noqa: E402
import spectrum as S  # noqa: E402
import words as W  # noqa: E402

SKIP = 1024
N = S.RECORD
CYCLES = S.SIGNAL_CYCLES
DC_A = 10e-6
FS_AMP_A = 10e-6          # 0 dBFS: 10 uA amplitude (density 0.5 +- 0.4)
MAIN_DBFS = 20 * math.log10(5e-6 / FS_AMP_A)
SWEEP_DBFS = (-20.0, -40.0, -60.0)
# the decimator's words: 512 of them (4 kS/s), the sine on 67 cycles of their 128000 clocks
WORDS = 512
WORD_FS = 1e6 / W.R
FIRST_WORD = 2000           # its kernel starts after the 1024 clocks of start-up
DC_INPUTS_A = (0.0, 10e-6, 20e-6)
DC_WORDS = 16
DC_CLOCKS = 140000          # the bits' long-run density, after start-up, beside the row's


def record(vvp, path, dbfs, tag, chop=0):
    amp = FS_AMP_A * 10 ** (dbfs / 20)
    bits = "bits_%s.txt" % tag
    B.run_model(vvp, ["+params=" + path, "+seed=1", "+bits=" + bits, "+clocks=%d" % (SKIP + N),
                      "+chop=%d" % chop, "+sine", "+dc=%.9g" % DC_A, "+amp=%.9g" % amp,
                      "+cycles=%d" % CYCLES, "+n=%d" % N],
                "model_%s.log" % tag)
    x = S.record(os.path.join(B.run_dir(), bits), SKIP, N)
    return S.sndr(x, signal_bin=CYCLES)


def words_run(vvp, path, stim, clocks, tag):
    bits, words = "bits_%s.txt" % tag, "words_%s.txt" % tag
    B.run_model(vvp, ["+params=" + path, "+seed=1", "+bits=" + bits, "+words=" + words,
                      "+clocks=%d" % clocks] + stim, "model_%s.log" % tag)
    d = B.run_dir()
    return S.read_bits(os.path.join(d, bits)), W.read_words(os.path.join(d, words))


def sinc3_sine(vvp, path):
    """SNDR of the words over 0 to 2 kHz, the same -6 dBFS sine as the bitstream's."""
    n = WORDS * W.R
    _, rows = words_run(vvp, path, ["+sine", "+dc=%.9g" % DC_A, "+amp=%.9g" % (FS_AMP_A * 10 ** (MAIN_DBFS / 20)),
                                    "+cycles=%d" % CYCLES, "+n=%d" % n], FIRST_WORD + n, "sinc3")
    v = W.levels(W.pick(rows, FIRST_WORD, WORDS))
    return S.sndr(v, fs=WORD_FS, band_hz=S.BAND_HZ, signal_bin=CYCLES)


def sinc3_dc(vvp, path):
    """Mean word over 16 words against the bits' density over the same clocks, and over the whole
    record after start-up, at each DC input."""
    out = {}
    for i in DC_INPUTS_A:
        tag = "sinc3_%dua" % round(i * 1e6)
        bits, rows = words_run(vvp, path, ["+step", "+i0=%.9g" % i, "+i1=%.9g" % i, "+k=0"], DC_CLOCKS, tag)
        word_d, bit_d = W.dc_error(bits, rows, FIRST_WORD, DC_WORDS)
        out[tag + "_density"] = bit_d
        out[tag + "_err_ppm"] = 1e6 * (word_d - bit_d)
        out[tag + "_long_err_ppm"] = 1e6 * (word_d - float(bits[SKIP:].mean()))
    for k in ("err_ppm", "long_err_ppm"):
        out["sinc3_dc_" + k] = abs(W.worst(out["sinc3_%dua_%s" % (round(i * 1e6), k)] for i in DC_INPUTS_A))
    return out


def body():
    p, info = B.block_params(full=True)
    path = B.write_params(p, note="bench model_spectrum")
    vvp = B.compile_model(["rtl/rolux_sinc3.sv", "model/rolux_model_tb.sv"])
    main = record(vvp, path, MAIN_DBFS, "main")
    pts = [(MAIN_DBFS, main.sndr_db)]
    for a in SWEEP_DBFS:
        pts.append((a, record(vvp, path, a, "%d" % -a).sndr_db))
    dr = S.dynamic_range([a for a, _ in pts], [s for _, s in pts])
    # the same record with CHOP high: OTA1's offset and flicker at fs/2
    chop = record(vvp, path, MAIN_DBFS, "main_chop", chop=1)
    out = {
        "sndr_db": main.sndr_db,
        "sndr_chop_db": chop.sndr_db,
        "dr_db": dr.dr_db,
        "signal_dbfs": main.signal_dbfs,
        "signal_chop_dbfs": chop.signal_dbfs,
        "rt_ohm": p["rt_ohm"],
        "inband_white_uv": info["inband_white_uv"],
        "inband_flicker_uv": info["inband_flicker_uv"],
        "inband_flicker_ota1_uv": info["inband_flicker_ota1_uv"],
        "ktc_uv": info["ktc_uv"],
        "ota1_gain_db": 20 * math.log10(p["a1_vv"]),
        "ota2_gain_db": 20 * math.log10(p["a2_vv"]),
        "kref_ua_per_v": 1e6 * p["kref_a_v"],
    }
    for a, s in pts[1:]:
        out["sndr_%ddbfs_db" % -a] = s
    w = sinc3_sine(vvp, path)
    out["sinc3_sndr_db"] = w.sndr_db
    out["sinc3_signal_dbfs"] = w.signal_dbfs
    out.update(sinc3_dc(vvp, path))
    return out


if __name__ == "__main__":
    sys.exit(B.main(body))
