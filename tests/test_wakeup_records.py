import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jarmix.spectrum import Record, RecordError, WindowError, write_record
from jarmix.wakeup import (NODES, SETTLE_BAND, WakeupError, characterise, envelope, moving_mean, node_settle,
                           node_track)
from test_wakeup import FINAL_DB, IF_AMPLITUDE, RF_AMPLITUDE, expected_wake_ns

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import wakeup_records  # noqa: E402

LO = 2.4e9
RF = 2.45e9
FIRST, FALL, SECOND, STOP = 20e-9, 320e-9, 420e-9, 720e-9
FINAL_V = 0.8
REST_V = 1.2  # where power-down parks the node
TAU = 20e-9
SLEEP_TAU = 50e-9  # discharge toward REST_V while EN is low
GAIN_TAU = 40e-9


def ripple(time):
    # LO and RF lines with their second harmonics, as the bias nodes carry them
    return (0.05 * np.cos(2 * np.pi * LO * time) + 0.01 * np.cos(4 * np.pi * LO * time + 1)
            + 0.02 * np.cos(2 * np.pi * RF * time) + 0.005 * np.cos(4 * np.pi * RF * time + 2))


def node_wave(time, tau=TAU, tail=0.0):
    # Awake from each rising edge, discharging toward REST_V while EN is low
    level = np.full_like(time, REST_V)
    awake = (time >= FIRST) & (time < FALL)
    level[awake] = FINAL_V + (REST_V - FINAL_V) * np.exp(-(time[awake] - FIRST) / tau)
    at_fall = FINAL_V + (REST_V - FINAL_V) * math.exp(-(FALL - FIRST) / tau)
    asleep = (time >= FALL) & (time < SECOND)
    level[asleep] = REST_V + (at_fall - REST_V) * np.exp(-(time[asleep] - FALL) / SLEEP_TAU)
    at_second = second_rest_v(tau)
    again = time >= SECOND
    level[again] = FINAL_V + (at_second - FINAL_V) * np.exp(-(time[again] - SECOND) / tau)
    level += tail * np.exp(-np.clip(time - FIRST, 0, None) / 5e-6) * (time >= FIRST)
    return level


def second_rest_v(tau=TAU, lead=0.0):
    at_fall = FINAL_V + (REST_V - FINAL_V) * math.exp(-(FALL - FIRST) / tau)
    return REST_V + (at_fall - REST_V) * math.exp(-(SECOND - lead - FALL) / SLEEP_TAU)


def expected_settle_ns(start_v, tau=TAU, band=SETTLE_BAND):
    return tau * math.log(abs(start_v - FINAL_V) / band) * 1e9


def edge_ramp(time, edge):
    return np.clip((time - edge) / 1e-9 + 0.5, 0, 1)


def toggled(step=5e-12, stop=STOP, tau=TAU, tail=0.0, nodes=NODES, stuck=()):
    time = np.arange(round(stop / step) + 1) * step
    ven = 1.2 * (edge_ramp(time, FIRST) - edge_ramp(time, FALL) + edge_ramp(time, SECOND))
    enabled = ((time >= FIRST) & (time < FALL)) | (time >= SECOND)
    after = np.where(time < FALL, time - FIRST, time - SECOND).clip(0, None)
    columns = {
        "time": time,
        "vif": np.where(enabled, IF_AMPLITUDE, 1e-4) * np.cos(2 * np.pi * 50e6 * time + 0.3),
        "vrf": RF_AMPLITUDE * (1 + np.exp(-after / GAIN_TAU)) * np.cos(2 * np.pi * RF * time),
        "ven": ven,
    }
    wave = node_wave(time, tau, tail) + ripple(time)
    columns.update({name: wave for name in nodes})
    columns.update({name: REST_V + ripple(time) for name in stuck})
    return Record(columns, "toggle")


def reference(step=5e-12, stop=150e-9, nodes=NODES):
    time = np.arange(round(stop / step) + 1) * step
    columns = {
        "time": time,
        "vif": IF_AMPLITUDE * np.cos(2 * np.pi * 50e6 * time + 0.3),
        "vrf": RF_AMPLITUDE * np.cos(2 * np.pi * RF * time),
        "ven": np.full_like(time, 1.2),
    }
    columns.update({name: FINAL_V + ripple(time) for name in nodes})
    return Record(columns, "reference")


# FILTER

def test_moving_mean_of_a_ramp_is_the_ramp():
    # 3 ps does not divide the LO period, so the window ends fall between samples
    time = np.arange(3001) * 3e-12
    centre, mean = moving_mean(time, 3.0 * time / 1e-9 + 0.5, 1 / LO)
    assert mean == pytest.approx(3.0 * centre / 1e-9 + 0.5, abs=1e-9)
    assert centre[0] >= time[0] + 0.5 / LO and centre[-1] <= time[-1] - 0.5 / LO


def test_track_removes_ripple_without_delay():
    time = np.arange(20001) * 5e-12
    level = 0.5 + 0.1 * (time > 50e-9) * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 10e-9))
    centre, track = node_track(Record({"time": time, "vg": level + ripple(time)}), "vg")
    error = np.abs(track - np.interp(centre, time, level))
    # The two means round the kink at 50 ns over their 0.83 ns span
    assert error[np.abs(centre - 50e-9) > 1e-9].max() < 0.1e-3
    assert error.max() < 1.5e-3


def test_mean_longer_than_the_record_raises():
    time = np.arange(50) * 5e-12
    with pytest.raises(WindowError, match="too short"):
        moving_mean(time, np.ones_like(time), 1 / LO)


# NODE SETTLING

def halves(record):
    first = Record({name: values[record.time < FALL - 2e-9] for name, values in record.columns.items()}, "first")
    second = Record({name: values[record.time > FALL + 2e-9] for name, values in record.columns.items()}, "second")
    return first, second


def test_node_settles_from_rest():
    first, second = halves(toggled(nodes=("vbn",)))
    one = node_settle(reference(nodes=("vbn",)), first, "vbn", FIRST)
    two = node_settle(reference(nodes=("vbn",)), second, "vbn", SECOND)
    assert one.settle_ns == pytest.approx(expected_settle_ns(REST_V), abs=0.3)
    assert two.settle_ns == pytest.approx(expected_settle_ns(second_rest_v()), abs=0.3)
    assert one.final_v == pytest.approx(FINAL_V, abs=1e-4)
    assert one.rest_v == pytest.approx(REST_V, abs=0.1e-3)
    assert two.rest_v == pytest.approx(second_rest_v(lead=1e-9), abs=0.1e-3)
    assert "vbn_settle2_ns = " in two.report("2")


def test_wider_band_settles_sooner():
    first, _ = halves(toggled(nodes=("vg",)))
    wide = node_settle(reference(nodes=("vg",)), first, "vg", FIRST, band=10e-3)
    assert wide.settle_ns == pytest.approx(expected_settle_ns(REST_V, band=10e-3), abs=0.3)


def test_node_that_never_settles_raises():
    first, _ = halves(toggled(tail=0.02, nodes=("vbp",)))
    with pytest.raises(WakeupError, match="undecided"):
        node_settle(reference(nodes=("vbp",)), first, "vbp", FIRST)


def test_node_settling_at_the_record_end_raises():
    # Within the band 5 ns before the end, short of the 20 ns hold
    stop = FIRST + expected_settle_ns(REST_V) * 1e-9 + 5e-9
    record = toggled(stop=stop, nodes=("vblo",))
    with pytest.raises(WakeupError, match="undecided"):
        node_settle(reference(nodes=("vblo",)), record, "vblo", FIRST)


def test_record_cut_before_the_edge_raises():
    record = toggled(stop=15e-9, nodes=("vblo",))
    with pytest.raises(WakeupError, match="leaves out the edge"):
        node_settle(reference(nodes=("vblo",)), record, "vblo", FIRST)


def test_missing_node_raises():
    first, _ = halves(toggled(nodes=("vbn",)))
    with pytest.raises(RecordError, match="vbp"):
        node_settle(reference(), first, "vbp", FIRST)


# WHOLE RECORD

def test_characterise_both_edges():
    result = characterise(reference(), toggled(step=10e-12))
    assert result.wakeups.first.wake_ns == pytest.approx(expected_wake_ns(0.5, tau=GAIN_TAU), abs=1.0)
    assert result.wakeups.second.wake_ns == pytest.approx(expected_wake_ns(0.5, tau=GAIN_TAU), abs=1.0)
    assert [node.name for node in result.first] == list(NODES)
    for one, two in zip(result.first, result.second):
        assert one.settle_ns == pytest.approx(expected_settle_ns(REST_V), abs=0.3)
        assert two.settle_ns == pytest.approx(expected_settle_ns(second_rest_v()), abs=0.3)
    report = dict(line.split(" = ") for line in result.report().splitlines())
    assert float(report["slowest_settle_ns"]) == pytest.approx(expected_settle_ns(REST_V), abs=0.3)
    assert float(report["final_gain_db"]) == pytest.approx(FINAL_DB, abs=1e-4)
    assert {"vbp_final_v", "ifcm_rest2_v", "wake2_ns"} <= report.keys()


def test_node_that_stays_at_rest_is_recorded_unsettled():
    result = characterise(reference(), toggled(step=10e-12, stuck=("vbp",)))
    for nodes, start_v in ((result.first, REST_V), (result.second, second_rest_v())):
        stuck = next(node for node in nodes if node.name == "vbp")
        assert not stuck.settled and math.isnan(stuck.settle_ns)
        assert stuck.end_v - stuck.final_v == pytest.approx(REST_V - FINAL_V, abs=1e-3)
        assert [node.name for node in result.unsettled(nodes)] == ["vbp"]
        assert result.slowest(nodes).settle_ns == pytest.approx(expected_settle_ns(start_v), abs=0.3)
    report = dict(line.split(" = ") for line in result.report().splitlines())
    assert "vbp_settle_ns" not in report and float(report["vbp_end_offset_mv"]) == pytest.approx(400, abs=1)
    assert report["unsettled_nodes"] == "1" and report["unsettled2_nodes"] == "1"


def test_envelope_starts_low_and_ends_at_zero():
    tracks = envelope(reference(), toggled(step=10e-12))
    assert len(tracks) == 2
    for time, gain in tracks:
        assert gain[time > 250e-9] == pytest.approx(0.0, abs=0.03)
        assert gain[-1] == pytest.approx(0.0, abs=0.01)
        assert gain[np.searchsorted(time, 20e-9)] < -3
    time, _ = tracks[1]
    assert time[0] < 0 < time[-1]


def test_characterise_needs_two_wakeups():
    record = toggled(step=10e-12)
    record.columns["ven"] = 1.2 * edge_ramp(record.time, FIRST)
    with pytest.raises(WakeupError, match="rise, fall and rise"):
        characterise(reference(), record)


# RECORD SCRIPT

def run_folder(runs, corner, status=0, record=None, extracted=True, gm_id=True):
    folder = runs / corner / "spec" / "wakeup_toggle" / corner
    folder.mkdir(parents=True)
    (runs / f"{corner}.status").write_text(f"{status}\n")
    (runs / f"{corner}.log").write_text("wakeup_toggle: ngspice stopped\n" if status else "")
    cells = [f"* {cell}, extracted by Magic\n.subckt {cell}\n.ends" for cell in ("cg_pair", "im2_injector", "quad")]
    (folder / "cells.spice").write_text("\n".join(cells if extracted else [".subckt bias\n.ends"]) + "\n")
    log = [f"{device}_gm_id_per_v = {value}" for device, value in
           zip(wakeup_records.REPLICA, (11.8, 9.6, 8.0, 6.8, 20.0, 10.0))]
    (folder / "run.log").write_text("\n".join(log if gm_id else log[:2]) + "\n")
    write_record(folder / "wakeup_ref.txt", reference(step=10e-12))
    write_record(folder / "wakeup_toggle.txt", record or toggled(step=10e-12))


