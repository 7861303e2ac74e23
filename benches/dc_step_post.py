"""dc_step post script: codes, errors, supply current and integrator states."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

N_CLOCKS = 320
STEP_A = 10e-6
WINDOWS = ((32, 128), (192, 128))          # (first clock, clocks): 0 uA, then 10 uA
SUPPLY_WINDOW_S = (32e-6, 320e-6)          # RST released and the loop settled, both input levels
STATE_CLOCK = 32
# start-up read from the same record (0 uA until the step at clock 160): startup_post's criterion and
# margins on x1, x2 and both output common modes (the record holds no summing nodes), over clocks
# 16-159 with the band over 48-159, every steady clock at 0 uA from 32 after the release. The steady
# loop at 0 uA puts two 1s in a row now and then, which takes x1 0.37 V below its usual low; a
# 32-clock band can miss such a pair and then counts the loop's own pattern as a start (design
# failures, chop 7 and 8).
RELEASE_CLOCK = 16
STEADY_LAST_CLOCK = 159
BAND_FIRST_CLOCK = 48
STARTUP_MARGINS_V = {"x1": 0.100, "x2": 0.100, "cm1": 0.010, "cm2": 0.010}
WINDOWS_S = tuple((a * m.CLOCK_S, (a + n - 1) * m.CLOCK_S) for a, n in WINDOWS)


def startup_clocks(t, wr):
    """Clocks from RST's release to steady state at 0 uA (columns of STARTUP_MARGINS_V in wr)."""
    return m.clocks_to_steady(
        t, {k: wr[k] for k in STARTUP_MARGINS_V}, STARTUP_MARGINS_V, RELEASE_CLOCK,
        STEADY_LAST_CLOCK, STEADY_LAST_CLOCK - BAND_FIRST_CLOCK + 1)[0]


def figures(run_dir):
    # this corner's RTRIM code and Rt, read on the string copy by the deck
    fac = m.read_figures(os.path.join(run_dir, "factory.txt"), ["rt_ohm", "rtrim_code", "vddd_v"])
    wr = m.read_wrdata(os.path.join(run_dir, "dc_step.wr"),
                       ["bs", "x1", "x2", "cm1", "cm2", "vtia", "idda", "iddd", "iibias"])
    t = wr["time"]
    bits = m.sample_bits(t, wr["bs"], N_CLOCKS, fac["vddd_v"] / 2)
    (a0, n), (b0, _) = WINDOWS
    low = m.sinc2_code(bits, a0, n)
    high = m.sinc2_code(bits, b0, n)
    out = {
        "code_low": low,
        "code_high": high,
        "err_nominal_pct": m.step_error_pct(low, high, m.ideal_difference(STEP_A, 25e3)),
        "err_corner_pct": m.step_error_pct(low, high, m.ideal_difference(STEP_A, fac["rt_ohm"])),
        # every systematic offset of the channel, clocked ones too, as an input current
        "offset_low_na": 1e9 * m.input_current(low, fac["rt_ohm"]),
        "rt_ohm": fac["rt_ohm"],
        # beside rt_ohm: the TIA's and sampler's gain error (a Rt taken from VTIA would cancel it)
        "rt_from_vtia_ohm": (m.window_mean(t, wr["vtia"], *WINDOWS_S[0])
                             - m.window_mean(t, wr["vtia"], *WINDOWS_S[1])) / STEP_A,
        "idda_ua": 1e6 * (m.window_mean(t, wr["idda"], *SUPPLY_WINDOW_S)
                          + m.window_mean(t, wr["iibias"], *SUPPLY_WINDOW_S)),
        "iddd_ua": 1e6 * m.window_mean(t, wr["iddd"], *SUPPLY_WINDOW_S),
        "x1_c32_v": m.value_at(t, wr["x1"], STATE_CLOCK * m.CLOCK_S),
        "x2_c32_v": m.value_at(t, wr["x2"], STATE_CLOCK * m.CLOCK_S),
        "x1_peak_v": m.peak_abs(t, wr["x1"], 16e-6),
        "x2_peak_v": m.peak_abs(t, wr["x2"], 16e-6),
        "startup_clocks": startup_clocks(t, wr),
    }
    return out, bits


def compute(run_dir):
    out, bits = figures(run_dir)

    def keep(d):
        with open(os.path.join(d, "bits.txt"), "w") as f:
            f.write("".join(str(b) for b in bits) + "\n")
    return out, keep


def main():
    return m.post_main("dc_step_post", compute)


if __name__ == "__main__":
    sys.exit(main())
