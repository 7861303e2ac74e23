"""startup post script: clocks from RST's release to steady state, from either supply rail."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

RELEASE_CLOCK = 16      # RST high for clocks 0-15, 0 uA, trim 64
LAST_CLOCK = 79         # 80 clocks a run
# steady band over clocks 48-79: the steady loop at 0 uA, about three of its one-in-ten cycles. It
# starts 32 clocks after the release (four times the 8 required), as a transient lasting into it
# would only widen the band; startup_detail.txt lists each band for reading against a longer run.
BAND_CLOCKS = 32
# The x margin covers the steady loop's wander from cycle to cycle, which puts a sample outside a
# 32-clock range by up to 47 mV on a 100-clock run at tt and 60 mV at ff_cold (x2 -0.414 V in clocks
# 21-33, -0.394 V in 41-53, against -0.354 V over 48-79, same bits from the release as at ss_cold);
# 50 mV counted that wander as a 12-clock start at ff_cold. 100 mV is about 2.4 int1 steps at 0 uA
# (42 mV) and a quarter of the start excursion at tt (x2 to -0.745 V, 0.40 V beyond the steady
# -0.349 V). 10 mV for the common modes (cm: outputs, sm: summing nodes) is the CMFB rows' bound.
MARGINS_V = {"x1": 0.100, "x2": 0.100, "cm1": 0.010, "cm2": 0.010, "sm1": 0.010, "sm2": 0.010}
START_TOL_V = 0.050     # a run's common modes at t = 0 must be this close to its rail
COLUMNS = ["bs", "x1", "x2", "cm1", "cm2", "sm1", "sm2"]
RUNS = (("vdd", "startup_vdd.wr"), ("gnd", "startup_gnd.wr"))


def run_figures(path, rail_v, vddd_v):
    """(clocks, settling clock, bands) of one start-up record whose start was at rail_v.

    x1, x2 are the integrators' differential outputs, read at n us + 950 ns (late in P2, after the
    clock's integration has settled). A dropped .ic or swapped files fail on the rail check, a
    clipped loop on the bits of the band window."""
    wr = m.read_wrdata(path, COLUMNS)
    t = wr["time"]
    for name in ("cm1", "cm2", "sm1", "sm2"):
        if not m.at_rail(t, wr[name], rail_v, START_TOL_V):
            raise m.MeasureError(f"{path}: {name} starts at {wr[name][0]:.3f} V, not at the "
                                 f"{rail_v:.3f} V rail of this run")
    bits = m.sample_bits(t, wr["bs"], LAST_CLOCK + 1, vddd_v / 2)
    window = bits[LAST_CLOCK + 1 - BAND_CLOCKS:]
    if 0 not in window or 1 not in window:
        raise m.MeasureError(f"{path}: the band window holds only {window[0]}s: the loop is not deciding")
    columns = {name: wr[name] for name in MARGINS_V}
    return m.clocks_to_steady(t, columns, MARGINS_V, RELEASE_CLOCK, LAST_CLOCK, BAND_CLOCKS)


def figures(run_dir):
    fac = m.read_figures(os.path.join(run_dir, "factory.txt"), ["vdda_v", "vddd_v"])
    out = {}
    detail = {}
    for rail, name in RUNS:
        rail_v = fac["vdda_v"] if rail == "vdd" else 0.0
        clocks, settle, bands = run_figures(os.path.join(run_dir, name), rail_v, fac["vddd_v"])
        out[f"clocks_from_{rail}"] = clocks
        detail[rail] = (settle, bands)
    out["clocks_to_steady"] = max(out["clocks_from_vdd"], out["clocks_from_gnd"])
    return out, detail


def compute(run_dir):
    out, detail = figures(run_dir)

    def keep(d):
        with open(os.path.join(d, "startup_detail.txt"), "w") as f:
            for rail, (settle, bands) in detail.items():
                f.write(f"from {rail}: steady from clock {settle}\n")
                for name, (lo, hi) in bands.items():
                    f.write(f"  {name} band {lo:+.4f} .. {hi:+.4f} V\n")
    return out, keep


def main():
    return m.post_main("startup_post", compute)


if __name__ == "__main__":
    sys.exit(main())
