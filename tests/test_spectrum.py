from pathlib import Path

import numpy as np
import pytest

from jarmix.spectrum import Record, RecordError, WindowError, phasor, read_record, window_mean, write_record

CASES = Path(__file__).parent / "cases"


# PHASOR

def sine(step=10e-12, stop=200e-9, amplitude=0.3, frequency=50e6, radians=0.7):
    time = np.arange(round(stop / step) + 1) * step
    return time, amplitude * np.cos(2 * np.pi * frequency * time + radians)


def test_coherent_sine_gives_amplitude_and_phase():
    time, values = sine()
    value = phasor(time, values, 50e6, 13e-9, 100e-9)
    assert abs(abs(value) / 0.3 - 1) < 1e-6
    assert abs(np.angle(value) - 0.7) < 1e-6


def test_window_off_the_sample_grid():
    time, values = sine(step=25e-12)
    value = phasor(time, values, 50e6, 13.01e-9, 40e-9)
    assert abs(abs(value) / 0.3 - 1) < 1e-4


def test_nonuniform_record_is_resampled():
    time, _ = sine()
    jitter = np.where(np.arange(len(time)) % 2, 3e-12, 0.0)
    time = time + jitter * (np.arange(len(time)) < len(time) - 1)
    values = 0.3 * np.cos(2 * np.pi * 50e6 * time + 0.7)
    value = phasor(time, values, 50e6, 0.0, 100e-9)
    assert abs(abs(value) / 0.3 - 1) < 1e-4
    assert abs(np.angle(value) - 0.7) < 1e-4


def test_mean_of_offset_sine():
    time, values = sine()
    assert abs(window_mean(time, values + 0.05, 20e-9, 100e-9) - 0.05) < 1e-9


@pytest.mark.parametrize("frequency, start, duration", [
    (50e6, 0.0, 95e-9),      # not whole periods
    (50e6, 150e-9, 100e-9),  # past the record end
    (50e6, -1e-9, 100e-9),   # before the record start
    (30e9, 0.0, 100e-9),     # fewer than 4 samples per period
])
def test_bad_window_raises(frequency, start, duration):
    time, values = sine()
    with pytest.raises(WindowError):
        phasor(time, values, frequency, start, duration)


# READER

def test_reads_generated_pair(twotone_cases):
    record = read_record(twotone_cases / "twotone_p0.txt")
    assert list(record.columns) == ["time", "vif", "vrf", "lo", "arf"]
    assert len(record.time) == 6001
    assert record.time[-1] == pytest.approx(120e-9)


def test_round_trip(tmp_path):
    time, values = sine(stop=1e-9)
    write_record(tmp_path / "record.txt", {"time": time, "vif": values})
    record = read_record(tmp_path / "record.txt")
    assert np.allclose(record["vif"], values, rtol=1e-8, atol=1e-12)


@pytest.mark.parametrize("name", [
    "missing.txt", "header_only.txt", "garbled.txt", "short_row.txt", "nan.txt", "not_increasing.txt",
])
def test_broken_record_raises(name):
    with pytest.raises(RecordError):
        read_record(CASES / name)


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RecordError, match="empty"):
        read_record(tmp_path / "empty.txt")


def test_missing_column_raises(twotone_cases):
    record = read_record(twotone_cases / "twotone_p0.txt")
    with pytest.raises(RecordError, match="ven"):
        record["ven"]


def test_header_without_time_raises(tmp_path):
    (tmp_path / "record.txt").write_text(" vif time\n 1 0\n 2 1\n")
    with pytest.raises(RecordError):
        read_record(tmp_path / "record.txt")


def test_in_memory_checks():
    with pytest.raises(RecordError):
        Record({"time": [0.0, 1.0], "vif": [0.0, np.inf]})
    with pytest.raises(RecordError):
        Record({"time": [0.0, 1.0, 2.0], "vif": [0.0, 1.0]})
