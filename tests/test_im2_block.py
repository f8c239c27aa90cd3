import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jarmix.im2_block import best_ratio, measure
from jarmix.spectrum import Record, RecordError, WindowError, read_record, write_record

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# uA and degrees at 20 MHz and 4.82 GHz
PLAIN = {"20m": (1.0, -130.0), "4g82": (3.2, 6.0)}
INJECTED = {"20m": (0.4, 15.0), "4g82": (0.9, 162.0)}
TARGET = {"20m": (0.8, 5.0), "4g82": (0.45, 170.0)}


def icm_record(parts, step=10e-12, stop=150e-9, source="icm"):
    time = np.arange(round(stop / step) + 1) * step
    icm = 2e-3 + 1e-6 * np.cos(2 * np.pi * 2.41e9 * time)
    for label, frequency in (("20m", 20e6), ("4g82", 4.82e9)):
        for amplitude, degrees in parts[label]:
            icm = icm + amplitude * 1e-6 * np.cos(2 * np.pi * frequency * time + math.radians(degrees))
    return Record({"time": time, "icm": icm}, source)


def pair():
    plain = icm_record({label: [PLAIN[label]] for label in PLAIN}, source="plain")
    total = icm_record({label: [PLAIN[label], INJECTED[label]] for label in PLAIN}, source="inj")
    return total, plain


def ideal_run():
    return icm_record({label: [PLAIN[label], TARGET[label]] for label in PLAIN}, source="ideal")


def expected_ratio(label):
    (plain, plain_deg), (injected, injected_deg) = PLAIN[label], INJECTED[label]
    return -plain / injected * math.cos(math.radians(plain_deg - injected_deg))


def expected_residual_db(label):
    return 20 * math.log10(abs(math.sin(math.radians(PLAIN[label][1] - INJECTED[label][1]))))


# BEST RATIO

@pytest.mark.parametrize("plain, injected, ratio", [
    (2.0, 1.0 * np.exp(1j * math.radians(150)), math.sqrt(3)),
    (1.0 * np.exp(1j * math.radians(150)), 2.0, math.sqrt(3) / 4),
    (2.0, 1.0 * np.exp(1j * math.radians(120)), 1.0),
    (1.0 * np.exp(1j * math.radians(120)), 2.0, 0.25),
])
def test_best_ratio_known_answers(plain, injected, ratio):
    found, residual_db = best_ratio(plain, injected)
    assert found == pytest.approx(ratio, rel=1e-9)
    angle = np.angle(plain) - np.angle(injected)
    assert residual_db == pytest.approx(20 * math.log10(abs(math.sin(angle))), abs=1e-9)


def test_best_ratio_is_the_minimum():
    plain, injected = 0.8 * np.exp(-2.2j), 0.35 * np.exp(0.4j)
    ratio, _ = best_ratio(plain, injected)
    trials = ratio + np.linspace(-0.5, 0.5, 101)
    assert np.argmin(np.abs(plain + trials * injected)) == 50


@pytest.mark.parametrize("plain, injected", [(0.0, 1.0), (1.0, 0.0), (complex(math.nan, 0), 1.0), (1.0, math.inf)])
def test_best_ratio_rejects_undefined(plain, injected):
    with pytest.raises(ValueError):
        best_ratio(plain, injected)


# BENCH FIGURES

def test_figures_of_known_currents():
    figures = measure(*pair())
    for label in PLAIN:
        assert figures[f"plain_{label}_ua"] == pytest.approx(PLAIN[label][0], rel=1e-4)
        assert figures[f"plain_{label}_deg"] == pytest.approx(PLAIN[label][1], abs=0.05)
        assert figures[f"injected_{label}_ua"] == pytest.approx(INJECTED[label][0], rel=1e-4)
        assert figures[f"injected_{label}_deg"] == pytest.approx(INJECTED[label][1], abs=0.05)
        assert figures[f"ratio_{label}"] == pytest.approx(expected_ratio(label), rel=1e-3)
        assert figures[f"residual_{label}_db"] == pytest.approx(expected_residual_db(label), abs=0.01)


def test_errors_against_the_target():
    figures = measure(*pair(), ideal_run())
    for label in PLAIN:
        assert figures[f"target_{label}_ua"] == pytest.approx(TARGET[label][0], rel=1e-4)
        assert figures[f"target_{label}_deg"] == pytest.approx(TARGET[label][1], abs=0.05)
        assert figures[f"gain_error_{label}_db"] == pytest.approx(
            20 * math.log10(INJECTED[label][0] / TARGET[label][0]), abs=1e-3)
        assert figures[f"phase_error_{label}_deg"] == pytest.approx(INJECTED[label][1] - TARGET[label][1], abs=0.05)


def test_a_zero_target_raises():
    _, plain = pair()
    with pytest.raises(WindowError, match="point is zero"):
        measure(*pair(), plain)


def test_swapped_runs_give_other_figures():
    total, plain = pair()
    figures = measure(plain, total)
    both = sum(amplitude * np.exp(1j * math.radians(degrees)) for amplitude, degrees in (PLAIN["20m"], INJECTED["20m"]))
    assert figures["plain_20m_ua"] == pytest.approx(abs(both), rel=1e-3)
    assert figures["injected_20m_deg"] == pytest.approx(15.0 - 180.0, abs=0.05)


def test_identical_runs_raise():
    _, plain = pair()
    with pytest.raises(WindowError, match="identical"):
        measure(plain, plain)


def test_other_time_grids_raise():
    total, _ = pair()
    shorter = icm_record({label: [PLAIN[label]] for label in PLAIN}, stop=140e-9)
    with pytest.raises(RecordError):
        measure(total, shorter)


def test_record_without_icm_raises(twotone_cases):
    record = read_record(twotone_cases / "twotone_p0.txt")
    with pytest.raises(RecordError, match="icm"):
        measure(record, record)


# POST SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "im2_block_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    total, plain = pair()
    write_record(tmp_path / "im2_block_inj.txt", total)
    write_record(tmp_path / "im2_block_plain.txt", plain)
    write_record(tmp_path / "im2_block_ideal.txt", ideal_run())
    done = run_post(tmp_path)
    values = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert done.returncode == 0
    assert values["injected_4g82_ua"] == pytest.approx(0.9, abs=1e-3)
    assert values["ratio_20m"] == pytest.approx(expected_ratio("20m"), rel=1e-3)
    assert values["phase_error_20m_deg"] == pytest.approx(10.0, abs=0.05)
    assert len(values) == 22


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_post_fails_on_a_broken_record(tmp_path, broken):
    total, _ = pair()
    write_record(tmp_path / "im2_block_inj.txt", total)
    if broken == "garbled":
        (tmp_path / "im2_block_plain.txt").write_text((CASES / "garbled.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0 and not done.stdout
    assert "im2_block_plain.txt" in done.stderr
