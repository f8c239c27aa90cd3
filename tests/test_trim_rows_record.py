import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import trim_rows_record  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def runs(tmp_path, tables, statuses=None):
    folder = tmp_path / "runs"
    folder.mkdir()
    (folder / "about").write_text("config = signoff/jarmix.toml\ncommit = abc1234\ncorners = typical\n")
    for name, text in tables.items():
        spec = folder / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text(HEADER + text)
        (folder / f"{name}.status").write_text((statuses or {}).get(name, "0") + "\n")
        (folder / f"{name}.log").write_text("ngspice stopped\n")
    return folder


def lines(corner="typical", cg=(9.0, 9.1, 8.95), iip3=(-0.5, -0.5, -0.5)):
    text = ""
    for code, gain, intercept in zip((0, 63, -63), cg, iip3):
        text += f"cg,{corner} code={code}.0,{gain},dB,extracted\n"
        text += f"iip3,{corner} code={code}.0,{intercept},dBm,extracted\n"
        text += f"iip2_nominal,{corner} code={code}.0,{80 - abs(code) / 2},dBm,extracted\n"
        text += f"power,{corner} code={code}.0,{10 + code / 100},mW,extracted\n"
    return text


# KNOWN ANSWERS

def test_changes_against_code_zero(tmp_path):
    found = trim_rows_record.changes(trim_rows_record.gather(runs(tmp_path, {"twotone_typical": lines()})))
    by_row = {line[0]: line for line in found}
    assert by_row["cg"][4] == pytest.approx({63: 0.1, -63: -0.05})
    assert by_row["cg"][5] == "holds"
    assert by_row["power"][5] == "not judged"
    assert "iip2_nominal" not in by_row


@pytest.mark.parametrize("gains", [(9.0, 9.4, 9.0), (9.0, 9.0, 8.6)])
def test_a_move_over_the_limit_fails_either_code(tmp_path, gains):
    folder = runs(tmp_path, {"twotone_typical": lines(cg=gains)})
    assert trim_rows_record.main([str(folder), "--table", str(tmp_path / "record.md")]) == 1
    assert "1 rows move by more than 0.3 dB" in (tmp_path / "record.md").read_text()


def test_other_swept_values_stay_with_the_corner(tmp_path):
    text = lines() + "".join(f"cg_5g,typical code={code}.0 flo=5e9,{8.5 + code / 630},dB,extracted\n"
                             for code in (0, 63, -63))
    found = trim_rows_record.gather(runs(tmp_path, {"t": text}))
    assert found[("cg_5g", "typical flo=5e9")][63][0] == pytest.approx(8.6)
    assert ("cg", "typical") in found


def test_a_where_without_code_fails(tmp_path):
    with pytest.raises(ValueError, match="names no code"):
        trim_rows_record.gather(runs(tmp_path, {"t": "cg,typical flo=5e9,9.0,dB,extracted\n"}))


def test_record_names_the_run_and_the_worst_row(tmp_path):
    folder = runs(tmp_path, {"a": lines(cg=(9.0, 9.2, 9.0)), "b": lines("fast_hot", iip3=(-1.0, -1.25, -1.0))})
    assert trim_rows_record.main([str(folder), "--table", str(tmp_path / "record.md")]) == 0
    text = (tmp_path / "record.md").read_text()
    assert "make trim-rows` at abc1234" in text
    assert "0.250 dB (iip3 at fast_hot)" in text


# BAD INPUT

def test_a_failed_run_fails(tmp_path):
    folder = runs(tmp_path, {"twotone_typical": lines()}, {"twotone_typical": "1"})
    (folder / "twotone_typical.log").write_text("twotone typical: 1 of 3 runs failed: ngspice exited with 1\n")
    with pytest.raises(ValueError, match="failed"):
        trim_rows_record.gather(folder)


def test_a_silent_non_zero_exit_fails(tmp_path):
    folder = runs(tmp_path, {"twotone_typical": lines()}, {"twotone_typical": "2"})
    with pytest.raises(ValueError, match="failed"):
        trim_rows_record.gather(folder)


def test_a_missed_row_is_recorded_not_failed(tmp_path):
    folder = runs(tmp_path, {"twotone_typical": lines()}, {"twotone_typical": "1"})
    (folder / "twotone_typical.log").write_text("row power, missed on the schematic: 14.7 mW (at most 11)\n")
    assert ("power", "typical") in trim_rows_record.gather(folder)


def test_a_missing_code_fails(tmp_path):
    text = "".join(line + "\n" for line in lines().splitlines() if "code=-63" not in line)
    with pytest.raises(ValueError, match="no figure at code -63"):
        trim_rows_record.changes(trim_rows_record.gather(runs(tmp_path, {"t": text})))


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="value"):
        trim_rows_record.gather(runs(tmp_path, {"t": lines().replace("9.1", "nan")}))


def test_no_run_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError, match="no run"):
        trim_rows_record.gather(tmp_path / "empty")