def test_record_script(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "about").write_text("config = signoff/jarmix.toml\ncommit = abc1234\ncorners = good broken short stuck\n")
    run_folder(runs, "good")
    run_folder(runs, "broken", status=1)
    run_folder(runs, "short", record=toggled(step=10e-12, stop=SECOND + 60e-9))
    run_folder(runs, "stuck", record=toggled(step=10e-12, stuck=("vbp",)))
    table, plot = tmp_path / "doc" / "wakeup.md", tmp_path / "doc" / "wakeup.png"

    assert wakeup_records.main([str(runs), "--table", str(table), "--plot", str(plot)]) == 1
    text = table.read_text()
    assert "Generated by `bench/wakeup_records.py`" in text and "abc1234" in text
    good = next(line for line in text.splitlines() if line.startswith("| good |"))
    cells = [cell.strip() for cell in good.strip("|").split("|")]
    assert cells[1] == "extracted core"
    assert float(cells[2]) == pytest.approx(expected_wake_ns(0.5, tau=GAIN_TAU), abs=1.0)
    assert float(cells[3]) - float(cells[2]) == pytest.approx(float(cells[4]), abs=0.11)
    assert float(cells[7].split()[-1]) == pytest.approx(expected_settle_ns(REST_V), abs=0.3)
    assert "| broken |  | failed |" in text and "- broken: signoff sim exited with 1" in text
    assert "- short: " in text and "undecided" in text
    assert "2.4 %" in text and "bleed source reaches 6.8 per V" in text
    stuck = next(line for line in text.splitlines() if line.startswith("| stuck |"))
    assert "not held: VBP" in stuck and "not held, ends +400.0 mV off" in text
    assert plot.stat().st_size > 1000 and "](wakeup.png)" in text


def test_record_script_passes_when_every_run_does(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "about").write_text("config = crossings/jarmix_crossings.toml\ncommit = abc1234\ncorners = one\n")
    run_folder(runs, "one", extracted=False)
    table = tmp_path / "wakeup.md"
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "wakeup_records.py"), str(runs), "--table", str(table)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = table.read_text()
    assert "| one | schematic |" in text and "Every run finished and was measured." in text
    assert "make wakeup-crossings" in text


@pytest.mark.parametrize("damage, message", [
    ("no_status", "no exit status"),
    ("no_gm_id", "switch_gm_id_per_v"),
    ("no_about", "about"),
])
def test_record_script_failures(tmp_path, damage, message):
    runs = tmp_path / "runs"
    runs.mkdir()
    if damage != "no_about":
        (runs / "about").write_text("config = signoff/jarmix.toml\ncommit = abc1234\ncorners = one\n")
    run_folder(runs, "one", gm_id=damage != "no_gm_id")
    if damage == "no_status":
        (runs / "one.status").unlink()
    table = tmp_path / "wakeup.md"
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "wakeup_records.py"), str(runs), "--table", str(table)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert message in done.stderr


def test_toggle_post_prints_every_node(tmp_path):
    write_record(tmp_path / "wakeup_ref.txt", reference(step=10e-12))
    write_record(tmp_path / "wakeup_toggle.txt", toggled(step=10e-12))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "wakeup_toggle_post.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert all(f"{name}_settle_ns" in values and f"{name}_settle2_ns" in values for name in NODES)
    assert values["vblo_settle2_ns"] == pytest.approx(expected_settle_ns(second_rest_v()), abs=0.3)
