import math
from pathlib import Path

import numpy as np

from jarmix.spectrum import RecordError, read_record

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
    # ngspice's wrdata names the DC sweep variable v-sweep in the first column
    try:
        record = read_record(path, axis="v-sweep")
        vgs, current = record["vgs"], record["id"]
    except RecordError as error:
        raise SweepError(str(error)) from None
    if len(vgs) < 3:
        raise SweepError(f"{path}: {len(vgs)} data rows, at least 3 are needed")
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
