"""ota1_noise post script: OTA1's noise referred to VTIA, from the bench's two integrated noise plots."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import noise_sum as ns  # noqa: E402

# OTA1's input noise e_d enters the charge per clock as (Cs + Cr) e_d against the signal's 2 Cs VTIA
KREF = 0.75     # (Cs + Cr) / (2 Cs), Cr = Cs / 2 (all MIM, corner-independent)
FS = 1e6        # clock
FB = 2e3        # band edge


def figures(run_dir, band_name="ota1_band.raw", wide_name="ota1_wide.raw",
            chop_name="ota1_chop.raw"):
    """In uV rms at VTIA, or at OTA1's input where named _in_; estimates from .noise (ngspice has no
    periodic noise analysis). band: 1 Hz to 2 kHz, input-referred to the source VE in series with
    OTA1's input; wide: 1 Hz to 1 GHz, output-referred at the top plates of Cs and Cr, which the
    summing node hands to the next phase; chop: 498 to 502 kHz, input-referred, what the chop mode's
    (-1)^n moves into the band (white noise is flat across the sampled spectrum, so its folded share
    stays as it was). Every device of ota1 (instance xa1) is summed."""
    band = ns.read_raw(os.path.join(run_dir, band_name))
    f2, t2, n = ns.group_noise(band, "inoise", "xa1")
    wide = ns.read_raw(os.path.join(run_dir, wide_name))
    _, w2, n2 = ns.group_noise(wide, "onoise", "xa1")
    if n2 != n:
        raise ns.NoiseError(f"ota1 has {n} devices in the band plot and {n2} in the wide one")
    chop = ns.read_raw(os.path.join(run_dir, chop_name))
    c2, _, n3 = ns.group_noise(chop, "inoise", "xa1")
    if n3 != n:
        raise ns.NoiseError(f"ota1 has {n} devices in the band plot and {n3} in the chop one")
    flick = 1e6 * KREF * math.sqrt(f2)
    therm = 1e6 * KREF * math.sqrt(t2)
    # the top plates' white noise is sampled once a clock: 2 fB / fs of its variance lands in band
    folded = 1e6 * KREF * math.sqrt(w2) * math.sqrt(2 * FB / FS)
    return {
        "ota1_flicker_uv": flick,
        "ota1_thermal_uv": therm,
        "ota1_total_uv": math.hypot(flick, therm),
        "ota1_thermal_folded_uv": folded,
        "ota1_total_folded_uv": math.hypot(flick, folded),
        "ota1_in_flicker_uv": 1e6 * math.sqrt(f2),
        "ota1_in_thermal_uv": 1e6 * math.sqrt(t2),
        "ota1_top_thermal_uv": 1e6 * math.sqrt(w2),
        "ota1_devices": float(n),
        "ota1_flicker_chopped_uv": 1e6 * KREF * math.sqrt(c2),
        "ota1_thermal_folded_chopped_uv": folded,
    }


def compute(run_dir):
    return figures(run_dir), None


def main():
    return m.post_main("ota1_noise_post", compute)


if __name__ == "__main__":
    sys.exit(main())
