"""tools/merge_parallel.py: known merges, the drain/source bookkeeping of a swapped finger, and
inputs that must fail."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "tools"))
import merge_parallel  # noqa: E402


def cards(path):
    out, _ = merge_parallel.merge(path.read_text().splitlines(True))
    return [line for line in out if line and not line.startswith("*")]


def params(card):
    return {k: float(v) for k, v in (w.split("=") for w in card.split() if "=" in w)}


def test_fingers_merge_with_swapped_finger():
    out = cards(CASES / "fingers.spice")
    pair = [c for c in out if c.startswith("X0 ")]
    assert len(pair) == 1
    words = pair[0].split()
    assert words[1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    p = params(pair[0])
    # X0 drains into A (2.9, 20.58); X1 is drawn swapped, its source (0.58, 4.58) is on A
    assert p["ad"] == pytest.approx((2.9 + 0.58) / 2)
    assert p["as"] == pytest.approx((1.45 + 1.45) / 2)
    assert p["pd"] == pytest.approx((20.58 + 4.58) / 2)
    assert p["ps"] == pytest.approx((10.29 + 10.29) / 2)
    assert (p["m"], p["mult"], p["w"], p["l"]) == (2, 2, 10, 1)


def test_lone_device_other_width_and_passives_kept():
    out = cards(CASES / "fingers.spice")
    lone = [c for c in out if c.startswith("X2 ")][0]
    assert "m=" not in lone and params(lone)["w"] == 1
    other = [c for c in out if c.startswith("X4 ")][0]
    assert params(other)["w"] == 5 and "m=" not in other
    assert "X5 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out
    assert "X6 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=32" in out
    assert "Cw0 A B 1.5e-16" in out
    assert out[0].startswith(".subckt cell") and out[-1] == ".ends cell"


def test_shorted_dummy_dropped_and_counted():
    _, summary = merge_parallel.merge((CASES / "fingers.spice").read_text().splitlines(True))
    assert summary == {"fingers": 5, "instances": 3, "dummies": 1}
    assert not [c for c in cards(CASES / "fingers.spice") if c.startswith("X3 ")]


@pytest.mark.parametrize("case", ["garbled", "multiplied", "fingered", "unended", "unknown"])
def test_bad_netlists_fail(case, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"),
                           str(CASES / f"{case}.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "merge_parallel:" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"),
                           str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and not (tmp_path / "out.spice").exists()
