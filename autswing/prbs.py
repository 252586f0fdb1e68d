"""PRBS7 (x^7+x^6+1) and PRBS15 (x^15+x^14+1) bit streams, as the logic's generators send them."""

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    """COUNT bits of the Fibonacci LFSR of ORDER, first bit first; SEED is the register (nonzero)."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    mask = (1 << order) - 1
    state = (seed if seed is not None else mask) & mask
    if state == 0:
        raise ValueError("a PRBS register of zero never leaves zero")
    first, second = TAPS[order]
    bits = []
    for _ in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits
