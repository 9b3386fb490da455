from itertools import accumulate

import numpy as np

BITS = 6
CODES = 2 ** BITS


def gray(index):
    return index ^ (index >> 1)


def levels(first, last, step):
    """Evenly spaced fractions of the supply from first to last."""
    return tuple(round(first + step * count, 4) for count in range(round((last - first) / step) + 1))


# CODE EDGES
# Between two codes the moving pin passes these fractions of the supply, listed
# from low to high. PSP has no voltage limiting, so a DC step that moves a code
# inverter's output by much more than 0.3 V ends in NaN and ngspice finds that
# point again from zero. The inverters switch at 0.45 to 0.47 of the supply at
# every corner, hence the dense run from 0.43 to 0.49.
# A step fails most easily where a bit's current leaves the DAC output at a low
# code or has just joined it at a high code, and the more so the larger the bit.
# So each bit has its own levels for each direction, and a rising edge keeps
# fine steps above its switching point. The levels were chosen by crossing each
# edge of the scan on its own, from the operating point of the code before it,
# at the three corners, 27 and 105 C, also with all levels moved 0.005 of the
# supply either way as a stand-in for mismatch, until no edge needed an
# operating point found from zero (ngspice with KLU, on the extracted core with
# M2's cascode). On the core with the correction a point found from zero no
# longer lands on the running state, so the model bench's scan at ss and -40 C
# stopped where the levels were coarser: at falling edges at high codes, which
# now take the levels of the others, and, with bits 4 and 5 exchanged in the
# planted fault, where bit 4's pin first switched 32 units, so bits 3 and 4
# rise in the steps of bit 5.
BELOW = (0.25, 0.39)
FALLING_ABOVE = (0.50, 0.56, 0.75)
RISING_ABOVE = (0.50, 0.52, 0.56, 0.63, 0.76)
FULL_BELOW = (0.16, 0.26, 0.34, 0.39, 0.415)
FULL = FULL_BELOW + levels(0.43, 0.49, 0.003) + RISING_ABOVE
RISING_LEVELS = (
    BELOW + levels(0.43, 0.494, 0.008) + RISING_ABOVE,
    BELOW + levels(0.43, 0.494, 0.008) + RISING_ABOVE,
    BELOW + levels(0.43, 0.49, 0.006) + RISING_ABOVE,
    FULL_BELOW + levels(0.43, 0.49, 0.0015) + RISING_ABOVE,
    FULL_BELOW + levels(0.43, 0.49, 0.0015) + RISING_ABOVE,
    FULL_BELOW + levels(0.43, 0.49, 0.0015) + RISING_ABOVE,
)
FALLING_LEVELS = (
    BELOW + levels(0.43, 0.494, 0.008) + FALLING_ABOVE,
    BELOW + levels(0.43, 0.49, 0.005) + FALLING_ABOVE,
    BELOW + levels(0.43, 0.49, 0.003) + FALLING_ABOVE,
    FULL,
    FULL,
    FULL,  # bit 5 falls nowhere in the scan
)


def moving_bit(index):
    """Pin that changes from code index to the next."""
    return (gray(index) ^ gray(index + 1)).bit_length() - 1


def edge_levels(index):
    """Levels from code index to the next, in the order the pin passes them."""
    bit = moving_bit(index)
    if gray(index + 1) >> bit & 1:
        return RISING_LEVELS[bit]
    return FALLING_LEVELS[bit][::-1]


# SCAN PLAN
# Code index n (code n in Gray order) sits at sweep value CODE_VALUES[n], and
# the sweep moves in whole steps, so that it lands on every code exactly.
CODE_VALUES = [0] + list(accumulate(len(edge_levels(index)) + 1 for index in range(CODES - 1)))
SCAN_POINTS = CODE_VALUES[-1] + 1
# the sweep value of each code in natural order
ROWS_BY_CODE = [CODE_VALUES[index] for index in sorted(range(CODES), key=gray)]


class SweepError(RuntimeError):
    """A deck, a run or a table that cannot give a trustworthy figure."""


# CODE PINS

def pin_corners(bit):
    """(sweep value, level) corners of one code pin along the scan."""
    corners = [(0, gray(0) >> bit & 1)]
    for index in range(CODES - 1):
        if moving_bit(index) != bit:
            continue
        value = CODE_VALUES[index]
        if value > corners[-1][0]:
            corners.append((value, gray(index) >> bit & 1))
        corners += [(value + step, level) for step, level in enumerate(edge_levels(index), 1)]
        corners.append((CODE_VALUES[index + 1], gray(index + 1) >> bit & 1))
    if corners[-1][0] < CODE_VALUES[-1]:
        corners.append((CODE_VALUES[-1], gray(CODES - 1) >> bit & 1))
    return corners


def pin_source(bit):
    pairs = [f"{value}, {level:g}" for value, level in pin_corners(bit)]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    body = ",\n+ ".join(rows)
    return f"Bd{bit} pin{bit} 0 v = v(supply) * pwl(max(v(code), 0),\n+ {body})\nRd{bit} pin{bit} D{bit} 1k"


PIN_TOLERANCE_V = 1e-3


def decode(points):
    """Code on the pins at each point, or -1 where a pin is not at a rail."""
    supply = points["supply"]
    code = np.zeros(supply.size, dtype=int)
    for bit in range(BITS):
        pin = points[f"d{bit}"]
        high = np.abs(pin - supply) <= PIN_TOLERANCE_V
        low = np.abs(pin) <= PIN_TOLERANCE_V
        code[~(high | low)] = -1
        code[code >= 0] += (high << bit)[code >= 0]
    return code
