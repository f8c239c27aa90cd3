#!/usr/bin/env python3
"""Figures of each case of the IM2 target diagnostic; bench/im2_target_fit.py fits over the seeds."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarmix.im2_target import CASES  # noqa: E402
from jarmix.spectrum import phasor, read_record  # noqa: E402
from jarmix.twotone import LO, WINDOW, measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    figures = []
    try:
        for case in CASES:
            p0 = read_record(folder / f"target_{case}_p0.txt")
            result = measure(p0, read_record(folder / f"target_{case}_p180.txt"))
            # the 2LO ripple that the switch sources put on DP, which the diagnostic must leave alone
            ripple = abs(phasor(p0.time, p0["dp"], 2 * LO, p0.time[-1] - WINDOW, WINDOW))
            for name in ("iip2_dbm", "cg_db", "im2_part_dbv", "lo2_part_dbv", "offset_p0_mv"):
                figures.append((f"{case}_{name}", getattr(result, name)))
            figures.append((f"{case}_dp_ripple_mv", ripple * 1e3))
    except ValueError as error:
        print(f"im2_target_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
