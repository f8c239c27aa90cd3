import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import decks
from model.spice import RawError, SimulationError, noise_densities, read_raw, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# RAW FILES

def test_ac_record():
    plot = read_raw(CASES / "model_ac.txt")
    assert plot.kind == "AC Analysis"
    assert plot.scale.real == pytest.approx([2.41e9, 4.82e9])
    assert plot["v(dp)"] == pytest.approx([20 - 5j, 10 - 4j])
    assert "V(DN)" in plot


@pytest.mark.parametrize("name", ["model_ac_truncated.txt", "model_ac_garbled.txt", "no_such_file.txt"])
def test_broken_records_raise(name):
    with pytest.raises(RawError):
        read_raw(CASES / name)


def test_missing_vector_raises():
    with pytest.raises(RawError):
        read_raw(CASES / "model_ac.txt")["v(sp)"]


def test_noise_sources_without_their_parts():
    densities = noise_densities(read_raw(CASES / "model_noise.txt"))
    assert set(densities) == {"n.xdut.xcg.xinp.nsg13_lv_nmos", "rsp"}
    assert densities["rsp"] == pytest.approx([16e-18])


def test_noise_sources_that_do_not_add_up_raise():
    with pytest.raises(RawError):
        noise_densities(read_raw(CASES / "model_noise_unbalanced.txt"))
    with pytest.raises(RawError):
        noise_densities(read_raw(CASES / "model_ac.txt"))


# TOP WITH PROBED NETS

TOP = """* top
.subckt jarmix VDD VSS IFP
xa SP DP VSS block
cw DP VSS 30f
.ends
"""


def test_probe_top_adds_ports():
    text = decks.probe_top(TOP, nets=("SP", "DP"))
    assert text.splitlines()[0] == ".subckt jarmix_probe VDD VSS IFP SP DP"
    assert "cw DP VSS 30f" in text


def test_probe_top_refuses_unknown_nets():
    with pytest.raises(ValueError):
        decks.probe_top(TOP, nets=("SP", "LGP"))
    with pytest.raises(ValueError):
        decks.probe_top(TOP, nets=("IFP",))


def test_probe_of_the_real_top():
    text = decks.probe_top(decks.TOP.read_text())
    assert text.startswith(".subckt jarmix_probe VDD VSS EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS SP SN DP DN")


# NGSPICE

RC = """rc divider
v1 a 0 dc 1 ac 1
r1 a b 1k
c1 b 0 1n
.control
set filetype=ascii
ac lin 1 159.155k 159.155k
write rc.raw v(b)
.endc
.end
"""


def test_run_deck_and_read(tmp_path):
    run_deck(tmp_path, "rc", RC)
    value = read_raw(tmp_path / "rc.raw")["v(b)"][0]
    assert value == pytest.approx(1 / (1 + 1j), rel=1e-4)


def test_failed_deck_raises(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(tmp_path, "broken", RC.replace("r1 a b 1k", "x1 a b no_such_cell"))


# BENCH

def run_bench(tmp_path, ngspice_script):
    """The model bench with a stand-in ngspice on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_script)
    fake.chmod(0o755)
    work = tmp_path / "run"
    work.mkdir()
    (work / "header.spice").write_text("* header\n")
    (work / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(work),
                       SIGNOFF_HEADER=str(work / "header.spice"), SIGNOFF_NETLIST=str(work / "cells.spice"),
                       SIGNOFF_TEMP="27", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_without_simulation_output_fails(tmp_path):
    done = run_bench(tmp_path, "exit 0\n")
    assert done.returncode != 0
    assert "rest_op.raw" in done.stderr
    assert "cg_error_db" not in done.stdout


def test_bench_with_garbled_output_fails(tmp_path):
    garbled = (CASES / "model_ac_garbled.txt").read_text()
    script = "for name in rest_op rest_sp rest_dp rest_rf rest_noise; do\ncat > $name.raw <<'EOF'\n" \
             + garbled + "EOF\ndone\n"
    done = run_bench(tmp_path, script)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_bench_with_failing_ngspice_fails(tmp_path):
    done = run_bench(tmp_path, "echo 'Error: unknown subckt'\nexit 1\n")
    assert done.returncode != 0


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "the model bench runs ngspice"
