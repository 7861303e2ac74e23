"""model_dc: the 320-clock step of dc_step on the model and on the transistors, in one run."""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import bench as B  # noqa: E402
import measure as m  # noqa: E402
import dc_step_post  # noqa: E402

STEP_A = 10e-6
STEP_CLOCK = 160


def body():
    d = B.run_dir()
    # the transistors
    # a 20 ns largest step: at the deck's 50 ns the transistors' code difference reads about
    # 0.15 %FS low and scatters by 3 codes, as much as the row allows (design failures, chop mode 9)
    B.ngspice("dc_step", "benches/dc_step.sp", ["rt_ohm", "rtrim_code"],
              replace={"tran 50n 320.5u\n": "tran 50n 320.5u 0 20n\n"})
    tr, bits_t = dc_step_post.figures(d)
    # the model
    p, info = B.block_params(full=True)
    if info["rtrim_code"] != m.read_figures(os.path.join(d, "factory.txt"), ["rtrim_code"])["rtrim_code"]:
        raise B.BenchError("the block benches chose another factory code than dc_step")
    path = B.write_params(p, note="bench model_dc")
    vvp = B.compile_model(["rtl/rolux_sinc3.sv", "model/rolux_model_tb.sv"])
    B.run_model(vvp, ["+params=" + path, "+seed=1", "+bits=model_bits.txt", "+clocks=%d" % dc_step_post.N_CLOCKS,
                      "+step", "+i1=%g" % STEP_A, "+k=%d" % STEP_CLOCK], "model_run.log")
    bits_m = m.read_bits(os.path.join(d, "model_bits.txt"), dc_step_post.N_CLOCKS)
    (a0, n), (b0, _) = dc_step_post.WINDOWS
    lo_m, hi_m = m.sinc2_code(bits_m, a0, n), m.sinc2_code(bits_m, b0, n)
    diff_t = tr["code_high"] - tr["code_low"]
    diff_m = hi_m - lo_m
    ideal = m.ideal_difference(STEP_A, tr["rt_ohm"])
    return {
        "agreement_pct": 100.0 * (diff_m - diff_t) / m.FS_DENSITY,
        "diff_model": diff_m,
        "diff_transistors": diff_t,
        "err_model_pct": m.step_error_pct(lo_m, hi_m, ideal),
        "err_transistors_pct": tr["err_corner_pct"],
        "code_low_model": lo_m,
        "code_low_transistors": tr["code_low"],
        "rt_ohm": tr["rt_ohm"],
        "tia_gain": p["tia_gain"],
        "tia_clk0_uv": 1e6 * p["tia_clk0_v"],
        "tia_clk20_uv": 1e6 * p["tia_clk20_v"],
        "ota1_gain_db": 20 * math.log10(p["a1_vv"]),
        "noise_white_uv": 1e6 * p["noise_white_v"],
    }


if __name__ == "__main__":
    sys.exit(B.main(body))
