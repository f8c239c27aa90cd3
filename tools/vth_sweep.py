#!/usr/bin/env python3
"""Runs bench/vth_sweep.sp at each corner and tabulates Vth(L) and the Vgs and gm/Id at chosen current densities."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.spicehead import CORNERS, header, write_spiceinit  # noqa: E402

LENGTHS = ["0.13u", "0.18u", "0.25u", "0.35u", "0.5u", "1u"]
WIDTH = 10e-6


def length_m(text):
    return float(text.rstrip("u")) * 1e-6


def analyse(folder, name):
    rows = []
    for text in LENGTHS:
        data = np.loadtxt(folder / f"nmos_l{text}.txt", skiprows=1)
        vgs, current = data[:, 0], data[:, 1]
        if not np.all(np.isfinite(current)):
            raise ValueError(f"{name} L={text}: non-finite current")
        gm = np.gradient(current, vgs)
        vth = np.interp(100e-9 * WIDTH / length_m(text), current, vgs)
        density = [20e-6, 100e-6]  # A per um of width
        vgs_at = [np.interp(d * WIDTH * 1e6, current, vgs) for d in density]
        gmid_at = [np.interp(d * WIDTH * 1e6, current, gm / np.maximum(current, 1e-15)) for d in density]
        rows.append((name, text, vth, *vgs_at, *gmid_at))
    return rows


def main():
    print("| corner | L | Vth (V) | Vgs at 20 uA/um | Vgs at 100 uA/um | gm/Id at 20 uA/um | gm/Id at 100 uA/um |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        with tempfile.TemporaryDirectory() as work:
            folder = Path(work)
            write_spiceinit(folder)
            deck = header(corner) + (ROOT / "bench/vth_sweep.sp").read_text().split("\n", 1)[1]
            (folder / "run.sp").write_text("vth sweep\n" + deck)
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                    env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
            if result.returncode != 0:
                sys.exit(f"ngspice failed at {corner['name']}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            for row in analyse(folder, corner["name"]):
                print("| {} | {} | {:.3f} | {:.3f} | {:.3f} | {:.1f} | {:.1f} |".format(*row))


if __name__ == "__main__":
    main()
