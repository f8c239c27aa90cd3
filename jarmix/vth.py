import math
from pathlib import Path

import numpy as np

WIDTH_UM = 10.0
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0)
DENSITIES_UA_UM = (10, 20, 100)
VTH_CURRENT = 100e-9  # A, times W/L


class SweepError(ValueError):
    pass


# RECORDS

def record_name(length_um):
    return f"vth_l{length_um:g}u.txt"


def read_sweep(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise SweepError(f"{path}: empty record")
    header = rows[0][1]
    if "vgs" not in header or "id" not in header or len(set(header)) != len(header):
        raise SweepError(f"{path}: the header must name vgs and id once each")

    table = []
    for number, tokens in rows[1:]:
        if len(tokens) != len(header):
            raise SweepError(f"{path}:{number}: {len(tokens)} values, the header names {len(header)}")
        try:
            table.append([float(token) for token in tokens])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
    if len(table) < 3:
        raise SweepError(f"{path}: {len(table)} data rows, at least 3 are needed")

    table = np.array(table)
    vgs, current = table[:, header.index("vgs")], table[:, header.index("id")]
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: a value is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError(f"{path}: vgs is not strictly increasing")
    if np.any(np.diff(current) <= 0):
        raise SweepError(f"{path}: the drain current does not rise with vgs")
    return vgs, current


# MEASURES

def vgs_at(vgs, current, target):
    """Vgs where the drain current reaches target, linear between samples; nan above the sweep."""
    if target <= current[0]:
        raise SweepError(f"{target:.4g} A is already exceeded at the sweep start "
                         f"({current[0]:.4g} A at {vgs[0]:.4g} V)")
    if target > current[-1]:
        return math.nan
    above = int(np.argmax(current >= target))
    fraction = (target - current[above - 1]) / (current[above] - current[above - 1])
    return float(vgs[above - 1] + fraction * (vgs[above] - vgs[above - 1]))


def measure(vgs, current, length_um, width_um=WIDTH_UM):
    """Constant-current threshold and the Vgs at each density of DENSITIES_UA_UM."""
    vth = vgs_at(vgs, current, VTH_CURRENT * width_um / length_um)
    if math.isnan(vth):
        raise SweepError(f"L = {length_um:g} um: the threshold current is not reached within the sweep")
    figures = {"vth": vth}
    for density in DENSITIES_UA_UM:
        figures[f"vgs{density}"] = vgs_at(vgs, current, density * 1e-6 * width_um)
    return figures


def measure_folder(folder):
    """Every length's figures, named NAME_lLENGTHn, from the records in folder."""
    figures = {}
    for length in LENGTHS_UM:
        path = Path(folder) / record_name(length)
        vgs, current = read_sweep(path)
        try:
            found = measure(vgs, current, length)
        except SweepError as error:
            raise SweepError(f"{path}: {error}") from None
        figures |= {f"{name}_l{round(length * 1000)}n": value for name, value in found.items()}
    return figures
