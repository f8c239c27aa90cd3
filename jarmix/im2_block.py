import math

import numpy as np

from jarmix.spectrum import RecordError, WindowError, db20, phasor

BINS = {"20m": 20e6, "4g82": 4.82e9}  # f2 - f1, and 2f1, which twice the LO brings to 20 MHz
WINDOW = 100e-9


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

def measure(with_injection, without_injection):
    """Figures of the block bench from the runs with and without the aux pair's AC."""
    step = with_injection.time[1] - with_injection.time[0]
    if (len(with_injection.time) != len(without_injection.time)
            or abs(with_injection.time[0] - without_injection.time[0]) > 1e-3 * step
            or abs(with_injection.time[-1] - without_injection.time[-1]) > 1e-3 * step):
        raise RecordError(f"{with_injection.source} and {without_injection.source} do not share one time grid")

    total, plain = common_mode(with_injection), common_mode(without_injection)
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
    return figures
