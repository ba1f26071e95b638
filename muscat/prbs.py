# =============================================================================
# prbs.py     PRBS-7 sequence, x^7 + x^6 + 1
# =============================================================================

PERIOD = 127


def prbs7(count=PERIOD, seed=0x7F):
    """Bits of the Fibonacci LFSR x^7 + x^6 + 1, oldest register bit first."""
    if not 0 < seed < 0x80:
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed!r}")
    state = seed
    bits = []
    for _ in range(count):
        out = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(out)
    return bits
