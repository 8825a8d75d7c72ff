"""PRBS sequences."""

import numpy as np

# Second tap of x^order + x^tap + 1
TAPS = {7: 6, 15: 14}


def prbs(order, count, seed):
    """The first count bits (0 or 1) of PRBS7 or PRBS15, bit 0 first.

    The seed holds the order bits that precede bit 0, the most recent in its lowest bit.
    """
    if order not in TAPS:
        raise ValueError(f"order must be one of {sorted(TAPS)}, not {order!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 2**order:
        raise ValueError(f"seed must be a non-zero integer below 2**{order}, not {seed!r}")
    tap = TAPS[order]

    # Load the seed, oldest bit first
    bits = np.zeros(order + count, dtype=np.int8)
    bits[:order] = [(int(seed) >> (order - 1 - k)) & 1 for k in range(order)]

    # Run a[n] = a[n - order] xor a[n - tap], tap bits per pass
    for start in range(order, order + count, tap):
        stop = min(start + tap, order + count)
        bits[start:stop] = bits[start - order:stop - order] ^ bits[start - tap:stop - tap]

    return bits[order:]
