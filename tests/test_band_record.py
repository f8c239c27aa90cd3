import csv
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases.make_cases import NOTE, twotone_pair
from jarmix.spectrum import write_record
from model.band import FIGURES, LO_POINTS, RECORD

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_cold"]

spec = importlib.util.spec_from_file_location("band_record", ROOT / "bench" / "band_record.py")
band_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_record)

CELLS = "* The cells of bench x\n* cg_pair, extracted by Magic\n.subckt cg_pair a\n.ends\n* bias\n.subckt bias a\n.ends\n"


def model_run(folder, corner, gain=9.0, error_at=None):
    files = folder / f"model_{corner}" / "spec" / "model_band" / corner
    files.mkdir(parents=True)
    (files / "cells.spice").write_text(CELLS)
    with open(files / RECORD, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["lo_hz", "rf_hz", *FIGURES, "error"])
        writer.writeheader()
        for lo in LO_POINTS:
            row = {"lo_hz": lo, "rf_hz": lo + 10e6, "error": ""}
            if lo == error_at:
                row["error"] = "ngspice stopped"
            else:
                row |= {"cg_db": gain, "s11_db": -11.0, "iip3_dbm": -0.5, "nf_dsb_db": 9.3}
            writer.writerow(row)
    (folder / f"model_{corner}.rc").write_text("1\n" if error_at else "0\n")


def twotone_run(folder, lo, gain=9.2, deck_lo=None, corner="typical"):
    name = f"twotone_lo{lo / 1e6:.0f}" + ("" if corner == "typical" else f"_{corner}")
    files = folder / name / "spec" / "twotone" / f"{corner}_flo_{lo:.1f}"
    files.mkdir(parents=True)
    (files / "cells.spice").write_text(CELLS)
    for phase, record in zip((0, 180), twotone_pair(step=50e-12, stop=100e-9, lo=deck_lo or lo)):
        write_record(files / f"twotone_p{phase}.txt", record, NOTE)
    (files / "post.log").write_text(f"cg_db = {gain}\niip3_dbm = -0.3\n")
    (folder / f"{name}.rc").write_text("0\n")


def s11_run(folder):
    files = folder / "s11_typical" / "spec" / "s11" / "typical"
    files.mkdir(parents=True)
    (files / "cells.spice").write_text(CELLS)
    frequency = np.linspace(0.8e9, 5e9, 421)
    s11 = np.full_like(frequency, 10 ** (-10.5 / 20))
    lines = [" frequency s11_re s11_im"] + [f" {f:.8e} {value:.8e} 0.0" for f, value in zip(frequency, s11)]
    (files / "s11.txt").write_text("\n".join(lines) + "\n")
    (folder / "s11_typical.rc").write_text("0\n")


def complete(folder, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "about").write_text(f"config = signoff/jarmix.toml\ncommit = 1a0671a\ncorners = {' '.join(CORNERS)}\n")
    for corner in CORNERS:
        model_run(folder, corner, error_at=changes.get("error_at") if corner == "slow_cold" else None)
    for lo in band_record.TRANSISTOR_LO:
        twotone_run(folder, lo, gain=changes.get("gain", 9.2), deck_lo=changes.get("deck_lo"))
    twotone_run(folder, band_record.SIGNOFF_LO, gain=8.7, corner="slow_cold")
    s11_run(folder)


def record(folder, tmp_path):
    results = band_record.read(folder, CORNERS)
    table = tmp_path / "band.md"
    met = band_record.write_table(folder, CORNERS, results, table)
    return results, met, table.read_text()


def test_jobs_run_the_model_at_typical_first():
    names = [run.name for run in band_record.runs(["slow_cold", "typical"])]
    assert names == ["model_typical", "twotone_lo800", "twotone_lo2400", "twotone_lo3000", "twotone_lo5000",
                     "s11_typical",
                     "model_slow_cold", "twotone_lo2400_slow_cold"]
    assert band_record.runs(["typical"])[1].arguments()[-2:] == ["--at", "flo=0.8e9"]


