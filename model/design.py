"""Drawn values of the loop"""

import math

PERIOD = 1 / 288e6
BAND_HZ = 9e6
UNITS = 7

# first integrator
RIN = 10e3
RRES = 278e3
C1 = 0.9e-12
RDAC1 = 70e3

# second integrator
R21 = 7.14e3
C2 = 0.52e-12
RDAC2 = 35e3

# references, full scale and quantizer
VREF = 0.8
FULL_SCALE = 0.8
STEP = 0.097
THRESHOLDS = tuple(STEP * (index - 3) for index in range(UNITS))
OVERLOAD = 3.5 * STEP

# DAC timing of the technique, from the comparators' clock
DAC1_EDGE = PERIOD / 4
DAC2_START = PERIOD / 4
DAC2_END = 3 * PERIOD / 4

# unit currents, differential, while a unit drives
DAC1_CURRENT = VREF / RDAC1
DAC2_CURRENT = VREF / RDAC2

# resonance set by Rres, C1, R21 and C2
RESONANCE_HZ = 1 / (2 * math.pi * math.sqrt(RRES * C1 * R21 * C2))
