import math

import pytest

from oblate_wafer import extract


def test_local_sigma_hand_value():
    # row variances 1 and 4, pooled 2.5
    rows = [[1.0, 2.0, 3.0], [2.0, 4.0, 6.0]]

    assert extract.local_sigma(rows, -0.5) == pytest.approx(math.sqrt(2.5) / 0.5, rel=1e-12)
    assert extract.local_sigma(rows[::-1], -0.5) == pytest.approx(math.sqrt(2.5) / 0.5, rel=1e-12)


def test_local_sigma_ignores_shared_shift():
    rows = [[1.0, 2.0, 3.0], [102.0, 104.0, 106.0]]

    assert extract.local_sigma(rows, 2.0) == pytest.approx(math.sqrt(2.5) / 2.0, rel=1e-12)


@pytest.mark.parametrize("rows", [[[1.0], [2.0]], [1.0, 2.0, 3.0], []])
def test_local_sigma_needs_two_replicas(rows):
    with pytest.raises(extract.ExtractError, match="at least two replicas"):
        extract.local_sigma(rows, -0.5)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_local_sigma_refuses_non_finite(bad):
    with pytest.raises(extract.ExtractError, match="not finite"):
        extract.local_sigma([[1.0, 2.0], [3.0, bad]], -0.5)


@pytest.mark.parametrize("slope", [0.0, math.nan])
def test_local_sigma_refuses_bad_slope(slope):
    with pytest.raises(extract.ExtractError, match="cannot convert"):
        extract.local_sigma([[1.0, 2.0], [3.0, 5.0]], slope)


def test_log_leak_slope_hand_value():
    assert extract.log_leak_slope(0.5, -0.3, 20.0) == pytest.approx(-0.04, rel=1e-12)


@pytest.mark.parametrize("low, high", [(-0.3, 0.5), (0.2, 0.2)])
def test_log_leak_slope_refuses_rising_leakage(low, high):
    with pytest.raises(extract.ExtractError, match="rose with the threshold"):
        extract.log_leak_slope(low, high, 20.0)


def test_log_leak_slope_needs_positive_span():
    with pytest.raises(extract.ExtractError, match="positive threshold span"):
        extract.log_leak_slope(0.5, -0.3, 0.0)


def test_avt_from_sigma_hand_value():
    # 11.208 mV at 2 x 0.15 um
    assert extract.avt_from_sigma(11.208, 2.0, 0.15) == pytest.approx(6.1389, abs=5e-4)
    assert extract.avt_from_sigma(4.0, 0.5, 2.0) == pytest.approx(4.0, rel=1e-12)


def test_avt_from_sigma_refuses_bad_size():
    with pytest.raises(extract.ExtractError, match="must be positive"):
        extract.avt_from_sigma(11.208, 0.0, 0.15)
