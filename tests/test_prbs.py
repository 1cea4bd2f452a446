import numpy as np
import pytest

from donbridge.prbs import prbs7


def test_first_bits_from_all_ones():
    # The seed leaves first, then b[n + 7] = b[n] ^ b[n + 1] (taps 7 and 6) worked by hand.
    expected = "1111111" "0000001" "0000011"
    assert "".join(map(str, prbs7(21))) == expected


def test_seed_leaves_top_bit_first():
    assert list(prbs7(7, state=0x01)) == [0, 0, 0, 0, 0, 0, 1]
    assert list(prbs7(7, state=0x40)) == [1, 0, 0, 0, 0, 0, 0]


def test_recurrence_holds():
    bits = prbs7(400, state=0x35)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    assert (bits[:127] == 0).sum() == 63

    # Every nonzero 7-bit state shows up once in a period, which also rules out a shorter one.
    windows = {tuple(np.roll(bits[:127], -n)[:7]) for n in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_bad_arguments():
    assert len(prbs7(0)) == 0
    for count, state in ((-1, 0x7F), (2.5, 0x7F), (10, 0), (10, 0x80), (10, -3)):
        with pytest.raises(ValueError):
            prbs7(count, state)
