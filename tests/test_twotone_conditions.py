import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jarmix import twotone
from jarmix.twotone import CONDITIONS_FILE, ConditionsError, read_conditions, spice_number

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("text, value", [
    ("2.4g", 2.4e9), ("10meg", 10e6), ("10MEG", 10e6), ("25.1m", 25.1e-3), ("25.1M", 25.1e-3),
    ("0.2", 0.2), ("50n", 50e-9), (".5u", 0.5e-6), ("1e-3k", 1.0), ("2E9", 2e9), ("-3p", -3e-12),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == value


@pytest.mark.parametrize("text", ["", "1.2.3", "10mil", "25.1mV", "{flo}", "1e", "meg"])
def test_other_words_are_not_numbers(text):
    with pytest.raises(ConditionsError):
        spice_number(text)


def test_the_project_conditions():
    conditions = read_conditions()
    assert (conditions.lo, conditions.if1, conditions.if2) == (2.4e9, 10e6, 30e6)
    assert (conditions.rf_amplitude, conditions.lo_amplitude) == (25.1e-3, 0.2)
    assert (conditions.settle, conditions.window) == (50e-9, 100e-9)
    assert conditions.pin_dbm == -25.0
    assert (twotone.LO, twotone.IM2, twotone.IM3, twotone.WINDOW, twotone.PIN_DBM) == (2.4e9, 20e6, 50e6, 100e-9, -25.0)


def test_other_conditions():
    conditions = read_conditions(CASES / "conditions_other.sp")
    assert (conditions.lo, conditions.if1, conditions.if2) == (0.8e9, 5e6, 15e6)
    assert (conditions.rf_amplitude, conditions.lo_amplitude) == (50.2e-3, 0.3)
    assert (conditions.settle, conditions.window) == (20e-9, 200e-9)
    # twice the amplitude of -25 dBm rounded to 0.1 mV: +6.02 dB
    assert conditions.pin_dbm == -19.0


@pytest.mark.parametrize("case, message", [
    ("conditions_missing.sp", "no window"),
    ("conditions_garbled.sp", "arf"),
    ("conditions_expression.sp", "fif2"),
    ("conditions_twice.sp", "flo is set twice"),
    ("conditions_other_line.sp", "only .param lines"),
    ("conditions_negative.sp", "not positive"),
])
def test_broken_conditions_fail(case, message):
    with pytest.raises(ConditionsError, match=message):
        read_conditions(CASES / case)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_conditions(tmp_path / "conditions.sp")


def test_ngspice_reads_the_same_values(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to read the conditions"
    names = ("flo", "fif1", "fif2", "arf", "alo", "settle", "window")
    deck = "\n".join(["conditions as ngspice reads them", f".include {CONDITIONS_FILE}",
                      *(f".csparam read_{name}={{{name}}}" for name in names),
                      "r1 a 0 1k", ".control", "op", *(f"print read_{name}" for name in names), ".endc", ".end", ""])
    (tmp_path / "conditions.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "conditions.sp"], cwd=tmp_path, check=True, capture_output=True, text=True,
                          timeout=60)
    read = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip().startswith("read_"):
            read[name.strip().removeprefix("read_")] = float(value)
    conditions = read_conditions()
    expected = {name: getattr(conditions, field) for name, field in twotone.PARAMETERS.items()}
    assert read == pytest.approx(expected, rel=1e-9)


def test_two_tone_deck_times_follow_the_conditions():
    deck = (Path(__file__).resolve().parent.parent / "bench" / "twotone_common.sp").read_text()
    stops = [spice_number(stop) for stop in re.findall(r"^tran 2p (\S+) 0 5p", deck, re.M)]
    window = re.search(r"^meas tran lo_gate_pp pp lo_gate from=(\S+) to=(\S+)", deck, re.M)
    assert len(stops) == 2 and window
    assert stops == pytest.approx([twotone.SETTLE + twotone.WINDOW] * 2)
    assert spice_number(window[1]) == pytest.approx(twotone.SETTLE)
    assert spice_number(window[2]) == pytest.approx(twotone.SETTLE + twotone.WINDOW)
