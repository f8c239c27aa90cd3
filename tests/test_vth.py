import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jarmix.vth import LENGTHS_UM, SweepError, measure, measure_folder, read_sweep, record_name

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SLOPE = 0.06  # V per e-fold


def exponential_sweep(slope=SLOPE, scale=1e-9, top=1.2, step=5e-3):
    vgs = np.arange(round(top / step) + 1) * step
    return vgs, scale * np.exp(vgs / slope)


def write_sweep(path, vgs, current):
    rows = [" v-sweep vgs id"] + [f" {v:.10e} {v:.10e} {i:.10e}" for v, i in zip(vgs, current)]
    Path(path).write_text("\n".join(rows) + "\n")


def expected_vgs(current, slope=SLOPE, scale=1e-9):
    return slope * math.log(current / scale)


# KNOWN ANSWERS

@pytest.mark.parametrize("length", LENGTHS_UM)
def test_exponential_curve(length):
    figures = measure(*exponential_sweep(), length)
    assert figures["vth"] == pytest.approx(expected_vgs(100e-9 * 10 / length), abs=5e-4)
    for density in (10, 20, 100):
        assert figures[f"vgs{density}"] == pytest.approx(expected_vgs(density * 1e-6 * 10), abs=5e-4)


def test_threshold_current_scales_with_w_over_l():
    # A factor of 2 in the current is 42 mV on this curve
    short, long = measure(*exponential_sweep(), 0.13)["vth"], measure(*exponential_sweep(), 0.26)["vth"]
    assert short - long == pytest.approx(SLOPE * math.log(2), abs=5e-4)


def test_density_above_the_sweep_is_nan():
    figures = measure(*exponential_sweep(slope=0.1), 0.13)
    assert figures["vgs10"] == pytest.approx(expected_vgs(100e-6, slope=0.1), abs=5e-4)
    assert math.isnan(figures["vgs100"])


@pytest.mark.parametrize("scale", [1e-3, 1e-16])
def test_threshold_outside_the_sweep_raises(scale):
    with pytest.raises(SweepError):
        measure(*exponential_sweep(scale=scale), 0.13)


# RECORDS

def test_folder_names_every_length(tmp_path):
    for length in LENGTHS_UM:
        write_sweep(tmp_path / record_name(length), *exponential_sweep())
    figures = measure_folder(tmp_path)
    assert len(figures) == 4 * len(LENGTHS_UM)
    assert figures["vth_l1000n"] == pytest.approx(expected_vgs(1e-6), abs=5e-4)
    assert figures["vgs20_l130n"] == pytest.approx(expected_vgs(200e-6), abs=5e-4)


@pytest.mark.parametrize("name", [
    "missing.txt", "vth_garbled.txt", "vth_no_id.txt", "vth_falling.txt", "header_only.txt",
])
def test_broken_record_raises(name):
    with pytest.raises(SweepError):
        read_sweep(CASES / name)


def test_missing_length_raises(tmp_path):
    for length in LENGTHS_UM[:-1]:
        write_sweep(tmp_path / record_name(length), *exponential_sweep())
    with pytest.raises(SweepError, match=record_name(LENGTHS_UM[-1])):
        measure_folder(tmp_path)


# POST SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "vth_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    for length in LENGTHS_UM:
        write_sweep(tmp_path / record_name(length), *exponential_sweep(slope=0.1))
    done = run_post(tmp_path)
    values = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert done.returncode == 0
    assert values["vth_l130n"] == pytest.approx(expected_vgs(100e-9 * 10 / 0.13, slope=0.1), abs=1e-3)
    assert math.isnan(values["vgs100_l130n"])
    assert "vgs100_l130n" in done.stderr


def test_post_fails_without_records(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and not done.stdout
    assert record_name(LENGTHS_UM[0]) in done.stderr
