"""model_cal: the calibration logic trimming the model of this corner and mismatch sample.

The model's offsets, Rt, the TIA's and both OTAs' DC gains and the trim DAC's current at every code
come from the DC block benches of this run (model/bench.py: model/decks/dc_params.sp, the circuits
of offset_blocks and tia_dc with both OTAs' gains, and model/decks/dac_codes.sp, every code of
trimdac_dc); rtl/rolux_cal.sv searches the trim code
on the model from reset, with the photodiode current at 0. offset_before_na and offset_after_na
are the input-referred offsets read on the model over 4096 clocks (a sinc2 of two 2048-clock
boxcars) at code 64 and at the code the search left: I = (d - 0.1) 0.625 V / Rt.
Left out here, and why: the model's noise (the calibration bench covers measurement noise), the
clocked residual of the sampled VTIA and reference loading (systematic; each needs a clocked
transient of a minute or more, 40 times a CI run; the clocked residual is a further offset of
-0.5 mV at VTIA at tt on the drawn core, model_dc prints it).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import bench as B  # noqa: E402
import measure as m  # noqa: E402

KEEP = 4096
LIMIT = 12000      # clocks allowed for the search (about 3,000 needed)


def body():
    d = B.run_dir()
    p, info = B.block_params(full=False)
    path = B.write_params(p, note="bench model_cal")
    vvp = B.compile_model(["rtl/rolux_cal.sv", "model/rolux_cal_model_tb.sv"], "cal.vvp")
    B.run_model(vvp, ["+params=" + path, "+seed=1", "+before=before.txt", "+after=after.txt",
                             "+limit=%d" % LIMIT], "cal_run.log")
    figs = B.read_log(os.path.join(d, "cal_run.log"), ["search_clocks", "trim_code", "code_pre", "code_post"])
    rt = p["rt_ohm"]
    before = m.sinc2_code(m.read_bits(os.path.join(d, "before.txt"), KEEP), 0, KEEP)
    after = m.sinc2_code(m.read_bits(os.path.join(d, "after.txt"), KEEP), 0, KEEP)
    i_before = m.input_current(before, rt)
    i_after = m.input_current(after, rt)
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
        "rt_ohm": rt,
    }


def ios_estimate(p):
    """The model's zero-current offset at code 64 from its parameters (as the model computes it)."""
    return (-(p["tia_vos_v"] + p["tia_clk0_v"] + (p["cs1_f"] + p["cr1_f"]) * p["vos1_v"] / (2 * p["cs1_f"]))
            / (p["tia_gain"] * p["rt_ohm"]) + p["trim_a_064"])


if __name__ == "__main__":
    sys.exit(B.main(body))
