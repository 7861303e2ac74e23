"""Tests of the sinc3 word measurements (model/words.py)."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import words as W  # noqa: E402
import spectrum as S  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "words")


def test_kernel_taps():
    h = W.kernel()
    assert h.size == 748 and h.sum() == 250 ** 3
    # triangular numbers at both ends; the middle counts the triples in 0..249 that sum to 373
    assert list(h[:3]) == [1, 3, 6] and list(h[-3:]) == [6, 3, 1]
    assert h.max() == h[373] == h[374] == 46875


def test_droop_against_the_hand_figures():
    # the plan's hand figures: -0.67 dB at 500 Hz, -11.8 dB at 2 kHz; nulls at multiples of 4 kHz
    assert W.droop_db(0.0) == pytest.approx(0.0, abs=1e-9)
    assert W.droop_db(500.0) == pytest.approx(-0.673, abs=0.001)
    assert W.droop_db(1000.0) == pytest.approx(-2.736, abs=0.001)
    assert W.droop_db(2000.0) == pytest.approx(-11.77, abs=0.01)
    assert W.droop_db(4000.0) < -200


def test_read_known_file():
    rows = W.read_words(os.path.join(CASES, "good.txt"))
    assert rows == [(250, False, 466833), (500, False, 2744564), (750, True, 3437348), (1000, True, 15625000)]


@pytest.mark.parametrize("name", ["garbled.txt", "first_clock.txt", "gap.txt", "over.txt", "valid_x.txt",
                                  "empty.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(W.WordsError):
        W.read_words(os.path.join(CASES, name))


def test_pick_and_levels():
    rows = W.read_words(os.path.join(CASES, "good.txt"))
    assert list(W.pick(rows, 750, 2)) == [3437348, 15625000]
    with pytest.raises(W.WordsError, match="not valid"):
        W.pick(rows, 500, 2)
    with pytest.raises(W.WordsError):
        W.pick(rows, 750, 3)
    assert list(W.levels([0, 15625000, 7812500])) == [-1.0, 1.0, 0.0]


def test_convolve_edges():
    # one bit: weight 1 at both ends of the kernel, none one clock beyond either
    c = 1000
    for at, want in ((c - 5, 1), (c - 4, 0), (c - 6, 3), (c - 752, 1), (c - 753, 0)):
        b = np.zeros(c + 1, dtype=int)
        b[at] = 1
        assert W.convolve(b, c) == want, at
    assert W.convolve(np.ones(c + 1, dtype=int), c) == 250 ** 3
    with pytest.raises(W.WordsError):
        W.convolve(np.ones(100, dtype=int), 200)


def test_dc_error_step_known_answer():
    # ones from the first clock of the flat span: the first word sees 1 - C(251, 3) / 250^3 of them
    first, count = 1000, 16
    lo = first - 5 - 747 + 249
    bits = np.zeros(first + count * 250, dtype=int)
    bits[lo:] = 1
    rows = [(c, True, W.convolve(bits, c)) for c in range(250, first + count * 250, 250)]
    word_d, bit_d = W.dc_error(bits, rows, first, count)
    assert bit_d == 1.0
    assert word_d == pytest.approx((count - 251 * 250 * 249 / 6 / 250 ** 3) / count, abs=1e-12)


def test_dc_error_short_record_fails():
    rows = [(c, True, 0) for c in range(250, 5001, 250)]
    with pytest.raises(W.WordsError):
        W.dc_error(np.zeros(3000, dtype=int), rows, 1000, 16)


@pytest.mark.parametrize("errs", [[1e-6, -3e-6, 2e-6], [2e-6, -3e-6, 1e-6]])
def test_worst_keeps_sign_in_both_orders(errs):
    assert W.worst(errs) == -3e-6
    assert W.worst(list(reversed(errs))) == -3e-6
    with pytest.raises(W.WordsError):
        W.worst([])


def test_decimator_words_equal_the_kernel(tmp_path):
    # rtl/rolux_sinc3.sv behind the model: every word, the partial ones too, is the kernel's sum
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    vvp = str(tmp_path / "m.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, p) for p in
                   ("model/rolux_model.sv", "rtl/rolux_sinc3.sv", "model/rolux_model_tb.sv")], check=True)
    subprocess.run(["vvp", "-n", vvp, "+params=" + os.path.join(ROOT, "model", "ideal.params"),
                    "+bits=b.txt", "+words=w.txt", "+clocks=3000", "+step", "+i0=3e-6", "+i1=13e-6",
                    "+k=1600"], cwd=tmp_path, check=True, capture_output=True)
    bits = S.read_bits(str(tmp_path / "b.txt"))
    rows = W.read_words(str(tmp_path / "w.txt"))
    assert [c for c, _, _ in rows] == list(range(250, 3000, 250))
    assert all(w == W.convolve(bits, c) for c, _, w in rows)
    # RST for clocks 0-15: the first word whose kernel follows it is the fourth
    assert [v for _, v, _ in rows][:5] == [False, False, False, True, True]
