import pytest

from donbridge.lane import UI, stop_time


def test_stop_time_covers_every_bit():
    # 1.537354e-08 s is written as 1.53735e-08 with six digits, which ends 40 fs short.
    first_launch = 1.537354e-08 - 208 * UI
    stop = stop_time(first_launch, 208)
    assert stop >= 1.537354e-08
    assert stop == pytest.approx(15374e-12, abs=1e-18)


def test_stop_time_on_a_whole_picosecond_stays():
    assert stop_time(2.0e-9, 16) == pytest.approx(3.0e-9, abs=1e-18)


def test_stop_time_grows_with_the_bits():
    assert stop_time(1e-9, 10) - stop_time(1e-9, 2) == pytest.approx(8 * UI, abs=1.01e-12)
