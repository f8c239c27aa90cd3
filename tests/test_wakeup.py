import math

import numpy as np
import pytest

from jarmix.spectrum import Record, RecordError
from jarmix.wakeup import WakeupError, en_edge, measure, node_settling, toggle

EDGE = 100e-9
WINDOW = 20e-9
IF_AMPLITUDE = 0.1
RF_AMPLITUDE = 0.02
FINAL_DB = 20 * math.log10(IF_AMPLITUDE / RF_AMPLITUDE)


def wake_record(excess=1.0, tau=40e-9, if_gain_db=0.0, if_tail=0.0, falling=False, step=10e-12, stop=600e-9):
    # Settling is put on the RF amplitude: a one-period window leaks the IF image, which would
    # blur the expected wake time by about a nanosecond.
    time = np.arange(round(stop / step) + 1) * step
    after = np.clip(time - EDGE, 0.0, None)
    enabled = time >= EDGE
    ven = 1.2 * np.clip((time - EDGE) / 1e-9 + 0.5, 0.0, 1.0)
    if_amplitude = IF_AMPLITUDE * 10 ** (if_gain_db / 20) * (1 - if_tail * np.exp(-after / 2e-6))
    rf_amplitude = RF_AMPLITUDE * (1 + excess * np.exp(-after / tau))
    return Record({
        "time": time,
        "vif": np.where(enabled, if_amplitude, 1e-4) * np.cos(2 * np.pi * 50e6 * time + 0.3),
        "vrf": rf_amplitude * np.cos(2 * np.pi * 2.45e9 * time),
        "ven": 1.2 - ven if falling else ven,
    }, "wake")


def reference_record(step=10e-12, stop=200e-9):
    time = np.arange(round(stop / step) + 1) * step
    return Record({
        "time": time,
        "vif": IF_AMPLITUDE * np.cos(2 * np.pi * 50e6 * time + 0.3),
        "vrf": RF_AMPLITUDE * np.cos(2 * np.pi * 2.45e9 * time),
    }, "reference")


def expected_wake_ns(limit_db, excess=1.0, tau=40e-9):
    # Window end at which the window mean of the RF excess falls to the limit
    mean_excess = excess * tau / WINDOW * (1 - math.exp(-WINDOW / tau))
    return (WINDOW + tau * math.log(mean_excess / (10 ** (limit_db / 20) - 1))) * 1e9


def test_edge_at_half_swing():
    assert en_edge(wake_record()) == pytest.approx(EDGE, abs=1e-12)


def test_exponential_settling():
    result = measure(reference_record(), wake_record())
    assert result.wake_ns == pytest.approx(expected_wake_ns(0.5), abs=1.0)
    assert result.final_gain_db == pytest.approx(FINAL_DB, abs=1e-6)
    assert result.edge_ns == pytest.approx(100.0, abs=1e-3)
    assert "wake_ns = " in result.report()


def test_reference_gain_is_used():
    result = measure(reference_record(), wake_record(if_gain_db=0.4))
    assert result.final_gain_db == pytest.approx(FINAL_DB, abs=1e-6)
    assert result.end_gain_db == pytest.approx(FINAL_DB + 0.4, abs=1e-3)
    assert result.wake_ns == pytest.approx(expected_wake_ns(0.9), abs=1.0)
    assert expected_wake_ns(0.5) - result.wake_ns > 20


def test_wake_run_far_from_reference_raises():
    with pytest.raises(WakeupError, match="undecided"):
        measure(reference_record(), wake_record(if_gain_db=0.7))


def test_slow_tail_raises():
    with pytest.raises(WakeupError, match="undecided"):
        measure(reference_record(), wake_record(if_tail=0.3))


def test_falling_enable_raises():
    with pytest.raises(WakeupError, match="falls"):
        measure(reference_record(), wake_record(falling=True))


def test_missing_edge_raises():
    record = wake_record(stop=300e-9)
    record.columns["ven"] = np.full_like(record.time, 1.2)
    with pytest.raises(WakeupError, match="no EN edge"):
        en_edge(record)


# BIAS NODES

NODE_FINAL = 0.95
NODE_TAU = 30e-9


def node_records(step_v=0.3, tau=NODE_TAU, tail=0.0, step=10e-12, stop=500e-9):
    time = np.arange(round(stop / step) + 1) * step
    after = np.clip(time - EDGE, 0.0, None)
    ripple = 0.3 * np.cos(2 * np.pi * 2.4e9 * time) + 0.02 * np.cos(2 * np.pi * 2.45e9 * time)
    level = np.where(time >= EDGE, NODE_FINAL - step_v * np.exp(-after / tau) + tail * np.exp(-after / 5e-6), 0.0)
    wake = Record({"time": time, "vblo": level + ripple}, "wake")
    reference_time = time[time <= 200e-9]
    reference = Record({"time": reference_time,
                        "vblo": NODE_FINAL + 0.3 * np.cos(2 * np.pi * 2.4e9 * reference_time)}, "reference")
    return reference, wake


def expected_node_ns(step_v, tau=NODE_TAU, tolerance=0.01):
    # Window end at which the mean over one 20 ns IF period of step_v*exp(-t/tau) falls to the tolerance
    return tau * math.log(step_v * tau * (math.exp(WINDOW / tau) - 1) / (WINDOW * tolerance)) * 1e9


@pytest.mark.parametrize("step_v", [0.3, -0.3, 0.05])
def test_node_settles_from_either_side(step_v):
    result = node_settling(*node_records(step_v=step_v), "vblo", EDGE)
    assert result.settle_ns == pytest.approx(expected_node_ns(abs(step_v)), abs=1.0)
    assert result.final_v == pytest.approx(NODE_FINAL, abs=1e-4)
    assert "vblo_settle_ns = " in result.report() and "vblo_final_v = " in result.report()


def test_slower_node_takes_longer():
    fast = node_settling(*node_records(tau=20e-9), "vblo", EDGE)
    slow = node_settling(*node_records(tau=40e-9), "vblo", EDGE)
    assert slow.settle_ns - fast.settle_ns == pytest.approx(
        expected_node_ns(0.3, 40e-9) - expected_node_ns(0.3, 20e-9), abs=1.5)


def test_node_with_slow_tail_raises():
    with pytest.raises(WakeupError, match="undecided"):
        node_settling(*node_records(tail=0.05), "vblo", EDGE)


def test_missing_node_raises():
    reference, wake = node_records()
    with pytest.raises(RecordError, match="lgp"):
        node_settling(reference, wake, "lgp", EDGE)


# TOGGLED ENABLE

def toggled_record(tau_first=40e-9, tau_second=40e-9, fall=400e-9, rise=500e-9, step=10e-12, stop=900e-9):
    time = np.arange(round(stop / step) + 1) * step
    first, second = EDGE, rise
    ven = 1.2 * (np.clip((time - first) / 1e-9 + 0.5, 0, 1) - np.clip((time - fall) / 1e-9 + 0.5, 0, 1)
                 + np.clip((time - second) / 1e-9 + 0.5, 0, 1))
    after_first = np.clip(time - first, 0.0, None)
    after_second = np.clip(time - second, 0.0, None)
    enabled = ((time >= first) & (time < fall)) | (time >= second)
    excess = np.where(time < fall, np.exp(-after_first / tau_first), np.exp(-after_second / tau_second))
    return Record({
        "time": time,
        "vif": np.where(enabled, IF_AMPLITUDE, 1e-4) * np.cos(2 * np.pi * 50e6 * time + 0.3),
        "vrf": RF_AMPLITUDE * (1 + excess) * np.cos(2 * np.pi * 2.45e9 * time),
        "ven": ven,
    }, "toggle")


def test_toggle_measures_each_edge():
    result = toggle(reference_record(), toggled_record(tau_first=40e-9, tau_second=20e-9))
    assert result.first.wake_ns == pytest.approx(expected_wake_ns(0.5, tau=40e-9), abs=1.0)
    assert result.second.wake_ns == pytest.approx(expected_wake_ns(0.5, tau=20e-9), abs=1.0)
    assert result.second.edge_ns == pytest.approx(500.0, abs=1e-3)
    assert "wake_change_ns = " in result.report()


def test_toggle_in_both_orders():
    slow_second = toggle(reference_record(), toggled_record(tau_first=20e-9, tau_second=40e-9))
    assert slow_second.second.wake_ns > slow_second.first.wake_ns + 10


def test_single_edge_is_not_a_toggle():
    with pytest.raises(WakeupError, match="rise, fall and rise"):
        toggle(reference_record(), wake_record())


def test_toggle_with_unsettled_first_part_raises():
    with pytest.raises(WakeupError, match="undecided"):
        toggle(reference_record(), toggled_record(tau_first=400e-9))
