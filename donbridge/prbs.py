import numpy as np


def prbs7(count, state=0x7F):
    """count bits (0/1 int array) of PRBS7, x^7 + x^6 + 1, as a Fibonacci LFSR.

    Each bit leaves from the top of the register, so the first seven bits are the
    state read from bit 6 down to bit 0.
    """
    if int(count) != count or count < 0:
        raise ValueError(f"prbs7: count must be a whole number >= 0, got {count!r}")
    if int(state) != state or not 1 <= state <= 0x7F:
        raise ValueError(f"prbs7: state must be 1 to 127 (0 locks the register), got {state!r}")

    state = int(state)
    bits = np.empty(int(count), dtype=int)
    for n in range(len(bits)):
        bits[n] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits
