"""PRBS tests."""

import numpy as np
import pytest

from model.prbs import prbs


def text(bits):
    return "".join(str(bit) for bit in bits)


def test_prbs7_period_and_balance():
    bits = prbs(7, 2 * 127, 0x7F)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits.min() == 0 and bits.max() == 1
    assert bits[:127].sum() == 64
    print("prbs7: period 127 with 64 ones")


def test_prbs15_period_and_balance():
    period = 32767
    bits = prbs(15, 2 * period, 0x7FFF)
    assert np.array_equal(bits[:period], bits[period:])

    # Rule out every proper period (32767 = 7 x 31 x 151)
    for prime in (7, 31, 151):
        shift = period // prime
        assert not np.array_equal(bits[:-shift], bits[shift:])

    assert bits[:period].sum() == 16384
    print("prbs15: period 32767 with 16384 ones")


@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14)])
def test_recurrence(order, tap):
    bits = prbs(order, 3000, 0b1010011)
    n = np.arange(order, bits.size)
    assert np.array_equal(bits[n], bits[n - order] ^ bits[n - tap])
    print(f"prbs{order}: every bit is the xor of bits n-{order} and n-{tap}")


def test_known_first_bits():
    # Values worked out by hand
    assert text(prbs(7, 21, 0x7F)) == "000000100000110000101"
    assert text(prbs(7, 14, 0x01)) == "00000110000101"
    assert text(prbs(15, 30, 0x7FFF)) == "0" * 14 + "1" + "0" * 13 + "11"
    print("prbs: first bits match the hand-worked values for seeds 0x7F, 0x01 and 0x7FFF")


@pytest.mark.parametrize("order, count, seed", [
    (7, 10, 0), (15, 10, 0), (7, 10, 128), (7, 10, -1), (7, 10, 1.5), (7, 10, None),
    (9, 10, 1), (7, 0, 1), (7, -5, 1), (7, 2.0, 1), (7, 10, True),
])
def test_refused(order, count, seed):
    with pytest.raises(ValueError):
        prbs(order, count, seed)
    print(f"prbs: order {order}, count {count!r}, seed {seed!r} refused")
