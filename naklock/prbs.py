TAPS = {7: (7, 6), 31: (31, 28)}    # x^7 + x^6 + 1, x^31 + x^28 + 1


def prbs(order, count, seed=None):
    """First `count` bits of the PRBS of the given order.

    Bit n is b[n - a] xor b[n - b] for the polynomial x^a + x^b + 1. The seed holds the
    `order` bits before the first output, bit 0 being the latest; the default is all ones.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} not supported, use one of {sorted(TAPS)}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if isinstance(state, bool) or not isinstance(state, int) or not 0 < state <= mask:
        raise ValueError(f"seed must be a non-zero {order}-bit integer, got {seed!r}")

    long_tap, short_tap = TAPS[order]
    bits = []
    for _ in range(count):
        bit = ((state >> (long_tap - 1)) ^ (state >> (short_tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs31(count, seed=None):
    return prbs(31, count, seed)
