"""rolux measurement library: bitstream codes, window means and figures from ngspice wrdata files."""

import math
import os
import sys

CLOCK_S = 1e-6          # 1 MHz clock
BIT_READ_S = 400e-9     # bit n (B during clock n) is read at n * CLOCK_S + BIT_READ_S, inside P1
FS_DENSITY = 0.8        # 0 uA -> 10 % density, 20 uA -> 90 %
VOLTS_PER_DENSITY = 0.625  # d = 0.1 + I * Rt / 0.625 V (references of the signal-chain page)


class MeasureError(Exception):
    """An input that cannot give an honest figure: a missing file or column, a garbled line or a
    record too short for what is asked (a figure is never made up from a partial input)."""


def read_wrdata(path, names, scale="time"):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict: the scale (first column: 'time' of a transient, 'frequency' of an AC run,
    'v-sweep' of a DC sweep) and each requested vector name -> list of floats. The header must hold
    every requested name; every data line must have as many numbers as the header has names; the
    scale never falls.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing wrdata file: {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"empty wrdata file: {path}")
    header = lines[0].split()
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is {header[0]!r}, not {scale} (wr_singlescale unset?)")
    cols = {}
    for name in [scale] + list(names):
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} in header {header}")
        cols[name] = header.index(name)
    data = {name: [] for name in cols}
    for lineno, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(header):
            raise MeasureError(f"{path}:{lineno}: {len(parts)} fields, header has {len(header)}")
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: not a number in {ln!r}")
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise MeasureError(f"{path}:{lineno}: nan or inf in {ln!r}")
        for name, idx in cols.items():
            data[name].append(values[idx])
    t = data[scale]
    if len(t) < 2:
        raise MeasureError(f"{path}: fewer than two {scale} points")
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: {scale} goes backwards")
    return data


