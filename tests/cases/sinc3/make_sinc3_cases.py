"""Generator of the decimator traces in tests/cases/sinc3/ (python3 make_sinc3_cases.py, run inside it).

Lines as tb/sinc3_bench_tb.sv writes them: edge rst_n bs rst_int busy trim word valid. Words come
from the kernel's closed form h[k] = C(k+2, 2) - 3 C(k-248, 2) + 3 C(k-498, 2), not a convolution.
- known.trace: edges 1..3 in reset (bs 1, rst_int 1, busy 1). Release A at edge 4: bits all ones
  for n = 1..1002; words seen at n = 251, 501, 751, 1001: C(248, 3) = 2511496, C(498, 3) - 3 C(248, 3)
  = 12926008, 15625000 - h[746] - h[747] = 15624996 and 15625000, valid only at n = 1001. Edges
  1006..1008 in reset; release B at edge 1009: one 1 at n = 896, words 0 until n = 1001 sees
  h[100] = 5151 with valid 1; the trace ends at n = 1002 (edge 2010).
- garbled.trace: the first 10 lines of known.trace with bs "1x" at edge 7.
- truncated.trace: the first 700 lines of known.trace and half of line 701.
"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
R = 250


def c2(x):
    return x * (x - 1) // 2 if x >= 2 else 0


def h(k):
    return c2(k + 2) - 3 * c2(k + 2 - R) + 3 * c2(k + 2 - 2 * R) if 0 <= k < 3 * R - 2 else 0


def line(edge, rst_n, bs, rst_int, busy, trim, word, valid):
    return "%d %d %d %d %d %d %d %d" % (edge, rst_n, bs, rst_int, busy, trim, word, valid)


def segment(first_edge, bit, last_n):
    """Lines of a release whose first edge is `first_edge`, bits bit(n), up to n = last_n."""
    out = []
    word = 0
    for n in range(1, last_n + 1):
        nd = n - 1
        valid = 0
        if nd >= R and nd % R == 0:
            word = sum(h(k) * bit(nd - 4 - k) for k in range(3 * R - 2))
            valid = int(nd - 751 >= 1)
        out.append(line(first_edge + n - 1, 1, bit(n), 0, 0, 64, word, valid))
    return out


def reset(first_edge, count):
    return [line(first_edge + k, 0, 1, 1, 1, 64, 0, 0) for k in range(count)]


def main():
    lines = reset(1, 3)
    lines += segment(4, lambda n: int(n >= 1), 1002)
    lines += reset(1006, 3)
    lines += segment(1009, lambda n: int(n == 896), 1002)
    assert len(lines) == 2010
    with open(os.path.join(HERE, "known.trace"), "w") as f:
        f.write("\n".join(lines) + "\n")
    bad = lines[:10]
    bad[6] = bad[6].replace("7 1 1 ", "7 1 1x ", 1)
    assert bad[6] != lines[6]
    with open(os.path.join(HERE, "garbled.trace"), "w") as f:
        f.write("\n".join(bad) + "\n")
    with open(os.path.join(HERE, "truncated.trace"), "w") as f:
        f.write("\n".join(lines[:700]) + "\n" + lines[700][:len(lines[700]) // 2])


if __name__ == "__main__":
    main()
