import math

import numpy as np

from jarmix.spectrum import RecordError, WindowError, db20, phasor
from jarmix.twotone import IF1, IF2, LO, WINDOW

BINS = {"20m": IF2 - IF1, "4g82": 2 * (LO + IF1)}  # f2 - f1, and 2f1, which twice the LO brings to 20 MHz


# PHASORS

def common_mode(record, window=WINDOW):
    """Phasor of the common-mode current icm in each bin, over the last window of the record."""
    time, current = record.time, record["icm"]
    start = time[-1] - window
    return {label: phasor(time, current, frequency, start, window) for label, frequency in BINS.items()}


def best_ratio(plain, injected):
    """Real ratio r that minimises |plain + r * injected|, and that residual against |plain| in dB."""
    if not (np.isfinite(plain) and np.isfinite(injected)):
        raise ValueError(f"phasors must be finite, not {plain} and {injected}")
    if abs(plain) == 0 or abs(injected) == 0:
        raise ValueError("a phasor of zero leaves the ratio undefined")
    ratio = -float(np.real(plain * np.conj(injected))) / abs(injected) ** 2
    return ratio, db20(abs(plain + ratio * injected) / abs(plain))


# BENCH FIGURES

def same_grid(first, second):
    step = first.time[1] - first.time[0]
    if (len(first.time) != len(second.time)
            or abs(first.time[0] - second.time[0]) > 1e-3 * step
            or abs(first.time[-1] - second.time[-1]) > 1e-3 * step):
        raise RecordError(f"{first.source} and {second.source} do not share one time grid")


def measure(with_injection, without_injection, ideal=None):
    """Figures of the block bench from the runs with and without the aux pair's AC.

    With the run of the diagnostic's ideal paths, the target is that run less the plain one, and the
    injector's errors are its current against the target, in dB and degrees.
    """
    same_grid(with_injection, without_injection)
    if ideal is not None:
        same_grid(with_injection, ideal)

    total, plain = common_mode(with_injection), common_mode(without_injection)
    ideal_bins = common_mode(ideal) if ideal is not None else None
    figures = {}
    for label in BINS:
        injected = total[label] - plain[label]
        if abs(injected) == 0:
            raise WindowError(f"{label}: the two runs are identical, so the injector was not switched")
        ratio, residual_db = best_ratio(plain[label], injected)
        figures |= {
            f"plain_{label}_ua": abs(plain[label]) * 1e6,
            f"plain_{label}_deg": math.degrees(np.angle(plain[label])),
            f"injected_{label}_ua": abs(injected) * 1e6,
            f"injected_{label}_deg": math.degrees(np.angle(injected)),
            f"total_{label}_ua": abs(total[label]) * 1e6,
            f"ratio_{label}": ratio,
            f"residual_{label}_db": residual_db,
        }
        if ideal_bins is not None:
            target = ideal_bins[label] - plain[label]
            if abs(target) == 0:
                raise WindowError(f"{label}: the ideal run equals the plain one, so the diagnostic's point is zero")
            figures |= {
                f"target_{label}_ua": abs(target) * 1e6,
                f"target_{label}_deg": math.degrees(np.angle(target)),
                f"gain_error_{label}_db": db20(abs(injected) / abs(target)),
                f"phase_error_{label}_deg": math.degrees(np.angle(injected / target)),
            }
    return figures
