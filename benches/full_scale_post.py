"""full_scale post script: the sinc2 code of a steady 20 uA input against the ideal for Rt."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

N_CLOCKS = 160
INPUT_A = 20e-6
WINDOW = (32, 128)                 # (first clock, clocks)


def figures(run_dir):
    fac = m.read_figures(os.path.join(run_dir, "factory.txt"), ["rt_ohm", "rtrim_code", "vddd_v"])
    wr = m.read_wrdata(os.path.join(run_dir, "full_scale.wr"), ["bs", "x1", "x2"])
    t = wr["time"]
    bits = m.sample_bits(t, wr["bs"], N_CLOCKS, fac["vddd_v"] / 2)
    code = m.sinc2_code(bits, *WINDOW)
    ideal = 0.1 + m.ideal_difference(INPUT_A, fac["rt_ohm"])
    return {
        "density": code,
        "ideal_density": ideal,
        # the code is absolute, so err_pct also carries the channel's offset at this corner
        "err_pct": 100.0 * (code - ideal) / m.FS_DENSITY,
        "x1_peak_v": m.peak_abs(t, wr["x1"], 16e-6),
        "x2_peak_v": m.peak_abs(t, wr["x2"], 16e-6),
    }


def main():
    return m.post_main("full_scale_post", lambda run_dir: (figures(run_dir), None))


if __name__ == "__main__":
    sys.exit(main())
