"""startup post script: clocks from RST's release to steady state, from either supply rail.

Reads $SIGNOFF_DIR/startup_vdd.wr and startup_gnd.wr (the two transients of benches/startup.sp: the
integrators' outputs, summing nodes and CMFB charge started at VDDA, then at 0 V; RST high for clocks
0-15, 0 uA, trim 64) and $SIGNOFF_DIR/factory.txt (VDDA, VDDD). Prints clocks_from_vdd,
clocks_from_gnd and their maximum clocks_to_steady as 'name = value'; exits non-zero on any missing
or garbled input or on a record that cannot show a steady state.

Steady state (the criterion, in full):
- Judged quantities, read once a clock at n us + 950 ns (late in P2 of clock n, after that clock's
  integration has settled): x1 = OUT1P - OUT1N, x2 = OUT2P - OUT2N, the output common modes
  (OUT1P + OUT1N)/2 and (OUT2P + OUT2N)/2, and the summing nodes' common modes of both integrators.
- Band: the range each quantity occupies over the last 32 clocks of the same run (clocks 48-79, the
  steady loop at 0 uA: about three of its one-in-ten cycles), widened on each side by a margin:
  100 mV for x1 and x2, 10 mV for the common modes. The x margin covers the steady loop's own
  wander from cycle to cycle, which puts a sample outside a 32-clock window's range by up to 47 mV
  on a 100-clock run at tt and by 60 mV at ff_cold (x2 reaches -0.414 V in the cycle of clocks 21-33
  and -0.394 V in that of clocks 41-53, against -0.354 V over clocks 48-79, with the same bit pattern
  from the release on as at ss_cold); a 50 mV margin counted that wander as a 12-clock start
  transient at ff_cold. 100 mV is about 2.4 int1 steps at 0 uA (42 mV) and a quarter of the start
  excursion seen at tt (x2 down to -0.745 V, 0.40 V beyond the steady range of -0.349 V). The common-mode margin is the 10 mV to which
  the CMFB rows hold a start from a rail.
- The loop is steady from the first clock s >= 16 (the first clock after RST's release) from which
  every judged quantity stays inside its band to the end of the record. The figure is s - 15, the
  clocks run after the release up to and including s: 1 means steady at the end of the first clock.
- The record must show it: s must come before the band window, the band window must hold both bit
  values (the loop is deciding, not clipped), and each run must start at its rail (common modes at
  t = 0 within 50 mV of VDDA or of 0 V), so that a dropped .ic or swapped files fail instead of
  passing.
- What one record cannot show: a transient that lasts into the band window widens the band and
  cannot be told from a wider steady orbit. The window therefore starts 32 clocks after the release
  (four times the 8 clocks required), and startup_detail.txt in the run folder lists each band for
  reading against the steady orbit of a longer run.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

RELEASE_CLOCK = 16      # RST high for clocks 0-15
LAST_CLOCK = 79         # 80 clocks a run
BAND_CLOCKS = 32        # steady band over clocks 48-79
MARGINS_V = {"x1": 0.100, "x2": 0.100, "cm1": 0.010, "cm2": 0.010, "sm1": 0.010, "sm2": 0.010}
START_TOL_V = 0.050     # a run's common modes at t = 0 must be this close to its rail
COLUMNS = ["bs", "x1", "x2", "cm1", "cm2", "sm1", "sm2"]
RUNS = (("vdd", "startup_vdd.wr"), ("gnd", "startup_gnd.wr"))


def run_figures(path, rail_v, vddd_v):
    """(clocks, settling clock, bands) of one start-up record whose start was at rail_v."""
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
