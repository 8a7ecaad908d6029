"""PRBS-15 reference count for the model tests."""


def prbs_ones(count):
    """Ones among the first bits of PRBS-15 from an all-ones seed, x^15 + x^14 + 1."""
    state = [1] * 15
    ones = 0
    for _ in range(count):
        bit = state[14] ^ state[13]
        state = [bit] + state[:14]
        ones += bit
    return ones
