"""rolux sinc3 words: the decimator's word files, their SNDR record and their DC check."""
import numpy as np

R = 250                     # decimation
FULL = R ** 3               # the word of all ones
KERNEL = 3 * R - 2          # taps of the third-order box kernel
LATENCY = 5                 # the word written in clock c ends with the bit of clock c - 5
FLAT = R - 1                # the summed kernels of consecutive words are flat from here on


class WordsError(ValueError):
    """A word file or record that the measurement cannot use."""


def kernel():
    """The 748 taps, oldest bit first (symmetric)."""
    h = np.ones(R, dtype=np.int64)
    return np.convolve(np.convolve(h, h), h)


def read_words(path):
    """[(clock, valid, word)] of a words file, one 'clock valid word' a line, a word every R clocks."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise WordsError(f"{path}: {e}") from None
    rows = []
    for i, line in enumerate(lines, 1):
        t = line.split()
        if len(t) != 3 or t[1] not in ("0", "1") or not t[0].isdigit() or not t[2].isdigit():
            raise WordsError(f"{path}:{i}: not 'clock valid word': {line!r}")
        c, w = int(t[0]), int(t[2])
        if w > FULL:
            raise WordsError(f"{path}:{i}: word {w} above {FULL}")
        if c % R or (rows and c != rows[-1][0] + R) or (not rows and c != R):
            raise WordsError(f"{path}:{i}: clock {c} is not the next word's")
        rows.append((c, t[1] == "1", w))
    if not rows:
        raise WordsError(f"{path}: no words")
    return rows


def pick(rows, first_clock, count):
    """`count` consecutive words from the one written in first_clock; every one must be valid."""
    start = [k for k, r in enumerate(rows) if r[0] == first_clock]
    if not start or start[0] + count > len(rows):
        raise WordsError(f"no {count} words from clock {first_clock}")
    got = rows[start[0]:start[0] + count]
    bad = [c for c, v, _ in got if not v]
    if bad:
        raise WordsError(f"word of clock {bad[0]} is not valid")
    return np.array([w for _, _, w in got], dtype=np.int64)


def levels(words):
    """Words as v = 2 d - 1 (d = word / R^3), the bitstream's units."""
    return 2.0 * np.asarray(words, dtype=float) / FULL - 1.0


def convolve(bits, clock):
    """The word that the kernel makes of bits (bit c of clock c) for the word written in clock c."""
    b = np.asarray(bits, dtype=np.int64)
    end = clock - LATENCY
    if end >= b.size:
        raise WordsError(f"no bit of clock {end}")
    seg = b[max(end - KERNEL + 1, 0):end + 1]
    return int(np.dot(kernel()[KERNEL - seg.size:], seg))


def dc_error(bits, rows, first_clock, count=16):
    """(mean word / R^3 of `count` words from first_clock, density of the bits over the same clocks).

    The words' kernels sum to R^2 over count * R clocks, ramped over R - 1 clocks at each end: the
    same clocks are that flat span, from the first kernel's oldest bit plus R - 1."""
    w = pick(rows, first_clock, count)
    lo = first_clock - LATENCY - KERNEL + 1 + FLAT
    hi = lo + count * R
    b = np.asarray(bits)
    if lo < 0 or hi > b.size:
        raise WordsError(f"bits of clocks {lo} to {hi - 1} are not all in the record ({b.size})")
    return float(w.mean()) / FULL, float(b[lo:hi].mean())


def droop_db(f_hz, fs_hz=1e6):
    """The kernel's gain at f_hz against DC, dB."""
    h = kernel()
    z = np.exp(-2j * np.pi * f_hz / fs_hz * np.arange(h.size))
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(np.dot(h, z)) / FULL))


def worst(errors):
    """The error of largest magnitude, sign kept."""
    e = list(errors)
    if not e:
        raise WordsError("no errors to judge")
    return max(e, key=abs)
