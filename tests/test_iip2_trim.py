import json
import math
from pathlib import Path

import numpy as np
import pytest

from jarmix import twotone
from model import iip2_record, iip2_trim, mismatch

CASES = Path(__file__).resolve().parent / "cases"

# Made-up slopes (V of each 20 MHz part per unit deviation), with unequal ratios of the two parts
SLOPES = {"load": (2e-3 + 1e-3j, -1e-3 + 0.5e-3j), "s1_vth": (4e-3j, 3e-3 + 1e-3j)}


def parts_nulled_at(levers, codes, offset=(0j, 0j)):
    """Untrimmed parts that the given codes of the levers bring to offset."""
    im2 = offset[0] - sum(lever.slope[0] * code for lever, code in zip(levers, codes))
    lo2 = offset[1] - sum(lever.slope[1] * code for lever, code in zip(levers, codes))
    return np.array([im2]), np.array([lo2])


# LEVERS

def test_load_lever_is_half_the_step_against_the_deviation():
    lever = iip2_trim.load_lever(SLOPES)
    assert lever.slope[0] == pytest.approx(-(2e-3 + 1e-3j) * 0.0005 / 2)
    assert lever.slope[1] == pytest.approx(-(-1e-3 + 0.5e-3j) * 0.0005 / 2)
    assert lever.limit == 63


def test_load_code_moves_the_deviation_as_the_draws_read_it():
    # code +10 adds 0.5 % to the IFP load's conductance, code -10 to the IFN load's
    resistance = 274.0
    lowered = resistance / (1 + 10 * iip2_trim.LOAD_STEP)
    positive = mismatch.load_deltas(lowered, resistance)["load"]
    negative = mismatch.load_deltas(resistance, lowered)["load"]
    assert positive == pytest.approx(-10 * iip2_trim.LOAD_STEP / 2, rel=0.01)
    assert negative == pytest.approx(+10 * iip2_trim.LOAD_STEP / 2, rel=0.01)
    lever = iip2_trim.load_lever(SLOPES)
    for code, deviation in ((10, positive), (-10, negative)):
        assert lever.slope[0] * code == pytest.approx(SLOPES["load"][0] * deviation, rel=0.01)


def test_gate_offset_is_the_threshold_lowered():
    lever = iip2_trim.gate_lever(SLOPES, step=0.5e-3)
    model = {"fundamental": 0.1, "nominal": {"inj": (1e-6 + 0j, 2e-6j)}, "slopes": {"inj": SLOPES}}
    raised_gate = iip2_trim.at_codes(model, {"load": np.zeros(1), "s1_vth": np.zeros(1)}, [lever], [[6]])
    lowered_vth = mismatch.model_iip2(model, {"load": np.zeros(1), "s1_vth": np.array([-3e-3])}, "inj")
    assert raised_gate[0] == pytest.approx(lowered_vth[0], abs=1e-9)


def test_iip2_matches_the_two_tone_reading():
    assert iip2_trim.iip2_dbm(0.1, 3e-6) == pytest.approx(twotone.iip2_dbm(0.1, 1e-6, 2e-6j))


# SEARCH

@pytest.mark.parametrize("code", [23, -17])
def test_one_lever_finds_a_known_null(code):
    lever = iip2_trim.load_lever(SLOPES)
    # the null sits 0.3 code past the integer, so the integer code is the best and its residue is known
    im2, lo2 = parts_nulled_at([lever], [code + 0.3])
    codes, product = iip2_trim.best_codes(im2, lo2, [lever])
    assert codes[0, 0] == code
    expected = 0.3 * (abs(lever.slope[0]) + abs(lever.slope[1]))
    assert product[0] == pytest.approx(expected, rel=1e-9)


def test_two_samples_of_opposite_signs():
    lever = iip2_trim.gate_lever(SLOPES)
    first, second = parts_nulled_at([lever], [40]), parts_nulled_at([lever], [-5])
    codes, _ = iip2_trim.best_codes(np.concatenate([first[0], second[0]]), np.concatenate([first[1], second[1]]),
                                    [lever])
    assert list(codes[:, 0]) == [40, -5]


def test_a_null_past_the_range_stops_at_its_end():
    lever = iip2_trim.load_lever(SLOPES)
    codes, _ = iip2_trim.best_codes(*parts_nulled_at([lever], [90]), [lever])
    assert codes[0, 0] == 63


def test_tie_keeps_the_smaller_code():
    lever = iip2_trim.load_lever(SLOPES)
    codes, product = iip2_trim.best_codes(np.zeros(1), np.zeros(1), [lever])
    assert codes[0, 0] == 0 and product[0] == 0


def test_two_levers_null_what_one_cannot():
    load, gate = iip2_trim.load_lever(SLOPES), iip2_trim.gate_lever(SLOPES)
    offset = (1e-9 + 0j, -1e-9j)
    im2, lo2 = parts_nulled_at([load, gate], [20, -9], offset)
    codes, product = iip2_trim.best_codes(im2, lo2, [load, gate])
    assert list(codes[0]) == [20, -9]
    assert product[0] == pytest.approx(2e-9, rel=1e-9)
    # either lever alone leaves far more, because the two move the parts in other ratios
    for lever in (load, gate):
        _, alone = iip2_trim.best_codes(im2, lo2, [lever])
        assert alone[0] > 10 * product[0]
    # the order of the levers does not change the answer
    swapped, _ = iip2_trim.best_codes(im2, lo2, [gate, load])
    assert list(swapped[0]) == [-9, 20]


