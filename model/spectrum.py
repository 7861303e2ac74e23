"""rolux spectrum measurement: SNDR and dynamic range of the channel's bitstream.

Usage: python -m model.spectrum FILE [--skip K] [--points N] [--bin 67] [--band 2000] [--fs 1e6]
       python -m model.spectrum --sweep FILE:DBFS [FILE:DBFS ...]   (also prints dr_db)
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

FS_HZ = 1e6
BAND_HZ = 2000.0
RECORD = 2 ** 17
SIGNAL_CYCLES = 67                      # prime, near 500 Hz
FULL_SCALE_V = 0.8                      # sine amplitude in v at 0 dBFS (density 0.5 +- 0.4)
MAIN_LOBE = {"hann": 2, "blackmanharris": 4}
COSINE_TERMS = {"hann": (0.5, 0.5), "blackmanharris": (0.35875, 0.48829, 0.14128, 0.01168)}


class SpectrumError(ValueError):
    """An input the measurement cannot use."""


@dataclass
class Sndr:
    sndr_db: float
    signal_dbfs: float      # amplitude of the signal bins against FULL_SCALE_V
    window: str
    n: int
    bin_hz: float
    signal_bin: int
    signal_bins: tuple      # first, last (inclusive)
    dc_bins: tuple          # first, last left out
    noise_bins: tuple       # first, last of the band (signal bins inside are skipped)
    noise_count: int

    def describe(self):
        lo, hi = self.noise_bins
        return (f"{self.window} window, {self.n} points, bin {self.bin_hz:.4g} Hz; signal bin "
                f"{self.signal_bin} ({self.signal_bin * self.bin_hz:.2f} Hz), bins "
                f"{self.signal_bins[0]}..{self.signal_bins[1]}; DC bins {self.dc_bins[0]}.."
                f"{self.dc_bins[1]} left out; noise bins {lo}..{hi} ({lo * self.bin_hz:.1f} to "
                f"{hi * self.bin_hz:.1f} Hz), {self.noise_count} counted")


def levels(bits):
    """The record as floats in v: 0/1 mapped to -1/+1, anything else as it is."""
    x = np.asarray(bits, dtype=float)
    if x.ndim != 1 or x.size < 16:
        raise SpectrumError(f"need a 1-D record of at least 16 values, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("record holds a value that is not finite")
    if np.all((x == 0) | (x == 1)):
        x = 2 * x - 1
    return x


def window_of(name, n):
    """Periodic (DFT-even) cosine-sum window, as scipy.signal.get_window gives it."""
    t = 2 * np.pi * np.arange(n) / n
    return sum((-1) ** i * a * np.cos(i * t) for i, a in enumerate(COSINE_TERMS[name]))


def sndr(bits, fs=FS_HZ, band_hz=BAND_HZ, signal_hz=None, signal_bin=None, window="hann"):
    """SNDR (dB) of a coherent sine in the band 0 .. band_hz; give signal_hz or signal_bin."""
    x = levels(bits)
    n = x.size
    if window not in MAIN_LOBE:
        raise SpectrumError(f"window {window!r}: one of {sorted(MAIN_LOBE)}")
    h = MAIN_LOBE[window]
    if (signal_hz is None) == (signal_bin is None):
        raise SpectrumError("give one of signal_hz and signal_bin")
    if signal_hz is not None:
        k = signal_hz * n / fs
        k0 = int(round(k))
        if abs(k - k0) > 1e-6:
            raise SpectrumError(f"{signal_hz} Hz is {k:.6f} bins: not coherent with {n} points")
    else:
        k0 = int(signal_bin)
        if k0 != signal_bin:
            raise SpectrumError(f"signal bin {signal_bin} is not an integer")
    kb = int(math.floor(band_hz * n / fs + 1e-9))
    if k0 - h <= h or k0 + h > kb:
        raise SpectrumError(f"signal bins {k0 - h}..{k0 + h} must lie within bins {h + 1}..{kb}")
    noise = np.r_[h + 1:k0 - h, k0 + h + 1:kb + 1]
    if noise.size < 8:
        raise SpectrumError(f"only {noise.size} noise bins in band")

    w = window_of(window, n)
    p = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2
    ps = p[k0 - h:k0 + h + 1].sum()
    pn = p[noise].sum()
    if not ps > 0:
        raise SpectrumError(f"no signal at bin {k0}")
    if not pn > 0:
        raise SpectrumError("no noise at all in band: not a measurable record")
    amp = 2 * math.sqrt(ps / (n * np.sum(w ** 2)))
    return Sndr(sndr_db=10 * math.log10(ps / pn),
                signal_dbfs=20 * math.log10(amp / FULL_SCALE_V),
                window=window, n=n, bin_hz=fs / n, signal_bin=k0,
                signal_bins=(k0 - h, k0 + h), dc_bins=(0, h), noise_bins=(h + 1, kb),
                noise_count=int(noise.size))


@dataclass
class DynamicRange:
    dr_db: float            # 0 dBFS minus the amplitude where the fitted line crosses 0 dB
    zero_dbfs: float        # that amplitude
    fit_points: list        # (dBFS, SNDR dB) used, by rising amplitude
    max_residual_db: float  # largest distance of a fit point from the line
    peak_sndr_db: float
    peak_dbfs: float


def dynamic_range(dbfs, sndr_db, fit_below_dbfs=-20.0, min_sndr_db=6.0, tolerance_db=3.0):
    """Dynamic range from SNDR at a sweep of input amplitudes (dBFS, the input's nominal amplitude).

    The fit points are every point at or below fit_below_dbfs (far from overload) whose SNDR is at
    least min_sndr_db (the signal clear of the noise in its own bins); at least two are needed. A
    line of slope 1 (SNDR = A - A0) is fitted to them by least squares, so -A0 is the mean of
    (SNDR - A); the range is 0 dBFS - A0. A fit point farther than tolerance_db from the line means
    the low end is not noise-limited (tones, a dead zone) and fails. Points are picked by value,
    so their order does not matter; two points at one amplitude fail.
    """
    a = np.asarray(dbfs, dtype=float)
    s = np.asarray(sndr_db, dtype=float)
    if a.ndim != 1 or a.shape != s.shape or a.size < 2:
        raise SpectrumError("need two equal-length lists of at least two amplitudes and SNDRs")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(s))):
        raise SpectrumError("an amplitude or SNDR is not finite")
    if np.unique(a).size != a.size:
        raise SpectrumError("two points at one amplitude")
    order = np.argsort(a)
    a, s = a[order], s[order]
    pick = (a <= fit_below_dbfs) & (s >= min_sndr_db)
    if pick.sum() < 2:
        raise SpectrumError(f"fewer than two points at or below {fit_below_dbfs} dBFS with SNDR "
                            f">= {min_sndr_db} dB")
    offset = float(np.mean(s[pick] - a[pick]))
    resid = np.abs(s[pick] - (a[pick] + offset))
    if resid.max() > tolerance_db:
        raise SpectrumError(f"low-amplitude points are {resid.max():.2f} dB off a slope-1 line")
    ipk = int(np.argmax(s))
    return DynamicRange(dr_db=offset, zero_dbfs=-offset,
                        fit_points=[(float(x), float(y)) for x, y in zip(a[pick], s[pick])],
                        max_residual_db=float(resid.max()),
                        peak_sndr_db=float(s[ipk]), peak_dbfs=float(a[ipk]))


def read_bits(path):
    """Values of a bitstream file (one a line, 0/1 or -1/1, "#" comments) as an int8 array."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise SpectrumError(f"{path}: {e}") from None
    allowed = {"0": 0, "1": 1, "-1": -1, "+1": 1}
    vals = []
    for i, line in enumerate(lines, 1):
        t = line.strip()
        if t.startswith("#"):
            continue
        if t not in allowed:
            raise SpectrumError(f"{path}:{i}: {line!r} is not a bit (0, 1 or -1)")
        vals.append(allowed[t])
    if not vals:
        raise SpectrumError(f"{path}: no bits")
    v = np.array(vals, dtype=np.int8)
    if np.any(v == 0) and np.any(v == -1):
        raise SpectrumError(f"{path}: mixes 0 and -1")
    return v


def record(path, skip, points):
    v = read_bits(path)
    if v.size != skip + points:
        raise SpectrumError(f"{path}: {v.size} values, expected {skip} skipped + {points}")
    return v[skip:]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m model.spectrum", description=__doc__.split("\n")[0])
    ap.add_argument("file", nargs="?", help="bitstream at the -6 dBFS test amplitude")
    ap.add_argument("--sweep", nargs="+", default=[], metavar="FILE:DBFS",
                    help="amplitude sweep for the dynamic range")
    ap.add_argument("--skip", type=int, default=0)
    ap.add_argument("--points", type=int, default=RECORD)
    ap.add_argument("--bin", type=int, default=SIGNAL_CYCLES)
    ap.add_argument("--band", type=float, default=BAND_HZ)
    ap.add_argument("--fs", type=float, default=FS_HZ)
    ap.add_argument("--window", default="hann", choices=sorted(MAIN_LOBE))
    args = ap.parse_args(argv)
    if args.file is None and not args.sweep:
        ap.error("give a FILE, --sweep, or both")
    if args.skip < 0 or args.points < 16:
        ap.error("--skip must be >= 0 and --points >= 16")

    def measure(path):
        return sndr(record(path, args.skip, args.points), fs=args.fs, band_hz=args.band,
                    signal_bin=args.bin, window=args.window)

    try:
        if args.file is not None:
            r = measure(args.file)
            print(f"# {args.file}: {r.describe()}")
            print(f"sndr_db = {r.sndr_db:.3f}")
            print(f"signal_dbfs = {r.signal_dbfs:.3f}")
        if args.sweep:
            amps, figs = [], []
            for item in args.sweep:
                path, sep, amp = item.rpartition(":")
                try:
                    amps.append(float(amp))
                except ValueError:
                    raise SpectrumError(f"--sweep item {item!r}: not FILE:DBFS") from None
                if not sep or not path:
                    raise SpectrumError(f"--sweep item {item!r}: not FILE:DBFS")
                figs.append(measure(path).sndr_db)
                print(f"# sweep {amps[-1]:g} dBFS: SNDR {figs[-1]:.2f} dB ({path})")
            d = dynamic_range(amps, figs)
            pts = ", ".join(f"{x:g}" for x, _ in d.fit_points)
            print(f"# dynamic range: slope-1 line through the points at {pts} dBFS (largest "
                  f"residual {d.max_residual_db:.2f} dB) crosses 0 dB at {d.zero_dbfs:.2f} dBFS; "
                  f"peak SNDR {d.peak_sndr_db:.2f} dB at {d.peak_dbfs:g} dBFS")
            print(f"dr_db = {d.dr_db:.3f}")
    except SpectrumError as e:
        print(f"spectrum: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
