"""IM2 target diagnostic: a linear fit of the ideal injection gains that maximise the worst seed's IIP2.

For one seed, the 20 MHz bin holds two complex parts, A (f2 - f1) and B (2f1 - 2LO). Both move linearly
with the complex gains of the ideal paths, g_lf at 20 MHz and g_hf at 4.82 GHz:

    A(g) = A_p + (g_lf - p_lf) dA_lf + (g_hf - p_hf) dA_hf
    B(g) = B_p + (g_lf - p_lf) dB_lf + (g_hf - p_hf) dB_hf

where p is the point that the deck ran at and each d is the change of a step run over its step. A turn of a
path's phase turns the current it injects and so the part it moves, which is why one real step per path is
enough. Each seed's IIP2 is Pin + 20 log10(F / (|A| + |B|)), and the fit maximises the worst of them.
"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from jarmix.spectrum import RecordError, read_record
from jarmix.twotone import PIN_DBM, iip2_dbm, parts

CASES = ("zero", "point", "lf", "hf")
STEPS = {"lf": 0.02, "hf": 0.05}  # A/V^2, in phase, as bench/im2_target.sp adds them


# RECORDS

def read_case(folder, case):
    folder = Path(folder)
    return parts(read_record(folder / f"target_{case}_p0.txt"), read_record(folder / f"target_{case}_p180.txt"))


def read_seed(folder):
    """The parts of every case of one seed's run folder; a missing case is an error."""
    return {case: read_case(folder, case) for case in CASES}


# LINEAR MODEL

@dataclass
class Seed:
    name: str
    fundamental: float
    im2: complex  # at the point
    lo2: complex
    im2_lf: complex  # change per A/V^2 of g_lf
    lo2_lf: complex
    im2_hf: complex  # change per A/V^2 of g_hf
    lo2_hf: complex

    def bins(self, d_lf, d_hf):
        """A and B after moving the gains by d_lf and d_hf (complex, A/V^2) from the point."""
        return (self.im2 + d_lf * self.im2_lf + d_hf * self.im2_hf,
                self.lo2 + d_lf * self.lo2_lf + d_hf * self.lo2_hf)

    def iip2_dbm(self, d_lf=0j, d_hf=0j, pin_dbm=PIN_DBM):
        return iip2_dbm(self.fundamental, *self.bins(d_lf, d_hf), pin_dbm)


def linearise(name, runs, steps=STEPS):
    point, lf, hf = runs["point"], runs["lf"], runs["hf"]
    return Seed(
        name=name,
        fundamental=point.fundamental,
        im2=point.im2,
        lo2=point.lo2,
        im2_lf=(lf.im2 - point.im2) / steps["lf"],
        lo2_lf=(lf.lo2 - point.lo2) / steps["lf"],
        im2_hf=(hf.im2 - point.im2) / steps["hf"],
        lo2_hf=(hf.lo2 - point.lo2) / steps["hf"],
    )


def worst_iip2(seeds, d_lf=0j, d_hf=0j):
    return min(seed.iip2_dbm(d_lf, d_hf) for seed in seeds)


# FIT

def fit(seeds, steps=STEPS):
    """The moves (d_lf, d_hf) from the point that maximise the worst seed's IIP2 in the linear model.

    max over seeds of (|A| + |B|) / F is convex in the gains, so one minimum is the minimum; it is found
    on the epigraph with a slightly smoothed modulus and polished on the true maximum.
    """
    if not seeds:
        raise ValueError("no seed to fit")
    scale = np.array([steps["lf"], steps["lf"], steps["hf"], steps["hf"]])
    floor = 1e-9 * min(abs(seed.im2) + abs(seed.lo2) for seed in seeds)

    def moves(x):
        x = x * scale
        return complex(x[0], x[1]), complex(x[2], x[3])

    def residuals(x, smooth):
        d_lf, d_hf = moves(x)
        values = []
        for seed in seeds:
            im2, lo2 = seed.bins(d_lf, d_hf)
            if smooth:
                values.append((math.hypot(abs(im2), floor) + math.hypot(abs(lo2), floor)) / seed.fundamental)
            else:
                values.append((abs(im2) + abs(lo2)) / seed.fundamental)
        return np.array(values)

    best = None
    for start in _starts(seeds, scale):
        level = residuals(start, True).max()
        result = minimize(
            lambda z: z[-1],
            np.append(start, level),
            method="SLSQP",
            constraints=[{"type": "ineq", "fun": lambda z: z[-1] - residuals(z[:-1], True)}],
            options={"maxiter": 500, "ftol": 1e-14},
        )
        polished = minimize(lambda x: residuals(x, False).max(), result.x[:-1], method="Nelder-Mead",
                            options={"xatol": 1e-9, "fatol": 1e-16, "maxiter": 4000})
        for x in (result.x[:-1], polished.x):
            value = residuals(x, False).max()
            if best is None or value < best[0]:
                best = (value, x)
    return moves(best[1])


def _starts(seeds, scale):
    """The point itself and, for each seed, the moves that null its own two parts."""
    starts = [np.zeros(4)]
    for seed in seeds:
        matrix = np.array([[seed.im2_lf, seed.im2_hf], [seed.lo2_lf, seed.lo2_hf]])
        try:
            d_lf, d_hf = np.linalg.solve(matrix, -np.array([seed.im2, seed.lo2]))
        except np.linalg.LinAlgError:
            continue
        starts.append(np.array([d_lf.real, d_lf.imag, d_hf.real, d_hf.imag]) / scale)
    return starts


# GAINS

@dataclass
class Point:
    lf: complex
    hf: complex

    @classmethod
    def read(cls, path):
        """The gains of the .param line that sets p_lf_re, in a point file or in a deck that includes one."""
        values = {}
        for line in Path(path).read_text().splitlines():
            tokens = line.split()
            if tokens[:1] == [".param"] and any(token.startswith("p_lf_re=") for token in tokens):
                for token in tokens[1:]:
                    name, _, value = token.partition("=")
                    try:
                        values[name] = float(value)
                    except ValueError:
                        raise RecordError(f"{path}: {token!r} is not a number") from None
        try:
            return cls(complex(values["p_lf_re"], values["p_lf_im"]), complex(values["p_hf_re"], values["p_hf_im"]))
        except KeyError as missing:
            raise RecordError(f"{path}: no {missing} in a .param line with p_lf_re") from None

    def param_line(self):
        return (f".param p_lf_re={self.lf.real:.6g} p_lf_im={self.lf.imag:.6g} "
                f"p_hf_re={self.hf.real:.6g} p_hf_im={self.hf.imag:.6g}")


def polar(gain):
    return abs(gain), math.degrees(math.atan2(gain.imag, gain.real))
