"""model_cal: the calibration logic trimming the model of this corner and mismatch sample."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import bench as B  # noqa: E402
import measure as m  # noqa: E402

KEEP = 4096
LIMIT = 12000      # clocks allowed for the search (about 3,000 needed)


def calibrate(vvp, path, rt, chop):
    """One calibration from reset on the model with CHOP held at `chop`: the offsets (A) at code
    64 and at the code found, and the figures the test bench printed."""
    d = B.run_dir()
    tag = "_chop" if chop else ""
    log = "cal_run%s.log" % tag
    fb, fa = "before%s.txt" % tag, "after%s.txt" % tag
    B.run_model(vvp, ["+params=" + path, "+seed=1", "+before=" + fb, "+after=" + fa,
                      "+limit=%d" % LIMIT, "+chop=%d" % chop], log)
    figs = B.read_log(os.path.join(d, log), ["search_clocks", "trim_code", "code_pre", "code_post"])
    before = m.sinc2_code(m.read_bits(os.path.join(d, fb), KEEP), 0, KEEP)
    after = m.sinc2_code(m.read_bits(os.path.join(d, fa), KEEP), 0, KEEP)
    return m.input_current(before, rt), m.input_current(after, rt), figs


def body():
    p, info = B.block_params(full=False)
    path = B.write_params(p, note="bench model_cal")
    vvp = B.compile_model(["rtl/rolux_cal.sv", "model/rolux_cal_model_tb.sv"], "cal.vvp")
    rt = p["rt_ohm"]
    i_before, i_after, figs = calibrate(vvp, path, rt, 0)
    # the same sample with CHOP high: a calibration in that mode, without OTA1's offset
    c_before, c_after, cfigs = calibrate(vvp, path, rt, 1)
    return {
        "offset_before_na": 1e9 * abs(i_before),
        "offset_after_na": 1e9 * abs(i_after),
        "offset_before_signed_na": 1e9 * i_before,
        "offset_after_signed_na": 1e9 * i_after,
        "trim_code": figs["trim_code"],
        "search_clocks": figs["search_clocks"],
        "code_pre": figs["code_pre"],
        "code_post": figs["code_post"],
        "model_offset_na": 1e9 * ios_estimate(p),
        "offset_before_chop_na": 1e9 * abs(c_before),
        "offset_after_chop_na": 1e9 * abs(c_after),
        "offset_before_chop_signed_na": 1e9 * c_before,
        "offset_after_chop_signed_na": 1e9 * c_after,
        "trim_code_chop": cfigs["trim_code"],
        "search_clocks_chop": cfigs["search_clocks"],
        "model_offset_chop_na": 1e9 * ios_estimate(p, chop=True),
        "rt_ohm": rt,
    }


def ios_estimate(p, chop=False):
    """The model's zero-current offset at code 64 from its parameters (as the model computes it);
    with CHOP high OTA1's share is at fs/2 and leaves the DC."""
    vos1_at_vtia = 0.0 if chop else (p["cs1_f"] + p["cr1_f"]) * p["vos1_v"] / (2 * p["cs1_f"])
    return (-(p["tia_vos_v"] + p["tia_clk0_v"] + vos1_at_vtia) / (p["tia_gain"] * p["rt_ohm"])
            + p["trim_a_064"])


if __name__ == "__main__":
    sys.exit(B.main(body))
