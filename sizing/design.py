import itertools
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Factor:
    name: str
    unit: str
    low: float
    high: float

    @property
    def centre(self):
        return (self.low + self.high) / 2

    @property
    def half_range(self):
        return (self.high - self.low) / 2


# FACTORS
# Engineering units throughout: um, pF, ns, V, uA, MOhm, us, mV.
# The first run's optimum sat on the faces wp = 8 um and tclk = 150 ns, so the
# cube moved to hold it inside.
FACTORS = (
    Factor("wn", "um", 2.0, 8.0),
    Factor("wp", "um", 4.0, 12.0),
    Factor("cpump", "pF", 0.5, 1.5),
    Factor("tclk", "ns", 100.0, 250.0),
)
NAMES = tuple(factor.name for factor in FACTORS)


def face_centred(count=len(FACTORS)):
    # 2^k factorial, 2k axial at +-1, one centre
    factorial = np.array(list(itertools.product((-1.0, 1.0), repeat=count)))
    axial = np.zeros((2 * count, count))
    for axis in range(count):
        axial[2 * axis, axis] = -1.0
        axial[2 * axis + 1, axis] = 1.0
    centre = np.zeros((1, count))
    return np.vstack([factorial, axial, centre])


def to_physical(coded, factors=FACTORS):
    coded = np.asarray(coded, dtype=float)
    centre = np.array([factor.centre for factor in factors])
    half = np.array([factor.half_range for factor in factors])
    return centre + coded * half


def to_coded(physical, factors=FACTORS):
    physical = np.asarray(physical, dtype=float)
    centre = np.array([factor.centre for factor in factors])
    half = np.array([factor.half_range for factor in factors])
    return (physical - centre) / half


def point_kind(coded):
    nonzero = int(np.count_nonzero(np.asarray(coded)))
    if nonzero == 0:
        return "centre"
    if nonzero == 1:
        return "axial"
    return "factorial"


# FIT FACTORS
# The surfaces are fitted in Wn, Wp, Cpump and the clock frequency, each
# scaled to -1 to +1 over the cube, since an ideal ladder's conductance 2 f C / N
# is then one cross term.
FREQUENCY_LOW_MHZ = 1000.0 / FACTORS[3].high
FREQUENCY_HIGH_MHZ = 1000.0 / FACTORS[3].low
FIT_NAMES = ("wn", "wp", "cpump", "frequency")


def fit_factors(coded):
    coded = np.asarray(coded, dtype=float)
    physical = to_physical(coded)
    frequency = 1000.0 / physical[..., 3]
    middle = (FREQUENCY_HIGH_MHZ + FREQUENCY_LOW_MHZ) / 2
    half = (FREQUENCY_HIGH_MHZ - FREQUENCY_LOW_MHZ) / 2
    factors = np.array(coded, dtype=float, copy=True)
    factors[..., 3] = (frequency - middle) / half
    return factors
