#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarmix.vth import SweepError, measure_folder  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = measure_folder(folder)
    except SweepError as error:
        print(f"vth_post: {error}", file=sys.stderr)
        return 1

    # A density that the sweep does not reach is printed as nan, so it reads as no value
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    for name in (name for name, value in figures.items() if math.isnan(value)):
        print(f"vth_post: {name} is not reached below the top of the Vgs sweep", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
