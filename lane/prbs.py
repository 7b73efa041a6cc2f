"""PRBS7 pattern source."""


def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1, first bit first."""
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
