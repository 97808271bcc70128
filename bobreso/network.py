import math

import numpy as np

# BENCH RESONATOR
C0 = 5.3e-12
RM = 1.0
Q = 2000.0
FS = 600e6
LM = Q * RM / (2 * math.pi * FS)
CM = 1 / ((2 * math.pi * FS) ** 2 * LM)
FP = FS * math.sqrt(1 + CM / C0)

CS_TYPICAL = 1.75e-12
PAD_SHUNT_TYPICAL = 200e3

SCAN_POINTS = 4001
BISECTION_STEPS = 80


def resonator_impedance(frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    motional = RM + 1j * omega * LM + 1 / (1j * omega * CM)
    return 1 / (1j * omega * C0 + 1 / motional)


def compound_impedance(frequency, cs, pad_shunt=None):
    # The pad shunts meet at ground, so the two appear in series across the resonator
    if not (math.isfinite(cs) and cs > 0):
        raise ValueError(f"series capacitance must be positive, got {cs}")
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    resonator = resonator_impedance(frequency)
    if pad_shunt is not None:
        if not (math.isfinite(pad_shunt) and pad_shunt > 0):
            raise ValueError(f"pad shunt must be positive, got {pad_shunt}")
        resonator = 1 / (1 / resonator + 1 / (2 * pad_shunt))
    return resonator + 2 / (1j * omega * cs)


def series_resonance(cs, pad_shunt=None):
    def reactance(frequency):
        return float(np.imag(compound_impedance(frequency, cs, pad_shunt)))

    # The compound reactance is negative at f_s and rises through zero below f_p.
    # The first sign change on a grid brackets it for the bisection.
    grid = np.linspace(FS, FP, SCAN_POINTS)
    reactances = np.imag(compound_impedance(grid, cs, pad_shunt))
    if reactances[0] >= 0:
        raise ValueError("compound reactance is not negative at f_s")
    positive = np.nonzero(reactances >= 0)[0]
    if positive.size == 0:
        raise ValueError(f"no series resonance between f_s and f_p for C_s = {cs}")
    low = grid[positive[0] - 1]
    high = grid[positive[0]]

    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if reactance(middle) < 0:
            low = middle
        else:
            high = middle

    frequency = float(0.5 * (low + high))
    resistance = float(np.real(compound_impedance(frequency, cs, pad_shunt)))
    return frequency, resistance
