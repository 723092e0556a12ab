import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 bits from x^7 + x^6 + 1, as a uint8 array of length count."""
    if not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"prbs7: count must be a non-negative integer, got {count!r}")
    if not isinstance(seed, (int, np.integer)) or not 1 <= seed <= 0x7F:
        raise ValueError(f"prbs7: seed must be a non-zero 7-bit integer, got {seed!r}")

    # Bit 0 of the register holds the newest output, so taps 7 and 6 are bits 6 and 5
    state = int(seed)
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 bits from x^31 + x^28 + 1 in the same form as prbs7: bit n = bit n-31 xor bit n-28."""
    if not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"prbs31: count must be a non-negative integer, got {count!r}")
    if not isinstance(seed, (int, np.integer)) or not 1 <= seed <= 0x7FFFFFFF:
        raise ValueError(f"prbs31: seed must be a non-zero 31-bit integer, got {seed!r}")

    state = int(seed)
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        bits[index] = bit
    return bits
