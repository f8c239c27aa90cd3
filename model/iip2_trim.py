import math
from dataclasses import dataclass

import numpy as np

from jarmix import twotone
from jarmix.trim import LIMIT as LOAD_LIMIT
from model.mismatch import bin_parts

LOAD_STEP = 0.0005  # one code adds 0.05 % to one load's conductance (548 kohm against 274 ohm)
GATE_STEP = 0.25e-3  # V a code on s1's gate, a study value
GATE_LIMIT = 63


@dataclass(frozen=True)
class Lever:
    """One trim code's change of both complex 20 MHz parts, and the code range +-limit."""
    name: str
    slope: tuple  # (f2 - f1, 2f1 - 2LO) per code
    limit: int


def load_lever(slopes, step=LOAD_STEP, limit=LOAD_LIMIT):
    """The IF load balance, from the model's slope of the load deviation (IFP load from the pair's mean).

    A positive code adds step x code to the IFP load's conductance, so its resistance falls by that much and the
    deviation by half of it; a negative code does the same to the IFN load, which raises the deviation by half.
    """
    im2, lo2 = _slope(slopes, "load")
    return _lever("load", (-im2 * step / 2, -lo2 * step / 2), step, limit)


def gate_lever(slopes, step=GATE_STEP, limit=GATE_LIMIT):
    """A DC offset of s1's gate, step volts a code; +d on the gate is s1's threshold lowered by d."""
    im2, lo2 = _slope(slopes, "s1_vth")
    return _lever("gate", (-im2 * step, -lo2 * step), step, limit)


def _slope(slopes, name):
    if name not in slopes:
        raise ValueError(f"the model has no slope for {name}")
    pair = tuple(complex(part) for part in slopes[name])
    if len(pair) != 2 or not all(math.isfinite(abs(part)) for part in pair):
        raise ValueError(f"the model's slope for {name} is {slopes[name]!r}, not two finite parts")
    if pair == (0j, 0j):
        raise ValueError(f"the model's slope for {name} is zero")
    return pair


def _lever(name, slope, step, limit):
    if not step > 0 or not math.isfinite(step):
        raise ValueError(f"{name} lever: step {step!r} is not a positive number")
    if not isinstance(limit, int) or limit < 1:
        raise ValueError(f"{name} lever: code range +-{limit!r} is not a positive integer")
    return Lever(name, slope, limit)


# SEARCH

def codes_by_size(limit):
    """-limit..+limit with the smaller magnitude first (0, 1, -1, 2, -2, ...), so a tie keeps the smaller code."""
    return np.array([0] + [sign * k for k in range(1, limit + 1) for sign in (1, -1)])


def iip2_dbm(fundamental, product):
    """IIP2 from the fundamental and |f2 - f1| + |2f1 - 2LO|, as the two-tone bench reads it."""
    return twotone.PIN_DBM + 20 * np.log10(fundamental / np.asarray(product))


def best_codes(im2, lo2, levers):
    """Exhaustive search of every code of one or two levers for the least |f2 - f1| + |2f1 - 2LO| of each sample.

    im2 and lo2 are the untrimmed complex parts of each sample. Returns the codes (samples x levers) and the least
    product of each sample.
    """
    im2, lo2 = np.atleast_1d(np.asarray(im2, dtype=complex)), np.atleast_1d(np.asarray(lo2, dtype=complex))
    if im2.shape != lo2.shape or im2.ndim != 1:
        raise ValueError(f"parts of shapes {im2.shape} and {lo2.shape}")
    if not np.all(np.isfinite(im2)) or not np.all(np.isfinite(lo2)):
        raise ValueError("a part is not finite")
    if len(levers) not in (1, 2):
        raise ValueError(f"{len(levers)} levers; the search takes one or two")

    first = levers[0]
    codes = codes_by_size(first.limit)
    outer = levers[1] if len(levers) == 2 else Lever("none", (0j, 0j), 0)
    best = np.full(im2.shape, np.inf)
    chosen = np.zeros((im2.size, len(levers)), dtype=int)
    # One code of the second lever at a time keeps the arrays at samples x codes
    for code in codes_by_size(outer.limit):
        shifted_im2 = im2 + outer.slope[0] * code
        shifted_lo2 = lo2 + outer.slope[1] * code
        product = np.abs(shifted_im2[:, None] + first.slope[0] * codes[None, :]) \
            + np.abs(shifted_lo2[:, None] + first.slope[1] * codes[None, :])
        index = np.argmin(product, axis=1)
        least = product[np.arange(im2.size), index]
        better = least < best
        best[better] = least[better]
        chosen[better, 0] = codes[index[better]]
        if len(levers) == 2:
            chosen[better, 1] = code
    return chosen, best


def trimmed(model, deltas, levers, case="inj"):
    """Untrimmed and trimmed IIP2 (dBm) of every sample of the linear model, with the best codes of the levers."""
    im2, lo2 = (np.atleast_1d(part) for part in bin_parts(model["nominal"][case], model["slopes"][case], deltas))
    untrimmed = iip2_dbm(model["fundamental"], np.abs(im2) + np.abs(lo2))
    codes, product = best_codes(im2, lo2, levers)
    return untrimmed, codes, iip2_dbm(model["fundamental"], product)


def at_codes(model, deltas, levers, codes, case="inj"):
    """IIP2 (dBm) of every sample at given codes (samples x levers), such as the transistors' own."""
    im2, lo2 = (np.atleast_1d(part) for part in bin_parts(model["nominal"][case], model["slopes"][case], deltas))
    codes = np.asarray(codes).reshape(len(im2), len(levers))
    for k, lever in enumerate(levers):
        if np.any(np.abs(codes[:, k]) > lever.limit):
            raise ValueError(f"{lever.name} code outside +-{lever.limit}")
        im2 = im2 + lever.slope[0] * codes[:, k]
        lo2 = lo2 + lever.slope[1] * codes[:, k]
    return iip2_dbm(model["fundamental"], np.abs(im2) + np.abs(lo2))