def test_trimmed_reads_the_model():
    lever = iip2_trim.load_lever(SLOPES)
    # one seed whose load deviation the code -12 undoes exactly
    model = {"fundamental": 0.1, "nominal": {"inj": (0j, 0j)}, "slopes": {"inj": SLOPES}}
    deltas = {"load": np.array([-12 * iip2_trim.LOAD_STEP / 2 + 1e-7]), "s1_vth": np.zeros(1)}
    untrimmed, codes, values = iip2_trim.trimmed(model, deltas, [lever])
    assert codes[0, 0] == -12
    assert values[0] > untrimmed[0] + 40


# MISSING OR GARBLED INPUT

def test_missing_or_garbled_slopes_raise():
    with pytest.raises(ValueError):
        iip2_trim.load_lever({"s1_vth": SLOPES["s1_vth"]})
    with pytest.raises(ValueError):
        iip2_trim.gate_lever({"load": SLOPES["load"]})
    with pytest.raises(ValueError):
        iip2_trim.gate_lever({"s1_vth": (float("nan"), 1e-3)})
    with pytest.raises(ValueError):
        iip2_trim.load_lever({"load": (0j, 0j)})
    with pytest.raises(ValueError):
        iip2_trim.gate_lever(SLOPES, step=0.0)
    with pytest.raises(ValueError):
        iip2_trim.gate_lever(SLOPES, limit=0)


def test_garbled_parts_raise():
    lever = iip2_trim.load_lever(SLOPES)
    with pytest.raises(ValueError):
        iip2_trim.best_codes(np.array([np.nan + 0j]), np.zeros(1), [lever])
    with pytest.raises(ValueError):
        iip2_trim.best_codes(np.zeros(2), np.zeros(3), [lever])
    with pytest.raises(ValueError):
        iip2_trim.best_codes(np.zeros(1), np.zeros(1), [lever, lever, lever])
    with pytest.raises(ValueError):
        iip2_trim.at_codes({"fundamental": 0.1, "nominal": {"inj": (0j, 0j)}, "slopes": {"inj": SLOPES}},
                           {"load": np.zeros(1), "s1_vth": np.zeros(1)}, [lever], [[64]])


# RECORD

def write_runs(folder, seeds=16):
    """A model run, its draws and an about file, from made-up slopes."""
    names = [f"{switch}_{kind}" for switch in mismatch.SWITCHES for kind in ("vth", "w", "l")] + ["load"]
    rng = np.random.default_rng(5)
    slopes = {name: [[float(rng.normal(0, 1e-3)), float(rng.normal(0, 1e-3))] for _ in range(2)] for name in names}
    model = folder / "model"
    model.mkdir()
    (model / "iip2_model.json").write_text(json.dumps({
        "fundamental_v": 0.1,
        "nominal": {case: [[1e-9, 0.0], [0.0, 1e-9]] for case in ("inj", "plain")},
        "slopes": {case: slopes for case in ("inj", "plain")},
        "currents": {key: [1e-7, 0.0] for key in ("low_plain", "low_injected", "high_plain", "high_injected")}}))
    (model / "cells.spice").write_text("* quad, extracted by the project\n* quad\n* if_load\n")
    draws = folder / "draws"
    for seed in range(1, seeds + 1):
        (draws / f"typical_sample_{seed}").mkdir(parents=True)
        deviations = {name: float(rng.normal(0, 2e-3)) for name in names}
        (draws / f"typical_sample_{seed}" / "draws.json").write_text(json.dumps(deviations))
    (folder / "about").write_text("config = signoff/jarmix.toml\ncommit = abc1234\ncorners = typical\n")
    return model, draws


def record_arguments(tmp_path, values="iip2_trim_values.csv", codes="iip2_trim_codes.txt"):
    model, draws = write_runs(tmp_path)
    return [str(model), str(draws), str(CASES / values), str(tmp_path / "doc"), "--run", "a test run",
            "--about", str(tmp_path), "--codes", str(CASES / codes)]


def test_record_holds_the_trimmed_table(tmp_path):
    assert iip2_record.main(record_arguments(tmp_path)) == 0
    text = (tmp_path / "doc" / "records" / "iip2.md").read_text()
    assert "## Trimmed distribution" in text
    assert "| Both levers, worst of each 8 consecutive seeds (2 groups) |" in text
    assert "at commit abc1234" in text and "a test run" in text
    # seed 2's transistor code and trimmed figure, beside the model's
    assert any(line.startswith("| 2 | +48.30 |") and "| +16 |" in line and "| +54.87 |" in line
               for line in text.splitlines())
    assert (tmp_path / "doc" / "iip2_distribution.png").stat().st_size > 0


def test_record_without_trimmed_samples_fails(tmp_path):
    assert iip2_record.main(record_arguments(tmp_path, values="iip2_untrimmed_values.csv")) == 1
    assert not (tmp_path / "doc" / "records" / "iip2.md").exists()


def test_record_with_garbled_codes_fails(tmp_path):
    assert iip2_record.main(record_arguments(tmp_path, codes="trim_codes_garbled.txt")) == 1


def test_record_with_too_few_codes_fails(tmp_path):
    assert iip2_record.main(record_arguments(tmp_path, codes="trim_codes.txt")) == 1


def test_record_without_about_fails(tmp_path):
    arguments = record_arguments(tmp_path)
    (tmp_path / "about").unlink()
    assert iip2_record.main(arguments) == 1