def value_at(t, y, tq):
    """Linear interpolation of y(t) at tq; tq must lie inside the record."""
    if tq < t[0] or tq > t[-1]:
        raise MeasureError(f"time {tq:.4g} s outside the record {t[0]:.4g} .. {t[-1]:.4g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    a = (tq - t[lo]) / (t[hi] - t[lo])
    return y[lo] + a * (y[hi] - y[lo])


def sample_bits(t, v, n_clocks, threshold):
    """Bit n = 1 when v at n * CLOCK_S + BIT_READ_S is above threshold, for n in 0 .. n_clocks-1."""
    if n_clocks < 1:
        raise MeasureError("no clocks to sample")
    return [1 if value_at(t, v, n * CLOCK_S + BIT_READ_S) > threshold else 0 for n in range(n_clocks)]


def read_bits(path, n_clocks):
    """A bitstream file of one bit a line (0 or 1), exactly n_clocks lines (the model's output)."""
    try:
        with open(path) as f:
            lines = f.read().split()
    except OSError as e:
        raise MeasureError(f"{path}: {e}")
    if len(lines) != n_clocks:
        raise MeasureError(f"{path}: {len(lines)} bits, expected {n_clocks}")
    if any(x not in ("0", "1") for x in lines):
        raise MeasureError(f"{path}: a line that is not 0 or 1")
    return [int(x) for x in lines]


def sinc2_code(bits, first, length):
    """sinc2 code of the window of `length` clocks starting at clock `first`.

    Two cascaded boxcars of length/2 each, read at the window's last clock and normalised so that
    a constant density d gives d. The impulse response is the triangle h[k] = min(k+1, 2M-1-k) for
    k = 0 .. 2M-2 (M = length/2), counted back from the last clock, so the window's first clock has
    weight 0 and its middle the most.
    """
    if length < 2 or length % 2:
        raise MeasureError(f"sinc2 window length {length} must be even and at least 2")
    if first < 0 or first + length > len(bits):
        raise MeasureError(f"window {first} .. {first + length - 1} outside the {len(bits)} bits")
    if any(b not in (0, 1) for b in bits[first:first + length]):
        raise MeasureError("bits must be 0 or 1")
    m = length // 2
    last = first + length - 1
    acc = 0
    for k in range(2 * m - 1):
        acc += min(k + 1, 2 * m - 1 - k) * bits[last - k]
    return acc / (m * m)


def step_error_pct(code_before, code_after, ideal_difference):
    """Error of a code difference against its ideal, in % of full scale (0.8 of density)."""
    return 100.0 * ((code_after - code_before) - ideal_difference) / FS_DENSITY


def ideal_difference(step_a, rt_ohm):
    """Ideal density change for a current step through transresistance rt_ohm."""
    if not rt_ohm > 0:
        raise MeasureError(f"transresistance {rt_ohm!r} is not positive")
    return step_a * rt_ohm / VOLTS_PER_DENSITY


def input_current(code, rt_ohm):
    """Input current that the code stands for, from d = 0.1 + I * Rt / 0.625 V."""
    if not rt_ohm > 0:
        raise MeasureError(f"transresistance {rt_ohm!r} is not positive")
    return (code - 0.1) * VOLTS_PER_DENSITY / rt_ohm


def window_mean(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids, with the ends interpolated)."""
    if not t1 > t0:
        raise MeasureError(f"window {t0} .. {t1} is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.4g} .. {t1:.4g} s outside the record {t[0]:.4g} .. {t[-1]:.4g} s")
    pts = [(t0, value_at(t, y, t0))]
    pts += [(ti, yi) for ti, yi in zip(t, y) if t0 < ti < t1]
    pts.append((t1, value_at(t, y, t1)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def peak_abs(t, y, t_from):
    """Largest |y| at or after t_from (a swing check: the sign of the peak does not matter)."""
    vals = [abs(v) for ti, v in zip(t, y) if ti >= t_from]
    if not vals:
        raise MeasureError(f"no record after {t_from:.4g} s")
    return max(vals)


def read_figures(path, names):
    """Read `name value` lines (one figure a line) written by a deck's control block."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing figure file: {path}")
    found = {}
    with open(path) as f:
        for lineno, ln in enumerate(f, start=1):
            if not ln.strip():
                continue
            parts = ln.split()
            if len(parts) != 2:
                raise MeasureError(f"{path}:{lineno}: expected 'name value', got {ln.strip()!r}")
            try:
                found[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: {parts[1]!r} is not a number")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {missing}")
    return found


# ---- start-up: clocks from RST's release to steady state (startup bench) ----

STATE_READ_S = 950e-9   # integrator states are read at n * CLOCK_S + STATE_READ_S: late in P2 of clock n,
                        # after that clock's integration has settled (OTA1 budget: 300 ns of the 490 ns phase)


def clock_samples(t, y, first, count, read_s=STATE_READ_S):
    """y read once a clock, at n * CLOCK_S + read_s, for clocks n = first .. first + count - 1."""
    if count < 1:
        raise MeasureError("no clocks to sample")
    if first < 0:
        raise MeasureError(f"clock {first} is before the record")
    return [value_at(t, y, n * CLOCK_S + read_s) for n in range(first, first + count)]


def steady_band(values, margin):
    """(low, high): the range of values widened by margin on each side."""
    if not values:
        raise MeasureError("no samples for a band")
    if not margin >= 0:
        raise MeasureError(f"band margin {margin!r} is not a non-negative number")
    return (min(values) - margin, max(values) + margin)


def first_steady(series, bands):
    """First index from which every later sample of every series lies inside its band.

    series: name -> samples (all the same length); bands: name -> (low, high). Returns the length
    of the series when even the last sample is outside a band (never steady in the record).
    """
    if not series:
        raise MeasureError("no series to judge")
    lengths = {len(v) for v in series.values()}
    if len(lengths) != 1:
        raise MeasureError(f"series of unequal lengths {sorted(lengths)}")
    missing = [name for name in series if name not in bands]
    if missing:
        raise MeasureError(f"no band for {missing}")
    n = lengths.pop()
    k = n
    for i in range(n - 1, -1, -1):
        if all(bands[name][0] <= v[i] <= bands[name][1] for name, v in series.items()):
            k = i
        else:
            break
    return k


def clocks_to_steady(t, columns, margins, release_clock, last_clock, band_clocks, read_s=STATE_READ_S):
    """Clocks from RST's release until the loop is in steady state, from one start-up record.

    columns: name -> waveform (on time t) of each judged quantity; margins: name -> band margin.
    Each quantity is read once a clock (clock_samples) for clocks release_clock .. last_clock, the
    first clock after the release being release_clock. Its steady band is the range of its last
    band_clocks samples (clocks last_clock - band_clocks + 1 .. last_clock) widened by its margin.
    The settling clock s is the first clock from which every quantity stays inside its band to the
    end of the record; the figure is s - release_clock + 1, the number of clocks run after the
    release up to and including s (1: steady at the end of the first clock). A settling clock inside
    the band window means that the window may still hold the start transient, so the record cannot
    show a steady state: that fails.

    Returns (clocks, settling clock, bands).
    """
    if not 0 < band_clocks <= last_clock - release_clock:
        raise MeasureError(f"band of {band_clocks} clocks does not fit after the release "
                           f"({release_clock} .. {last_clock})")
    n = last_clock - release_clock + 1
    series = {}
    bands = {}
    for name, y in columns.items():
        if name not in margins:
            raise MeasureError(f"no margin for {name!r}")
        s = clock_samples(t, y, release_clock, n, read_s)
        series[name] = s
        bands[name] = steady_band(s[n - band_clocks:], margins[name])
    k = first_steady(series, bands)
    settle = release_clock + k
    band_first = last_clock - band_clocks + 1
    if settle >= band_first:
        raise MeasureError(f"settling clock {settle} lies inside the band window {band_first} .. "
                           f"{last_clock}: the record is too short to show a steady state")
    return k + 1, settle, bands


def at_rail(t, y, rail_v, tol_v):
    """True when y at the record's start is within tol_v of rail_v (a start condition check)."""
    return abs(value_at(t, y, t[0]) - rail_v) <= tol_v


def post_main(tag, compute):
    """The shared body of the benches' post scripts.

    compute(run_dir) returns (figures, keep): the figures are printed as 'name = value' for signoff,
    and keep, when not None, is called with run_dir to write a side file for reading. Returns the exit
    code: 2 without $SIGNOFF_DIR, 1 on a MeasureError (nothing printed), else 0.
    """
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{tag}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out, keep = compute(run_dir)
    except MeasureError as e:
        print(f"{tag}: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    if keep is not None:
        keep(run_dir)
    return 0
