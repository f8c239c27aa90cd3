#!/usr/bin/env python3
"""Runs bench/im2_block.sp with and without the aux pair's AC and prints the common-mode current into the quad."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jarmix.spectrum import read_record  # noqa: E402
from tools.spicehead import CORNERS, header, write_spiceinit  # noqa: E402

BINS = {"20 MHz": 20e6, "4.82 GHz": 4.82e9}


def run(corner, inj, folder):
    deck = (ROOT / "bench/im2_block.sp").read_text().split("\n", 1)
    text = deck[0] + "\n" + header(corner) + deck[1].replace("{inj}", str(inj))
    text = text.replace(".param inj=1", f".param inj={inj}").replace(".include ip/", f".include {ROOT}/ip/")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed at {corner['name']}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    record = read_record(folder / "im2_block.txt")
    time, current = record["time"], record["icm"]
    window = (time >= time[-1] - 100e-9 + 1e-15)
    out = {}
    for name, frequency in BINS.items():
        out[name] = 2 * np.mean(current[window] * np.exp(-2j * np.pi * frequency * time[window]))
    return out


def main():
    wanted = sys.argv[1:] or ["typical"]
    for corner in (c for c in CORNERS if c["name"] in wanted):
        with tempfile.TemporaryDirectory() as work:
            folder = Path(work)
            write_spiceinit(folder)
            with_inj = run(corner, 1, folder)
            without = run(corner, 0, folder)
        print(f"corner {corner['name']}")
        print("| bin | without injection (uA, deg) | injected part (uA, deg) | with injection (uA) | best real ratio | residual at best (dB) |")
        print("|---|---|---|---|---|---|")
        for name in BINS:
            plain, total = without[name], with_inj[name]
            injected = total - plain
            ratio = -np.real(plain * np.conj(injected)) / abs(injected) ** 2
            best = abs(plain + ratio * injected)
            print(f"| {name} | {abs(plain)*1e6:.3f}, {np.degrees(np.angle(plain)):.0f} | {abs(injected)*1e6:.3f}, "
                  f"{np.degrees(np.angle(injected)):.0f} | {abs(total)*1e6:.3f} | {ratio:.2f} | {20*np.log10(best/abs(plain)):.1f} |")


if __name__ == "__main__":
    main()
