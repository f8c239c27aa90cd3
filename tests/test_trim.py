import math
import re

import pytest

from jarmix import trim
from jarmix.twotone import Parts

CASES = trim.ROOT / "tests" / "cases"


# PINS

def test_pin_levels_of_known_codes():
    assert trim.pin_levels(0) == (0, 0, 0, 0, 0, 0, 0)
    assert trim.pin_levels(5) == (1, 0, 1, 0, 0, 0, 0)
    assert trim.pin_levels(-37) == (1, 0, 1, 0, 0, 1, 1)
    assert trim.pin_levels(63) == (1, 1, 1, 1, 1, 1, 0)


@pytest.mark.parametrize("code", [64, -64, 1.5])
def test_pin_levels_refuse_codes_out_of_range(code):
    with pytest.raises(trim.TrimError):
        trim.pin_levels(code)


def bench_levels(code, vdd=1.2):
    """The TRIM sources of bench/trim_pins.sp evaluated at a code, in units of the supply."""
    levels = {}
    for line in (trim.ROOT / "bench" / "trim_pins.sp").read_text().splitlines():
        match = re.match(r"^vtrim(\w) TRIM\w 0 \{(.*)\}$", line)
        if match:
            expression = re.sub(r"(\S+) < 0 \? (\S+) : (\S+)", r"(\2 if \1 < 0 else \3)", match.group(2))
            levels[match.group(1)] = eval(expression, {"floor": math.floor, "abs": abs, "code": code, "vdd": vdd}) / vdd
    return tuple(levels[key] for key in "012345s")


def test_bench_pins_follow_the_code():
    for code in range(-trim.LIMIT, trim.LIMIT + 1):
        assert bench_levels(code) == trim.pin_levels(code)


# CODE FILE

def test_read_codes():
    assert trim.read_codes(CASES / "trim_codes.txt") == {1: 12, 2: -37, 3: 0}


@pytest.mark.parametrize("name", ["trim_codes_garbled.txt", "trim_codes_twice.txt", "trim_codes_range.txt",
                                  "no_such_file.txt", "header_only.txt"])
def test_read_codes_fails_on_bad_files(name):
    with pytest.raises(trim.TrimError):
        trim.read_codes(CASES / name)


def test_codes_round_trip(tmp_path):
    trim.write_codes(tmp_path / "codes.txt", {3: -4, 1: 17}, ["test"])
    assert trim.read_codes(tmp_path / "codes.txt") == {1: 17, 3: -4}


def test_rows_fail_for_a_seed_without_code(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    with pytest.raises(trim.TrimError, match="no code for seed 7"):
        trim.main_rows(CASES / "trim_codes.txt")


def test_rows_fail_without_a_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert trim.main(["rows"]) == 1


# FIT

def line_parts(code, im2_null, lo2_null, fundamental=1e-2):
    return Parts(im2=(2 + 1j) * 1e-7 * (code - im2_null), lo2=-0.4j * 1e-7 * (code - lo2_null),
                 im3=1e-6, lo3=0, fundamental=fundamental)


@pytest.mark.parametrize("null", [10, -23])
def test_fit_finds_the_null_of_straight_parts(null):
    points = [(code, line_parts(code, null, null)) for code in (0, 16, -16)]
    result = trim.fit(points, pin_dbm=-25)
    assert result.im2_slope == pytest.approx((2 + 1j) * 1e-7)
    assert result.lo2 == pytest.approx(0.4j * 1e-7 * null)
    assert result.worst_residual < 1e-9
    assert result.best_code() == null
    # 10 times less product is 20 dB more IIP2
    assert result.iip2_dbm(null + 1) - result.iip2_dbm(null + 10) == pytest.approx(20, abs=1e-9)


def test_fit_matches_the_twotone_intercept():
    parts = line_parts(3, 10, 12)
    result = trim.fit([(3, parts), (5, line_parts(5, 10, 12))], pin_dbm=-25)
    assert result.iip2_dbm(3) == pytest.approx(parts.iip2_dbm(-25))


def test_fit_keeps_the_code_in_range():
    points = [(code, line_parts(code, 200, 200)) for code in (0, 16)]
    assert trim.fit(points, pin_dbm=-25).best_code() == trim.LIMIT


def test_fit_needs_two_codes():
    with pytest.raises(trim.TrimError):
        trim.fit([(0, line_parts(0, 1, 1)), (0, line_parts(0, 1, 1))], pin_dbm=-25)


# DECK AND RECORD

def test_deck_runs_every_code_at_both_phases():
    text = trim.twotone_deck("header.spice", "cells.spice", [0, -16], "probe")
    assert text.count("reset") == 4
    assert "alterparam code=-16" in text and "wrdata probe_cm16_p180.txt" in text
    assert "IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix" in text
    assert ".include" not in text.split("jarmix.sp", 1)[1].split(".control")[0]


def test_gather_and_record_pick_the_worst_in_both_orders():
    results = trim.gather(CASES / "trim_run")
    assert {seed: result["code"] for seed, result in results.items()} == {1: 9, 2: -31}
    assert "+48.20 dBm at code 0, +61.25 dBm trimmed" in trim.record_table(results, "test")
    swapped = {1: results[2] | {"seed": 1}, 2: results[1] | {"seed": 2}}
    assert "+48.20 dBm at code 0, +61.25 dBm trimmed" in trim.record_table(swapped, "test")


@pytest.mark.parametrize("name", ["trim_run_garbled", "no_such_run"])
def test_gather_fails_on_bad_runs(name):
    with pytest.raises(trim.TrimError):
        trim.gather(CASES / name)
