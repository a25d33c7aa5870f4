import numpy as np

BIT_RATE = 28e6
PERIOD = 127
PERIODS = 3
EDGE_TIME = 2e-9
LEVEL = 0.5                  # volts for a one, minus for a zero


def prbs7(count=PERIOD * PERIODS):
    # x^7 + x^6 + 1, seeded with all ones, the new feedback bit is the output
    state = 0x7F
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits
