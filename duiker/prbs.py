"""PRBS-9 and burst patterns."""

PREAMBLE_BITS = 100
SEGMENT_BITS = 160


def prbs9(count, seed=0x1FF):
    """Return count bits of x^9 + x^5 + 1, first bit from an all-ones register."""
    if not 0 < seed < 512:
        raise ValueError("a PRBS-9 seed must be a nonzero 9-bit value")
    state = [(seed >> index) & 1 for index in range(9)]
    bits = []
    for _ in range(count):
        bits.append(state[8])
        feedback = state[8] ^ state[4]
        state = [feedback] + state[:8]
    return bits


def preamble(count=PREAMBLE_BITS):
    """Return the 1010 burst preamble, starting with a one."""
    return [1 - (index % 2) for index in range(count)]


def burst(preamble_bits=PREAMBLE_BITS, segment_bits=SEGMENT_BITS):
    """Return the whole burst: preamble then the PRBS-9 segment."""
    return preamble(preamble_bits) + prbs9(segment_bits)


def runs(bits):
    """Return (start, length, value) for each run of equal bits."""
    found = []
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            found.append((start, index - start, bits[start]))
            start = index
    return found
