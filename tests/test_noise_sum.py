"""Tests of benches/noise_sum.py on the cases of tests/cases/noise (known answers in make_noise_cases.py)."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noise_sum as ns  # noqa: E402

CASES = os.path.join(HERE, "cases", "noise")


def case(name):
    return os.path.join(CASES, name)


def test_known_sums():
    vals = ns.read_raw(case("band.txt"))
    f2, w2, n = ns.group_noise(vals, "inoise", "xa1")
    assert n == 3
    assert f2 == pytest.approx(1.53e-10, rel=1e-9)
    assert w2 == pytest.approx(4.5e-11, rel=1e-9)


def test_other_instance_apart():
    vals = ns.read_raw(case("band.txt"))
    f2, w2, n = ns.group_noise(vals, "inoise", "xa2")
    assert n == 1 and f2 == 0.0
    assert w2 == pytest.approx(4.9e-11, rel=1e-9)


def test_order_of_devices_does_not_matter():
    vals = ns.read_raw(case("band.txt"))
    rev = dict(reversed(list(vals.items())))
    assert ns.group_noise(rev, "inoise", "xa1") == pytest.approx(ns.group_noise(vals, "inoise", "xa1"))


def test_output_kind_finds_nothing_in_an_input_plot():
    vals = ns.read_raw(case("band.txt"))
    with pytest.raises(ns.NoiseError):
        ns.group_noise(vals, "onoise", "xa1")


@pytest.mark.parametrize("name", ["missing.txt", "complex.txt", "two_points.txt", "short.txt", "garbled.txt"])
def test_bad_inputs_fail(name):
    with pytest.raises(ns.NoiseError):
        ns.read_raw(case(name))


def test_missing_flicker_generator_fails():
    vals = ns.read_raw(case("no_flicker.txt"))
    with pytest.raises(ns.NoiseError):
        ns.group_noise(vals, "inoise", "xa1")


import ota1_noise_post as onp  # noqa: E402


def test_ota1_post_known_answer():
    out = onp.figures(case("ota1_run"), "ota1_band.txt", "ota1_wide.txt", "ota1_chop.txt")
    assert out["ota1_flicker_uv"] == pytest.approx(9.2771, rel=1e-4)
    assert out["ota1_thermal_uv"] == pytest.approx(5.0312, rel=1e-4)
    assert out["ota1_thermal_folded_uv"] == pytest.approx(3.1820, rel=1e-4)
    assert out["ota1_devices"] == 3
    assert out["ota1_flicker_chopped_uv"] == pytest.approx(0.92771, rel=1e-4)
    assert out["ota1_thermal_folded_chopped_uv"] == out["ota1_thermal_folded_uv"]


def test_ota1_post_device_sets_must_agree():
    with pytest.raises(ns.NoiseError):
        onp.figures(case("ota1_run_short"), "ota1_band.txt", "ota1_wide.txt", "ota1_chop.txt")


def test_ota1_post_missing_run_fails():
    with pytest.raises(ns.NoiseError):
        onp.figures(case("no_such_run"), "ota1_band.txt", "ota1_wide.txt", "ota1_chop.txt")
