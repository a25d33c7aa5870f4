import numpy as np

BIT_RATE = 28e6
PERIOD = 127
PERIODS = 3
EDGE_TIME = 2e-9
LEVEL = 0.5                  # volts for a one, minus for a zero


def lfsr(order, count):
    """x^order + x^(order - 1) + 1, seeded with all ones; the new feedback bit is the output."""
    mask = (1 << order) - 1
    state = mask
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def prbs7(count=PERIOD * PERIODS):
    return lfsr(7, count)
