import os
import subprocess
import sys
from pathlib import Path

import pytest

import numpy as np

from cases.make_cases import NOTE, twotone_pair
from jarmix.spectrum import Record, write_record
from test_wakeup import (EDGE, FINAL_DB, NODE_FINAL, NODE_TAU, expected_node_ns, expected_wake_ns,
                         reference_record, wake_record)

ROOT = Path(__file__).resolve().parent.parent


def run(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in values.items()}, done.stderr


def test_twotone_post(twotone_cases):
    code, values, _ = run("twotone_post.py", twotone_cases)
    assert code == 0
    assert values["cg_db"] == pytest.approx(21.022, abs=1e-3)
    assert {"iip2_dbm", "iip3_dbm", "im2_part_dbv", "offset_p180_mv"} <= values.keys()


def test_twotone_post_at_a_moved_lo(tmp_path):
    for name, record in zip(("twotone_p0.txt", "twotone_p180.txt"), twotone_pair(lo=3e9)):
        write_record(tmp_path / name, record, NOTE)
    code, values, _ = run("twotone_post.py", tmp_path)
    assert code == 0
    assert values["cg_db"] == pytest.approx(21.022, abs=1e-3)


def test_twotone_post_without_the_lo_fails(tmp_path):
    for name, record in zip(("twotone_p0.txt", "twotone_p180.txt"), twotone_pair()):
        del record["lo"]
        write_record(tmp_path / name, record, NOTE)
    code, values, message = run("twotone_post.py", tmp_path)
    assert code != 0 and not values
    assert "lo" in message


def test_twotone_post_reads_the_level_of_its_records(tmp_path):
    # the same products at -15 dBm a tone read 10 dB higher intercepts than at -25 dBm
    for name, record in zip(("twotone_p0.txt", "twotone_p180.txt"), twotone_pair(arf=79.4e-3)):
        write_record(tmp_path / name, record, NOTE)
    code, louder, _ = run("twotone_post.py", tmp_path)
    for name, record in zip(("twotone_p0.txt", "twotone_p180.txt"), twotone_pair()):
        write_record(tmp_path / name, record, NOTE)
    _, plain, _ = run("twotone_post.py", tmp_path)
    assert code == 0
    assert louder["iip2_dbm"] - plain["iip2_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert louder["iip3_dbm"] - plain["iip3_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert louder["cg_db"] == pytest.approx(plain["cg_db"], abs=1e-9)


def test_twotone_post_without_the_level_fails(tmp_path):
    for name, record in zip(("twotone_p0.txt", "twotone_p180.txt"), twotone_pair()):
        del record["arf"]
        write_record(tmp_path / name, record, NOTE)
    code, values, message = run("twotone_post.py", tmp_path)
    assert code != 0 and not values
    assert "arf" in message


def with_nodes(record, step_v=0.0, names=("lgp", "vblo", "dp")):
    after = np.clip(record.time - EDGE, 0.0, None)
    level = NODE_FINAL - step_v * np.exp(-after / NODE_TAU)
    return Record(dict(record.columns, **{name: level for name in names}), record.source)


def test_wakeup_post(tmp_path):
    write_record(tmp_path / "wakeup_ref.txt", with_nodes(reference_record(step=20e-12)))
    write_record(tmp_path / "wakeup_run.txt", with_nodes(wake_record(step=20e-12, stop=400e-9), step_v=0.3))
    code, values, _ = run("wakeup_post.py", tmp_path)
    assert code == 0
    assert values["wake_ns"] == pytest.approx(expected_wake_ns(0.5), abs=1.0)
    assert values["final_gain_db"] == pytest.approx(FINAL_DB, abs=1e-4)
    for name in ("lgp", "vblo", "dp"):
        assert values[f"{name}_settle_ns"] == pytest.approx(expected_node_ns(0.3), abs=1.0)
        assert values[f"{name}_final_v"] == pytest.approx(NODE_FINAL, abs=1e-4)


def test_wakeup_post_without_a_node_fails(tmp_path):
    write_record(tmp_path / "wakeup_ref.txt", with_nodes(reference_record(step=20e-12), names=("lgp", "vblo")))
    write_record(tmp_path / "wakeup_run.txt", with_nodes(wake_record(step=20e-12, stop=400e-9), names=("lgp", "vblo")))
    code, values, message = run("wakeup_post.py", tmp_path)
    assert code != 0 and not values
    assert "dp" in message


@pytest.mark.parametrize("script, missing", [("twotone_post.py", "twotone_p0.txt"),
                                             ("wakeup_post.py", "wakeup_ref.txt")])
def test_missing_records_fail(tmp_path, script, missing):
    code, values, message = run(script, tmp_path)
    assert code != 0 and not values
    assert missing in message