def test_complete_runs_make_a_passing_record(tmp_path):
    folder = tmp_path / "runs"
    complete(folder)
    results, met, text = record(folder, tmp_path)
    assert met and not results.failures
    assert "| 2.40 | 2.41 | 9.00 | 9.20 | -0.20 | -0.50 | -0.30 | -0.20 | -11.00 | -10.50 | -0.50 | pass |" in text
    assert "(at 5 GHz)" in text
    assert "the point at 5.01 GHz takes the value at the nearer end of the sweep" in text
    assert "extracted cg_pair; schematic bias" in text
    assert "None of the runs failed." in text
    assert "run at commit 1a0671a" in text
    assert "| slow_cold | 9.00 | 8.70 | 0.30 | -0.50 | -0.30 | -0.20 |" in text


def test_gain_beyond_a_decibel_fails(tmp_path):
    folder = tmp_path / "runs"
    complete(folder, gain=10.5)
    _, met, text = record(folder, tmp_path)
    assert not met
    assert "| fail |" in text


def test_failed_point_and_missing_run_are_written_down(tmp_path):
    folder = tmp_path / "runs"
    complete(folder, error_at=LO_POINTS[3])
    (folder / "s11_typical.rc").unlink()
    results, _, text = record(folder, tmp_path)
    assert any("model_slow_cold: LO at 1.4 GHz: ngspice stopped" in failure for failure in results.failures)
    assert any("s11_typical: never ran" in failure for failure in results.failures)
    assert "signoff sim exited with 1" in text


def test_run_without_its_folder_is_a_failure(tmp_path):
    folder = tmp_path / "runs"
    complete(folder)
    (folder / "twotone_lo3000").rename(folder / "elsewhere")
    results, met, _ = record(folder, tmp_path)
    assert any("0 run folders of twotone_lo3000" in failure for failure in results.failures)
    assert not met


def test_twotone_at_the_wrong_lo_is_a_failure(tmp_path):
    folder = tmp_path / "runs"
    complete(folder, deck_lo=2.4e9)
    results, _, _ = record(folder, tmp_path)
    assert any("twotone_lo800" in failure and "not 8e+08 Hz" in failure for failure in results.failures)


def test_record_command_fails_without_runs(tmp_path):
    environment = dict(os.environ, MPLBACKEND="Agg")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "band_record.py"), "jobs"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def test_plots_are_drawn(tmp_path):
    folder = tmp_path / "runs"
    complete(folder)
    results = band_record.read(folder, CORNERS)
    gain, figures = tmp_path / "gain.png", tmp_path / "figures.png"
    band_record.draw(results, folder, gain, figures)
    assert 0 < gain.stat().st_size < 150e3 and 0 < figures.stat().st_size < 150e3


@pytest.mark.parametrize("missing", ["post.log", "twotone_p180.txt"])
def test_unreadable_twotone_is_a_failure(tmp_path, missing):
    folder = tmp_path / "runs"
    complete(folder)
    next((folder / "twotone_lo2400").rglob(missing)).unlink()
    results, met, _ = record(folder, tmp_path)
    assert any(failure.startswith("twotone_lo2400:") for failure in results.failures)
    assert not met


def test_five_gigahertz_point_is_compared_on_its_own(tmp_path):
    folder = tmp_path / "runs"
    complete(folder)
    post = next((folder / "twotone_lo5000").rglob("post.log"))
    post.write_text("cg_db = 7.6\niip3_dbm = -0.3\n")
    _, met, text = record(folder, tmp_path)
    assert not met
    assert "| 5.00 | 5.01 | 9.00 | 7.60 | 1.40 | -0.50 | -0.30 | -0.20 | -11.00 | -10.50 (at 5 GHz) | -0.50 | fail |" \
        in text
    # 3.01 GHz lies inside the sweep now, and passes
    assert "| 3.00 | 3.01 | 9.00 | 9.20 | -0.20 | -0.50 | -0.30 | -0.20 | -11.00 | -10.50 | -0.50 | pass |" in text


def test_record_without_its_about_file_fails(tmp_path):
    folder = tmp_path / "runs"
    complete(folder)
    (folder / "about").unlink()
    results = band_record.read(folder, CORNERS)
    with pytest.raises(ValueError, match="about"):
        band_record.write_table(folder, CORNERS, results, tmp_path / "band.md")
